v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=pg}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VOUT}
C {opin.sym} -400 -180 0 0 {name=p5 lab=vfb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP[2:0] L=0.25 W=800 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {3 x 800/0.25, 80 fingers of 10 um: 2.4 mm, Vsg 1.06 V at 10 mA typical} 60 -20 0 0 0.2 0.2 {}
T {Total W of each instance must stay under 1010 um, the top of the model bin, because one 2400/240 device has no model.} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R1[29:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VOUT,r1[28:0]}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=r1[28:0],vfb}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 200 0 0 {name=R2[29:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l8 lab=vfb,r2[28:0]}
C {lab_pin.sym} 300 230 0 1 {name=l9 lab=r2[28:0],VSS}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=VSS}
T {30 units each: gain 2, 10 uA at 1.2 V. The 60-unit legs gave 20 uVrms of output noise from 10 Hz to 100 kHz, this gives 14.} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=vfb}
C {lab_pin.sym} 500 30 0 1 {name=l12 lab=VOUT}
T {16 x 32: about 1 pF, its zero cancels the vfb pole of the error amplifier input, with the legs at half their old value and the input pair at twice its old area} 540 -20 0 0 0.2 0.2 {}
T {Bottom plate on VOUT to keep its substrate parasitic off vfb.} 540 10 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=C2 m=1 value=100f}
C {lab_pin.sym} 0 220 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 0 280 0 1 {name=l14 lab=VSS}
C {capa.sym} 500 250 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 500 220 0 1 {name=l15 lab=vfb}
C {lab_pin.sym} 500 280 0 1 {name=l16 lab=VSS}
T {estimate: pg wiring} 40 240 0 0 0.2 0.2 {}
T {estimate: vfb wiring} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPU L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l515 lab=VIN}
C {lab_pin.sym} -20 450 0 0 {name=l516 lab=run}
C {lab_pin.sym} 20 480 0 1 {name=l517 lab=pg}
C {lab_pin.sym} 20 450 0 1 {name=l518 lab=VIN}
T {4/0.15 pull-up: about 1 kOhm when slow and cold, so pg stays within 0.1 V of VIN against the summing amplifier's 40 uA before run} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 450 0 0 {name=RD L=10 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 420 0 1 {name=l519 lab=VOUT}
C {lab_pin.sym} 300 480 0 1 {name=l520 lab=dis}
C {lab_pin.sym} 280 450 0 0 {name=l521 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MDS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l522 lab=dis}
C {lab_pin.sym} 280 600 0 0 {name=l523 lab=shutdown}
C {lab_pin.sym} 320 630 0 1 {name=l524 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l525 lab=VSS}
T {discharge: 5.73/10, about 1 kOhm, and a 2/0.15 switch; VOUT falls below 0.1 V in 2.5 to 3 ms} 340 430 0 0 0.2 0.2 {}
C {ipin.sym} -400 -150 0 0 {name=p526 lab=run}
C {ipin.sym} -400 -120 0 0 {name=p527 lab=shutdown}
