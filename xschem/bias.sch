v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MP2 L=3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VIN}
T {4/3 lvt, 1:1: low Vsg leaves headroom at 1.62 V; long L keeps the VIN dependence small} 260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN2[19:0] L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=pb}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN1[4:0] L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=VSS}
T {1.4/3 units, 5 in MN1 and 20 in MN2 (1:4): moderate inversion near 1 uA a unit, so each output unit gives the reference / 5} 260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -20 0 0 {name=RS[6:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 1 {name=l17 lab=ns,nrs[5:0]}
C {lab_pin.sym} 0 10 0 1 {name=l18 lab=nrs[5:0],VSS}
C {lab_pin.sym} -20 -20 0 0 {name=l19 lab=VSS}
T {7 units, about 14 kOhm: 4.9 uA at tt, 3.7 to 6.7 uA over the corners} 20 -40 0 0 0.2 0.2 {}
T {outputs} -20 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MEA L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l20 lab=ib_ea}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=nbf}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MFF L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l24 lab=ib_ff}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=nbf}
C {lab_pin.sym} 220 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSA L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l28 lab=ib_sa}
C {lab_pin.sym} 380 200 0 0 {name=l29 lab=nbf}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l31 lab=VSS}
T {one MN1 unit each: 1.0 uA sunk from the block's own 2/2 diode} 0 260 0 0 0.2 0.2 {}
T {start-up} 700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MD[3:0] L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l32 lab=sv,nd[2:0]}
C {lab_pin.sym} 680 -400 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 720 -370 0 1 {name=l34 lab=nd[2:0],sx}
C {lab_pin.sym} 720 -400 0 1 {name=l35 lab=VIN}
T {0.42/6 x 4 in series: pulls sx to VIN at zero current, 30 nA at tt once running} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MS3 L=1.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l36 lab=sx}
C {lab_pin.sym} 680 -250 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 720 -220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=l39 lab=VSS}
T {1.5/1.5: overpowers MD by far at the running nb, so sx sits within mV of VSS} 760 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MS1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l40 lab=pb}
C {lab_pin.sym} 980 -250 0 0 {name=l41 lab=sx}
C {lab_pin.sym} 1020 -220 0 1 {name=l42 lab=nb}
C {lab_pin.sym} 1020 -250 0 1 {name=l43 lab=VSS}
T {injector: with sx high it pulls pb down and feeds nb; once running its Vgs is about -0.7 V} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MK[3:0] L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l44 lab=VIN,nk[2:0]}
C {lab_pin.sym} 980 -400 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 1020 -370 0 1 {name=l46 lab=nk[2:0],pb}
C {lab_pin.sym} 1020 -400 0 1 {name=l47 lab=VIN}
T {keeper: pulls pb toward VIN while nb is low, against the lvt leakage that can start the core slowly on its own; costs about 1 % of the reference} 1060 -420 0 0 0.2 0.2 {}
T {output gate filter} 600 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=RN[9:0] L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l101 lab=nb,nrn[8:0]}
C {lab_pin.sym} 600 230 0 1 {name=l102 lab=nrn[8:0],nbf}
C {lab_pin.sym} 580 200 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MC[3:0] L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l105 lab=nbf}
C {lab_pin.sym} 820 230 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l107 lab=VSS}
T {about 1 MOhm and 3.3 pF: the core's own supply ripple on nb, 3 % of VIN at 1 MHz, would ride on every tail current and reach ea_out and ffo} 600 260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -440 0 0 {name=p3 lab=ib_ea}
C {iopin.sym} -300 -410 0 0 {name=p4 lab=ib_ff}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=ib_sa}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSS L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l500 lab=ib_ss}
C {lab_pin.sym} 580 400 0 0 {name=l501 lab=nbf}
C {lab_pin.sym} 620 430 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l503 lab=VSS}
T {one MN1 unit: the soft start's amplifier tail} 560 460 0 0 0.2 0.2 {}
T {enable} -20 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l504 lab=VIN}
C {lab_pin.sym} -20 700 0 0 {name=l505 lab=EN}
C {lab_pin.sym} 20 730 0 1 {name=l506 lab=shutdown}
C {lab_pin.sym} 20 700 0 1 {name=l507 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l508 lab=shutdown}
C {lab_pin.sym} -20 800 0 0 {name=l509 lab=EN}
C {lab_pin.sym} 20 830 0 1 {name=l510 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l511 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l512 lab=VIN}
C {lab_pin.sym} 180 700 0 0 {name=l513 lab=shutdown}
C {lab_pin.sym} 220 730 0 1 {name=l514 lab=enable}
C {lab_pin.sym} 220 700 0 1 {name=l515 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l516 lab=enable}
C {lab_pin.sym} 180 800 0 0 {name=l517 lab=shutdown}
C {lab_pin.sym} 220 830 0 1 {name=l518 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l519 lab=VSS}
T {1/0.15 and 0.5/0.15: static levels, smallest devices} -20 860 0 0 0.2 0.2 {}
T {shutdown} 400 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MSP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l520 lab=VIN}
C {lab_pin.sym} 480 700 0 0 {name=l521 lab=shutdown}
C {lab_pin.sym} 520 730 0 1 {name=l522 lab=sv}
C {lab_pin.sym} 520 700 0 1 {name=l523 lab=VIN}
T {0.42/1: opens the start-up stack at VIN, so sx cannot rise and turn the injector on} 560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MSX L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l524 lab=sx}
C {lab_pin.sym} 480 800 0 0 {name=l525 lab=shutdown}
C {lab_pin.sym} 520 830 0 1 {name=l526 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l527 lab=VSS}
T {0.42/1: holds sx and the injector's gate at VSS} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MNX L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l528 lab=nb}
C {lab_pin.sym} 480 900 0 0 {name=l529 lab=shutdown}
C {lab_pin.sym} 520 930 0 1 {name=l530 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l531 lab=VSS}
T {0.42/1: sinks MP2's current many times over, so nb falls and the core stops} 560 880 0 0 0.2 0.2 {}
T {ready flag} 1100 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 700 0 0 {name=MRP L=3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l532 lab=VIN}
C {lab_pin.sym} 1080 700 0 0 {name=l533 lab=pb}
C {lab_pin.sym} 1120 730 0 1 {name=l534 lab=rdy_n}
C {lab_pin.sym} 1120 700 0 1 {name=l535 lab=VIN}
T {0.5/3 on pb: an eighth of MP1, about 0.6 uA, against the replica's 1 uA once nbf has settled} 1160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MRN L=3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l536 lab=rdy_n}
C {lab_pin.sym} 1080 800 0 0 {name=l537 lab=nbf}
C {lab_pin.sym} 1120 830 0 1 {name=l538 lab=VSS}
C {lab_pin.sym} 1120 800 0 1 {name=l539 lab=VSS}
T {replica of one amplifier sink on nbf: rdy_n falls once the tails carry about 60 % of their current} 1160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MRE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l540 lab=VIN}
C {lab_pin.sym} 1080 900 0 0 {name=l541 lab=enable}
C {lab_pin.sym} 1120 930 0 1 {name=l542 lab=rdy_n}
C {lab_pin.sym} 1120 900 0 1 {name=l543 lab=VIN}
T {0.42/0.5: rdy_n high in shutdown, so the flag starts from not ready} 1160 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CRD W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 1 {name=l544 lab=rdy_n}
C {lab_pin.sym} 1500 730 0 1 {name=l545 lab=VIN}
T {4x4, about 35 fF: rdy_n follows a fast VIN ramp while pb and nbf are still unbiased} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1050 0 0 {name=MNP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l546 lab=VIN}
C {lab_pin.sym} 1080 1050 0 0 {name=l547 lab=rdy_n}
C {lab_pin.sym} 1120 1080 0 1 {name=l548 lab=nr}
C {lab_pin.sym} 1120 1050 0 1 {name=l549 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1150 0 0 {name=MNP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1120 0 1 {name=l550 lab=nr}
C {lab_pin.sym} 1080 1150 0 0 {name=l551 lab=shutdown}
C {lab_pin.sym} 1120 1180 0 1 {name=l552 lab=run}
C {lab_pin.sym} 1120 1150 0 1 {name=l553 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1250 0 0 {name=MNN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 1 {name=l554 lab=run}
C {lab_pin.sym} 1280 1250 0 0 {name=l555 lab=rdy_n}
C {lab_pin.sym} 1320 1280 0 1 {name=l556 lab=VSS}
C {lab_pin.sym} 1320 1250 0 1 {name=l557 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MNN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l558 lab=run}
C {lab_pin.sym} 1480 1250 0 0 {name=l559 lab=shutdown}
C {lab_pin.sym} 1520 1280 0 1 {name=l560 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l561 lab=VSS}
T {run = enabled and ready; low from power-up, since rdy_n follows VIN and holds the NOR's output at VSS} 1160 1300 0 0 0.2 0.2 {}
C {ipin.sym} -300 -350 0 0 {name=p562 lab=EN}
C {iopin.sym} -300 -320 0 0 {name=p563 lab=ib_ss}
C {opin.sym} -300 -290 0 0 {name=p564 lab=enable}
C {opin.sym} -300 -260 0 0 {name=p565 lab=shutdown}
C {opin.sym} -300 -230 0 0 {name=p566 lab=run}
T {NOR of rdy_n and shutdown: 1/0.15 and 0.5/0.15, static logic, smallest devices} 1160 1330 0 0 0.2 0.2 {}
