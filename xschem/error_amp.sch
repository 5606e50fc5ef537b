v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail mirror} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MT[11:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VIN}
T {twelve units of the 2/2 diode, about 12 uA: the output pole stays well above the 2 MHz loop crossover at 10 mA} 340 -420 0 0 0.2 0.2 {}
T {input pair, own well on the tail} 160 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M1 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -220 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 220 -250 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=ea_out}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=tail}
T {80/2: 160 um2 a device for 1.2 mV offset sigma; a well on VIN would put VIN ripple on ea_out through the well capacitance} 160 -200 0 0 0.2 0.2 {}
T {mirror load} 160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 180 -50 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 220 -20 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=ea_out}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=VSS}
T {8/4: 32 um2 keeps the mirror offset under the pair offset; a longer mirror put its pole on gn, behind MD, too close to the loop's crossover} 160 10 0 0 0.2 0.2 {}
C {capa.sym} 600 -50 0 0 {name=CW value=30f}
C {lab_pin.sym} 600 -80 0 1 {name=l25 lab=ea_out}
C {lab_pin.sym} 600 -20 0 1 {name=l26 lab=VSS}
T {wire-load estimate} 620 -60 0 0 0.2 0.2 {}
T {2/2 unit, takes the 1 uA sink} -60 -350 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -380 0 0 {name=p5 lab=ea_out}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=M3 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l510 lab=tail}
C {lab_pin.sym} 580 -250 0 0 {name=l511 lab=ramp}
C {lab_pin.sym} 620 -220 0 1 {name=l512 lab=ea_out}
C {lab_pin.sym} 620 -250 0 1 {name=l513 lab=tail}
T {soft-start input beside M2: the lower of VREF and ramp sets VOUT. 40/0.5 has twice the W/L of M1, so at ramp = vfb = 0 ea_out stays high and VOUT starts from 0 with the ramp, and it adds half of M2's drain to ea_out} 640 -270 0 0 0.2 0.2 {}
C {ipin.sym} -300 -320 0 0 {name=p514 lab=ramp}
T {mirror level shift} 760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -50 0 0 {name=MD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l500 lab=gn}
C {lab_pin.sym} 780 -50 0 0 {name=l501 lab=gn}
C {lab_pin.sym} 820 -20 0 1 {name=l502 lab=d1}
C {lab_pin.sym} 820 -50 0 1 {name=l503 lab=VSS}
T {lvt 8/1 between the mirror gate and d1: d1 sits an nfet less an lvt nfet above VSS, about 0.15 to 0.2 V at every corner, so the pair keeps its drain headroom with its gates at 0 V and the soft start can begin from VOUT = 0} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MI[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l504 lab=VIN}
C {lab_pin.sym} 780 -250 0 0 {name=l505 lab=ib}
C {lab_pin.sym} 820 -220 0 1 {name=l506 lab=gn}
C {lab_pin.sym} 820 -250 0 1 {name=l507 lab=VIN}
T {two 2/2 units, 2 uA through MD} 840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MJ[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l508 lab=VIN}
C {lab_pin.sym} 1080 -250 0 0 {name=l509 lab=ib}
C {lab_pin.sym} 1120 -220 0 1 {name=l510 lab=nk}
C {lab_pin.sym} 1120 -250 0 1 {name=l511 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MK1[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l512 lab=nk}
C {lab_pin.sym} 1080 -50 0 0 {name=l513 lab=nk}
C {lab_pin.sym} 1120 -20 0 1 {name=l514 lab=VSS}
C {lab_pin.sym} 1120 -50 0 1 {name=l515 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=MK2[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l516 lab=d1}
C {lab_pin.sym} 1280 -50 0 0 {name=l517 lab=nk}
C {lab_pin.sym} 1320 -20 0 1 {name=l518 lab=VSS}
C {lab_pin.sym} 1320 -50 0 1 {name=l519 lab=VSS}
T {the same 2 uA taken out of d1 again, so the mirror carries M1's current alone} 1140 10 0 0 0.2 0.2 {}
