v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=a}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=b}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=TRIM3}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=R0[1:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=a,s0}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=s0,n0}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 150 0 0 {name=M0 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 1 {name=l4 lab=a}
C {lab_pin.sym} 180 180 0 1 {name=l5 lab=n0}
C {lab_pin.sym} 140 150 0 0 {name=l6 lab=on0}
C {lab_pin.sym} 180 150 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R1[3:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l8 lab=n0,s1[2:0]}
C {lab_pin.sym} 300 30 0 1 {name=l9 lab=s1[2:0],n1}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 150 0 0 {name=M1 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 1 {name=l11 lab=n0}
C {lab_pin.sym} 380 180 0 1 {name=l12 lab=n1}
C {lab_pin.sym} 340 150 0 0 {name=l13 lab=on1}
C {lab_pin.sym} 380 150 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=R2[7:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=n1,s2[6:0]}
C {lab_pin.sym} 500 30 0 1 {name=l16 lab=s2[6:0],n2}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 150 0 0 {name=M2 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 580 180 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 540 150 0 0 {name=l20 lab=on2}
C {lab_pin.sym} 580 150 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=R3[15:0] L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l22 lab=n2,s3[14:0]}
C {lab_pin.sym} 700 30 0 1 {name=l23 lab=s3[14:0],b}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 150 0 0 {name=M3 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 780 180 0 1 {name=l26 lab=b}
C {lab_pin.sym} 740 150 0 0 {name=l27 lab=on3}
C {lab_pin.sym} 780 150 0 1 {name=l28 lab=VSS}
T {bank unit is two 7.5/1.41 units, about 4 kOhm, as in R_ff0 and R_f} 100 60 0 0 0.2 0.2 {}
T {3.5/0.15: about 0.12 of a bank unit on at ss -20 C, 1.62 V, nodes at 0.45 V (limit 0.15)} 100 200 0 0 0.2 0.2 {}
T {Keep one finger. The model bin is picked from total W, so split fingers narrower than their bin are off-model.} 100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MP1[3:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} -280 330 0 1 {name=l30 lab=trim_n[3:0]}
C {lab_pin.sym} -320 300 0 0 {name=l31 lab=TRIM3,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} -280 300 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MN1[3:0] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l33 lab=trim_n[3:0]}
C {lab_pin.sym} -280 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -320 400 0 0 {name=l35 lab=TRIM3,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} -280 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MP2[3:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} -80 330 0 1 {name=l38 lab=on3,on2,on1,on0}
C {lab_pin.sym} -120 300 0 0 {name=l39 lab=trim_n[3:0]}
C {lab_pin.sym} -80 300 0 1 {name=l40 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=MN2[3:0] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l41 lab=on3,on2,on1,on0}
C {lab_pin.sym} -80 430 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -120 400 0 0 {name=l43 lab=trim_n[3:0]}
C {lab_pin.sym} -80 400 0 1 {name=l44 lab=VSS}
T {2/0.15 and 1/0.15: static gate drive} -300 460 0 0 0.2 0.2 {}
