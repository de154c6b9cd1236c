v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=ON}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=ONB}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
T {SWITCH} 40 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l1 sig_type=std_logic lab=ON}
N 220 -80 300 -80 {lab=VSS}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {1u/0.45u: about 1.5 kohm, 0.015 % of the 10 Mohm load} 440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -280 0 0 {name=MP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l3 sig_type=std_logic lab=ONB}
N 220 -280 300 -280 {lab=VDD}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {1u/0.4u: off near 0 V, small junctions keep the well leakage in the pA range} 440 -290 0 0 0.2 0.2 {}
N 220 -310 220 -340 {lab=A}
N 220 -340 400 -340 {lab=A}
N 400 -340 400 -110 {lab=A}
N 220 -110 400 -110 {lab=A}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l5 sig_type=std_logic lab=A}
N 220 -250 60 -250 {lab=B}
N 60 -250 60 -20 {lab=B}
N 60 -20 220 -20 {lab=B}
N 220 -20 220 -50 {lab=B}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l6 sig_type=std_logic lab=B}
