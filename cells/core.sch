v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STACK A} 0 -460 0 0 0.3 0.3 {}
T {STACK B} 800 -460 0 0 0.3 0.3 {}
T {Every R1 is ten 36 ohm rsil segments of 2 um by 9.05 um, the segment of the stage.} 0 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=A_L}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=A_R}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=B_L}
C {devices/iopin.sym} -300 -325 0 0 {name=p8 lab=B_C}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=B_R0}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=B_RB}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=V3}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QA1[7:0] model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
T {8 units at I1} -40 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=A_L}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=A_L}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=RA[45:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {k = 4.6 so that k/(2 ln A) is 0.999} 320 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l5 lab=A_R,ra[44:0]}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l6 lab=ra[44:0],a2}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=QA2[79:0] model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
T {80 units: A = 10, RE term under 0.2 % of the loop} 260 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l7 lab=a2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l8 lab=a2}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=QR model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
T {replica unit at I2, collector under the cascode} 760 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l11 lab=B_C}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l12 lab=B_L}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l14 lab=er}
C {sg13g2_pr/rsil.sym} 800 -100 0 0 {name=RR[9:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {R1, lowest segment tapped for V3} 820 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l15 lab=er,rr[8:1],V3}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l16 lab=rr[8:1],V3,VSS}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 0 {name=QB model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
T {unit at I2/10} 1060 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l17 lab=B_R0}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l18 lab=B_R0}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l20 lab=eb}
C {sg13g2_pr/rsil.sym} 1100 -100 0 0 {name=RC[99:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {10 R1 at I2/10 cancels I2 R1} 1120 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l21 lab=eb,rc[98:0]}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l22 lab=rc[98:0],B_RB}
C {sg13g2_pr/rsil.sym} 1400 -100 0 0 {name=RB[45:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {k R1 carrying IB} 1420 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l23 lab=B_RB,rb[44:0]}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l24 lab=rb[44:0],VSS}
