v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -380 0 0 {name=p5 lab=ea_out}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=ib}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=ramp}
T {tail mirror} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VIN}
T {2/2 unit, takes the 1 uA sink} -60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MT[15:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VIN}
T {sixteen units, 16 uA: the pair's gm sets the noise of everything behind it. With 12 the output noise read 30 uVrms} 340 -430 0 0 0.2 0.2 {}
T {input pair, own well on the tail} 160 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M1 L=2 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -220 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 220 -250 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2 L=2 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=ea_out}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=tail}
T {160/2 in eight fingers, weak inversion: twice the old 80/2 area halves the pair's flicker power. A well on VIN would put VIN ripple on ea_out through the well capacitance} 160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=M3 L=0.35 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 580 -250 0 0 {name=l18 lab=ramp}
C {lab_pin.sym} 620 -220 0 1 {name=l19 lab=ea_out}
C {lab_pin.sym} 620 -250 0 1 {name=l20 lab=tail}
T {soft-start input beside M2: the lower of VREF and ramp sets VOUT. 56/0.35 has twice the W/L of M1, so at ramp = vfb = 0 ea_out stays high and VOUT starts from 0 with the ramp. With 40/0.5 the fast corner drew 51 mA at EN} 640 -280 0 0 0.2 0.2 {}
T {mirror load} 160 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MN1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 180 -50 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 220 -20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MN2 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l25 lab=x2}
C {lab_pin.sym} 380 -50 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 420 -20 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l28 lab=VSS}
T {16/8: the mirror's flicker noise falls with L, and 16 wide keeps its Vgs low for d1. An 8/4 mirror gave 38 of the 52 uVrms} 160 10 0 0 0.2 0.2 {}
T {matched level shift} 760 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -50 0 0 {name=MD1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 780 -50 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 820 -20 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 820 -50 0 1 {name=l32 lab=VSS}
T {lvt diode from the mirror gate down to d1, so the pair works with its gates at 0 V. 2/0.5 keeps the shift large and its drain small on gn} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=MS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l900 lab=d1}
C {lab_pin.sym} 780 120 0 0 {name=l901 lab=d1}
C {lab_pin.sym} 820 150 0 1 {name=l902 lab=gn}
C {lab_pin.sym} 820 120 0 1 {name=l903 lab=VSS}
T {start-up diode, 1/0.5 lvt: at power-up gn starts at VSS with only MI1's 2 uA to charge the mirror gates, and d1 rises to the tail. MS lets M1's current into gn until the mirror holds d1 down, then sits reverse-biased by MD1's Vgs. Without it the slow corner drew 100 mA from a 1 us supply ramp when run rose} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -50 0 0 {name=MD2[3:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l33 lab=ea_out}
C {lab_pin.sym} 1080 -50 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 1120 -20 0 1 {name=l35 lab=x2}
C {lab_pin.sym} 1120 -50 0 1 {name=l36 lab=VSS}
T {four of MD1 at four times its current (M2's 6 uA and MI2's 2 uA): x2 sits at d1, so the two mirror drains match} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MI1[7:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 780 -250 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 820 -220 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 820 -250 0 1 {name=l40 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MI2[7:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1080 -250 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1120 -220 0 1 {name=l43 lab=ea_out}
C {lab_pin.sym} 1120 -250 0 1 {name=l44 lab=VIN}
T {2 uA into each side: the pair's two sides see the same VIN-referred current, so the mirror takes it out. Eight 2/8 units, a quarter unit current each, for low gm and flicker} 840 -300 0 0 0.2 0.2 {}
C {capa.sym} 600 80 0 0 {name=CW value=30f}
C {lab_pin.sym} 600 50 0 1 {name=l45 lab=ea_out}
C {lab_pin.sym} 600 110 0 1 {name=l46 lab=VSS}
T {wire-load estimate} 620 70 0 0 0.2 0.2 {}
