v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -260 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -220 0 0 {name=p2 lab=Z}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=ZB}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=VSS}
T {INPUT STAGE} 40 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=MHOLD l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 120 -220 200 -220 {lab=VDD}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {0.3u/20u: about 1.5 uA, the only static current with A high} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -80 0 0 {name=MIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 120 -80 200 -80 {lab=VSS}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {2u/0.45u: about 75 uA at A = 1.08 V slow, 50 times the hold current} 40 -30 0 0 0.2 0.2 {}
N 120 -190 120 -110 {lab=hold}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l7 sig_type=std_logic lab=hold}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=CHOLD model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l8 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {5u x 5u: hold follows a 10 ns VDD ramp while A is low} 440 -90 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 760 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -220 0 0 {name=MPZ l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -250 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 840 -220 920 -220 {lab=VDD}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {8u/0.4u: Z rises in about 3 ns into 1 pF at slow} 760 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -80 0 0 {name=MNZ l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 840 -80 920 -80 {lab=VSS}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {4u/0.45u: Z fall is set by the slow rise of hold at turn-off} 760 -30 0 0 0.2 0.2 {}
N 800 -220 800 -80 {lab=hold}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l14 sig_type=std_logic lab=hold}
N 840 -190 840 -110 {lab=Z}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l15 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -220 0 0 {name=MPB l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 1240 -220 1320 -220 {lab=VDD}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {8u/0.4u: ZB rises in about 4 ns into 1 pF at slow} 1160 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -80 0 0 {name=MNB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 1240 -80 1320 -80 {lab=VSS}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {4u/0.45u: ZB falls in about 2 ns into 1 pF at slow} 1160 -30 0 0 0.2 0.2 {}
N 1200 -220 1200 -80 {lab=Z}
C {devices/lab_pin.sym} 1200 -150 0 0 {name=l20 sig_type=std_logic lab=Z}
N 1240 -190 1240 -110 {lab=ZB}
C {devices/lab_pin.sym} 1240 -150 0 1 {name=l21 sig_type=std_logic lab=ZB}
