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
T {2/2 unit, takes the 1 uA sink} -60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT1[19:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MT2[19:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VIN}
T {20 units each side, about 20 uA: 2/gm near 7 kOhm} 160 -480 0 0 0.2 0.2 {}
T {degeneration} 240 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -330 0 0 {name=RD L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -360 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 300 -300 0 1 {name=l14 lab=s2}
C {lab_pin.sym} 280 -330 0 0 {name=l15 lab=VSS}
T {one unit: gain (1 + gds/gm)/r near code 8 and still linear over the +-60 mV line range} 320 -320 0 0 0.2 0.2 {}
T {input pair, own wells} 160 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M1 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l16 lab=s1}
C {lab_pin.sym} 180 -250 0 0 {name=l17 lab=sg}
C {lab_pin.sym} 220 -220 0 1 {name=l18 lab=ffo}
C {lab_pin.sym} 220 -250 0 1 {name=l19 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l20 lab=s2}
C {lab_pin.sym} 380 -250 0 0 {name=l21 lab=lev}
C {lab_pin.sym} 420 -220 0 1 {name=l22 lab=ffr}
C {lab_pin.sym} 420 -250 0 1 {name=l23 lab=s2}
T {100/1 near weak inversion for gm/Id; wells on the sources keep VIN off the gates} 160 -200 0 0 0.2 0.2 {}
T {loads} 160 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -120 0 0 {name=RL1[9:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -150 0 1 {name=l24 lab=ffo,nl1[8:0]}
C {lab_pin.sym} 200 -90 0 1 {name=l25 lab=nl1[8:0],VSS}
C {lab_pin.sym} 180 -120 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -120 0 0 {name=RL2[9:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -150 0 1 {name=l27 lab=ffr,nl2[8:0]}
C {lab_pin.sym} 400 -90 0 1 {name=l28 lab=nl2[8:0],VSS}
C {lab_pin.sym} 380 -120 0 0 {name=l29 lab=VSS}
T {10 units, 20 kOhm: ffo near 0.4 V keeps the bank nodes low} 160 -60 0 0 0.2 0.2 {}
T {VIN/3 sense divider} 560 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -400 0 0 {name=RT[7:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -430 0 1 {name=l32 lab=VIN,nt[6:0]}
C {lab_pin.sym} 600 -370 0 1 {name=l33 lab=nt[6:0],tap}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -250 0 0 {name=RB[3:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -280 0 1 {name=l35 lab=tap,nb[2:0]}
C {lab_pin.sym} 600 -220 0 1 {name=l36 lab=nb[2:0],nbs}
C {lab_pin.sym} 580 -250 0 0 {name=l37 lab=VSS}
T {8 + 4 narrow units, about 3 uA: the 0.35 um strips carry a sixteenth of the 1.41 um units' substrate capacitance for the same resistance, so the distributed RC stays off the 1 MHz path} 620 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=CT W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 700 -370 0 1 {name=l39 lab=tap}
T {5x5, about 60 fF: with the drawn tap node and the pair's gate, the divider's lead matches the summing amplifier's lag at 1 MHz, so the cancellation is set by magnitude alone} 720 -450 0 0 0.2 0.2 {}
T {fixed level from VREF} 760 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -230 0 0 {name=RF[9:0] L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -260 0 1 {name=l40 lab=VREF,nf[8:0]}
C {lab_pin.sym} 800 -200 0 1 {name=l41 lab=nf[8:0],lev}
C {lab_pin.sym} 780 -230 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -230 0 0 {name=CF W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -260 0 1 {name=l43 lab=lev}
C {lab_pin.sym} 900 -200 0 1 {name=l44 lab=VSS}
T {about 1 MOhm and 3.2 pF: the tail's ripple, coupled through M2, stays off VREF; no DC flows} 760 -180 0 0 0.2 0.2 {}
T {enable buffer} -20 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MEP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} -20 -100 0 0 {name=l46 lab=FF_EN}
C {lab_pin.sym} 20 -70 0 1 {name=l47 lab=enb}
C {lab_pin.sym} 20 -100 0 1 {name=l48 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MEN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l49 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=FF_EN}
C {lab_pin.sym} 20 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MEP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 80 -100 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 120 -70 0 1 {name=l55 lab=en}
C {lab_pin.sym} 120 -100 0 1 {name=l56 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l57 lab=en}
C {lab_pin.sym} 80 0 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 120 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l60 lab=VSS}
T {sense gate select} 560 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l61 lab=tap}
C {lab_pin.sym} 580 -60 0 0 {name=l62 lab=en}
C {lab_pin.sym} 620 -30 0 1 {name=l63 lab=sg}
C {lab_pin.sym} 620 -60 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l65 lab=lev}
C {lab_pin.sym} 780 -60 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 820 -30 0 1 {name=l67 lab=sg}
C {lab_pin.sym} 820 -60 0 1 {name=l68 lab=VSS}
T {2/0.15: a few kOhm at 0.6 V, far below the gate's reactance at 10 MHz} 600 0 0 0 0.2 0.2 {}
T {1/0.15 and 0.5/0.15: static level, smallest devices} -20 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=FF_EN}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=ib}
C {opin.sym} -300 -350 0 0 {name=p6 lab=ffo}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l500 lab=nbs}
C {lab_pin.sym} 680 -150 0 0 {name=l501 lab=enable}
C {lab_pin.sym} 720 -120 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l503 lab=VSS}
T {1/0.15 at the divider's foot: opens it in shutdown; about 0.5 kOhm against 200 kOhm} 740 -170 0 0 0.2 0.2 {}
C {ipin.sym} -300 -320 0 0 {name=p504 lab=enable}
