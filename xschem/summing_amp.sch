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
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MT[19:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VIN}
T {20 units of the 2/2 diode: about 20 uA} 340 -420 0 0 0.2 0.2 {}
T {input pair, own well on the tail} 160 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -220 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 220 -250 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=inm}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=tail}
T {80/0.5: gm/Id near 17 at 10 uA with little gate load on ea_out and sum; a well on VIN would couple VIN into ea_out through the gate-to-well capacitance} 160 -200 0 0 0.2 0.2 {}
T {1:4 mirrors} 160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 180 -50 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 220 -20 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MN4[3:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l25 lab=pg}
C {lab_pin.sym} -20 -50 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 20 -20 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=MN3[3:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l29 lab=d3}
C {lab_pin.sym} 580 -50 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 620 -20 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l32 lab=VSS}
T {4/0.5 lvt units: mirror poles above 300 MHz; four in each output for gm 4x into the 3.8 pF pass gate. lvt puts d1 and d2 about 0.1 V lower, so the pair keeps 110 mV of Vsd at ff, 85 C with ea_out at 0.45 V} 0 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MP3[3:0] L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 580 -250 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 620 -220 0 1 {name=l35 lab=d3}
C {lab_pin.sym} 620 -250 0 1 {name=l36 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MP4[3:0] L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 780 -250 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 820 -220 0 1 {name=l39 lab=pg}
C {lab_pin.sym} 820 -250 0 1 {name=l40 lab=VIN}
T {8/0.5 units: pg reaches VIN - 0.25 V with 40 uA} 620 -320 0 0 0.2 0.2 {}
T {feedback network} 960 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -400 0 0 {name=RF[111:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l41 lab=pg,nrf[110:0]}
C {lab_pin.sym} 1000 -370 0 1 {name=l42 lab=nrf[110:0],rfs}
C {lab_pin.sym} 980 -400 0 0 {name=l43 lab=VSS}
T {R_f, 56 bank units: r = 1.87 at code 8} 1020 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -250 0 0 {name=RFF[57:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -280 0 1 {name=l44 lab=sum,nrff[56:0]}
C {lab_pin.sym} 1000 -220 0 1 {name=l45 lab=nrff[56:0],rb}
C {lab_pin.sym} 980 -250 0 0 {name=l46 lab=VSS}
T {R_ff0, 29 bank units: trim span -18 to +24 % with the bank. Raised from 23 bank units when the error amplifier's matched level shift moved the optimum to codes 0 to 3 (tt, slow, fast); it now sits at 7 to 10 on the extracted core. About 360 kOhm in all keeps ffo's load light} 1020 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CF W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l47 lab=sum}
C {lab_pin.sym} 1200 -370 0 1 {name=l48 lab=pg}
T {6x6, about 80 fF: cancels the summing-node pole; bottom plate on pg} 1220 -420 0 0 0.2 0.2 {}
T {level shift} 1400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -400 0 0 {name=RG[1:0] L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l51 lab=sum,nrg}
C {lab_pin.sym} 1400 -370 0 1 {name=l52 lab=nrg,VSS}
C {lab_pin.sym} 1380 -400 0 0 {name=l53 lab=VSS}
T {two units, about 0.8 R_f to ground: ea_out needs 30 % less for the same pg, which keeps it 0.3 V under the error amplifier's tail at ff, 85 C and no load, and ffo (1 + R_f/R_g) near pg makes ea_out almost independent of the code; the feed-forward gain is unchanged} 1420 -420 0 0 0.2 0.2 {}
T {2/2 unit, takes the 1 uA sink} -60 -350 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=inm}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=sum}
C {opin.sym} -300 -350 0 0 {name=p6 lab=pg}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=rb}
C {iopin.sym} -300 -290 0 0 {name=p8 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MSF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l505 lab=rfs}
C {lab_pin.sym} 1180 -150 0 0 {name=l506 lab=enable}
C {lab_pin.sym} 1220 -120 0 1 {name=l507 lab=sum}
C {lab_pin.sym} 1220 -150 0 1 {name=l508 lab=VSS}
T {2/0.15 at R_f's summing end, where the node sits below 0.7 V: opens the network from pg in shutdown; about 1 kOhm against 224 kOhm} 1240 -170 0 0 0.2 0.2 {}
C {ipin.sym} -300 -260 0 0 {name=p509 lab=enable}
