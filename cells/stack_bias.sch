v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP CURRENT COPIES} 0 -460 0 0 0.3 0.3 {}
T {80 um2 a device: 0.2 % copy error sigma} 0 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=O1}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=O2}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=O3}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=O4}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=G}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=O1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l7 lab=G}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l8 lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M3 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l12 lab=O3}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M4 l=4u w=9.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.46 = k/10 for the D array} 560 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 lab=G}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l16 lab=O4}
