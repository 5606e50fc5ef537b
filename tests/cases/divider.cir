* Resistor divider with a load capacitor, writes the wrdata test cases (ngspice -b divider.cir)
V1 in 0 DC 1 AC 1 SIN(1 0.1 1k)
R1 in out 1k
R2 out 0 1k
C1 out 0 100n
.control
tran 50u 1m
wrdata tran_divider.txt v(in) v(out)
ac dec 5 100 100k
wrdata ac_divider.txt v(in) v(out)
wrdata ac_mixed.txt v(out) db(v(out))
.endc
.end
