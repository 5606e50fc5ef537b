v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF across R} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=M1 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l500 lab=d1}
C {lab_pin.sym} -20 -250 0 0 {name=l501 lab=x}
C {lab_pin.sym} 20 -220 0 1 {name=l502 lab=ib}
C {lab_pin.sym} 20 -250 0 1 {name=l503 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=M2 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l504 lab=g}
C {lab_pin.sym} 180 -250 0 0 {name=l505 lab=VREF}
C {lab_pin.sym} 220 -220 0 1 {name=l506 lab=ib}
C {lab_pin.sym} 220 -250 0 1 {name=l507 lab=VSS}
T {3/0.3 lvt pair on the bias sink, which is its tail: weak inversion keeps the tail above 0.1 V when slow and cold. M2's gate is VREF and its drain g follows VIN, so its overlap capacitance put VIN ripple on VREF through the reference's source impedance (VREF/VIN -66 dB at tt with 10/1, the trimmed rejection 64 dB). 3/0.3 has the same W/L and a third of the overlap} -20 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l508 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l509 lab=d1}
C {lab_pin.sym} 20 -370 0 1 {name=l510 lab=d1}
C {lab_pin.sym} 20 -400 0 1 {name=l511 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l512 lab=VIN}
C {lab_pin.sym} 180 -400 0 0 {name=l513 lab=d1}
C {lab_pin.sym} 220 -370 0 1 {name=l514 lab=g}
C {lab_pin.sym} 220 -400 0 1 {name=l515 lab=VIN}
T {2/2 mirror load: g can rise to within 0.2 V of VIN} 240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MR[7:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l516 lab=VIN}
C {lab_pin.sym} 480 -400 0 0 {name=l517 lab=g}
C {lab_pin.sym} 520 -370 0 1 {name=l518 lab=x}
C {lab_pin.sym} 520 -400 0 1 {name=l519 lab=VIN}
T {eight 2/4 units, 1 uA in all into R} 540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -250 0 0 {name=RR[11:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -280 0 1 {name=l520 lab=x,nr[10:0]}
C {lab_pin.sym} 500 -220 0 1 {name=l521 lab=nr[10:0],VSS}
C {lab_pin.sym} 480 -250 0 0 {name=l522 lab=VSS}
T {twelve 0.35/50 units, about 600 kOhm: 1 uA at VREF} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -400 0 0 {name=RZ[1:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -430 0 1 {name=l523 lab=g,nz[0]}
C {lab_pin.sym} 800 -370 0 1 {name=l524 lab=nz[0],z}
C {lab_pin.sym} 780 -400 0 0 {name=l525 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=CC W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l526 lab=z}
C {lab_pin.sym} 800 -220 0 1 {name=l527 lab=x}
T {Miller compensation: 16x16, about 0.5 pF, with two units (about 100 kOhm) that move its zero into the left half plane} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MGP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l528 lab=VIN}
C {lab_pin.sym} 780 -100 0 0 {name=l529 lab=enable}
C {lab_pin.sym} 820 -70 0 1 {name=l530 lab=g}
C {lab_pin.sym} 820 -100 0 1 {name=l531 lab=VIN}
T {0.42/0.5: g at VIN in shutdown, so MR and R draw nothing} 840 -120 0 0 0.2 0.2 {}
T {ramp} -20 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MC L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l532 lab=VIN}
C {lab_pin.sym} -20 100 0 0 {name=l533 lab=g}
C {lab_pin.sym} 20 130 0 1 {name=l534 lab=ramp}
C {lab_pin.sym} 20 100 0 1 {name=l535 lab=VIN}
T {one MR unit: 125 nA} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CS[2:0] W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l536 lab=ramp}
C {lab_pin.sym} 300 130 0 1 {name=l537 lab=VSS}
T {three 40x40, about 9.6 pF: 0.6 V in about 46 us, so 1 uF charges at about 26 mA} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MCL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l538 lab=ramp}
C {lab_pin.sym} 580 100 0 0 {name=l539 lab=VREF}
C {lab_pin.sym} 620 130 0 1 {name=l540 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l541 lab=ramp}
T {clamp: 0.42/4 lvt holds ramp 0.45 to 0.8 V above VREF, where the ramp input is off, and below VIN less the 0.2 V that MC needs when slow} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l542 lab=ramp}
C {lab_pin.sym} -20 300 0 0 {name=l543 lab=run_b}
C {lab_pin.sym} 20 330 0 1 {name=l544 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l545 lab=VSS}
T {1/0.5: holds ramp at VSS until run} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l546 lab=VIN}
C {lab_pin.sym} 280 300 0 0 {name=l547 lab=run}
C {lab_pin.sym} 320 330 0 1 {name=l548 lab=run_b}
C {lab_pin.sym} 320 300 0 1 {name=l549 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l550 lab=run_b}
C {lab_pin.sym} 280 400 0 0 {name=l551 lab=run}
C {lab_pin.sym} 320 430 0 1 {name=l552 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l553 lab=VSS}
T {1/0.15 and 0.5/0.15: static level, smallest devices} 340 460 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p554 lab=VIN}
C {iopin.sym} -300 -470 0 0 {name=p555 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p556 lab=VREF}
C {iopin.sym} -300 -410 0 0 {name=p557 lab=ib}
C {ipin.sym} -300 -380 0 0 {name=p558 lab=enable}
C {ipin.sym} -300 -350 0 0 {name=p559 lab=run}
C {opin.sym} -300 -320 0 0 {name=p560 lab=ramp}
T {ramp past VREF} 900 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MCD L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l500 lab=dn}
C {lab_pin.sym} 880 100 0 0 {name=l501 lab=ramp}
C {lab_pin.sym} 920 130 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l503 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=MDP L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l508 lab=VIN}
C {lab_pin.sym} 1080 -50 0 0 {name=l509 lab=d1}
C {lab_pin.sym} 1120 -20 0 1 {name=l510 lab=dn}
C {lab_pin.sym} 1120 -50 0 1 {name=l511 lab=VIN}
T {0.42/4 on the ramp against 140 nA from 0.5/4 on d1: dn falls once the ramp is 0.5 to 0.7 V, where vfb is high enough for the error amplifier to hold the pass device alone} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=MDI L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l512 lab=VIN}
C {lab_pin.sym} 1280 -50 0 0 {name=l513 lab=dn}
C {lab_pin.sym} 1320 -20 0 1 {name=l514 lab=done}
C {lab_pin.sym} 1320 -50 0 1 {name=l515 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MDN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l516 lab=done}
C {lab_pin.sym} 1280 100 0 0 {name=l517 lab=dn}
C {lab_pin.sym} 1320 130 0 1 {name=l518 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l519 lab=VSS}
T {start clamp} -20 600 0 0 0.3 0.3 {}
T {Below vfb of about 0.35 V the error amplifier's output cannot rise far enough to hold the pass device off, so while the ramp runs this std-Vt pair, which works with its gates at 0 V, sinks current from the summing node whenever vfb runs ahead of the ramp, and pg rises by R_f times that current.} -20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MOT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l520 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l521 lab=d1}
C {lab_pin.sym} 20 830 0 1 {name=l522 lab=ots}
C {lab_pin.sym} 20 800 0 1 {name=l523 lab=VIN}
T {one 2/2 unit on d1, about 0.5 uA, so the pair works in weak inversion} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MOS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l524 lab=ots}
C {lab_pin.sym} -20 950 0 0 {name=l525 lab=done}
C {lab_pin.sym} 20 980 0 1 {name=l526 lab=ovt}
C {lab_pin.sym} 20 950 0 1 {name=l527 lab=VIN}
T {once done MOS cuts the tail, and the pair drains it only until they turn off, about 0.2 V, then leaves it near vfb plus a threshold: a tail pulled to VSS in one step moved enough charge through the wells to kick vfb by 4 mV} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MOA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l532 lab=ovt}
C {lab_pin.sym} -20 1100 0 0 {name=l533 lab=vfb}
C {lab_pin.sym} 20 1130 0 1 {name=l534 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l535 lab=ovt}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MOB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l536 lab=ovt}
C {lab_pin.sym} 280 1100 0 0 {name=l537 lab=ramp}
C {lab_pin.sym} 320 1130 0 1 {name=l538 lab=od}
C {lab_pin.sym} 320 1100 0 1 {name=l539 lab=ovt}
T {4/0.5 and 1/0.5 in weak inversion: with MOB a quarter of MOA the clamp starts only once vfb is about 50 mV above the ramp, and it is off by a factor of 70 where the error amplifier holds vfb, 0.1 V below the ramp, so cutting it at done moves nothing} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MOD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l540 lab=od}
C {lab_pin.sym} 280 1250 0 0 {name=l541 lab=od}
C {lab_pin.sym} 320 1280 0 1 {name=l542 lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l543 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MOK[9:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l544 lab=sum}
C {lab_pin.sym} 580 1250 0 0 {name=l545 lab=od}
C {lab_pin.sym} 620 1280 0 1 {name=l546 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l547 lab=VSS}
T {1:10, up to 5 uA from the summing node, about 1.1 V of pg through R_f} 640 1230 0 0 0.2 0.2 {}
C {ipin.sym} -300 -290 0 0 {name=p548 lab=vfb}
C {iopin.sym} -300 -260 0 0 {name=p549 lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MDC L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l500 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l501 lab=done}
C {lab_pin.sym} 1520 130 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l503 lab=VSS}
T {0.42/6 pull-up into an 8/8 gate, about 0.5 pF: done rises over about 1 us, so cutting the clamp's tail does not kick sum} 1540 80 0 0 0.2 0.2 {}
T {MOS 1/0.5: a switch in the 0.5 uA tail; MOD 2/2 diode for the 1:10 sink; MDN 0.5/0.15 static} 340 1300 0 0 0.2 0.2 {}
