v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I1 COPIES} 0 -460 0 0 0.3 0.3 {}
T {CURRENT DIVIDER} 600 -460 0 0 0.3 0.3 {}
T {OUTPUT} 1400 -460 0 0 0.3 0.3 {}
T {CASCODE GATE} 1800 -460 0 0 0.3 0.3 {}
T {POWER-DOWN} 2400 -460 0 0 0.3 0.3 {}
T {Diodes at MI (IREF) and MD (D/10) split I1 in the tail: IBIAS = I1 IREF/(IREF + D/10), so the divider only carries the correction.} 0 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=IA1}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=MD}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=MI}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=IBC}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=ENB}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNA l=8u w=120u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fifty 2.4 um by 8 um fingers, 960 um2: Vov 0.25 V, tail works at 0.5 V} -40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=IA1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IA1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MTL l=8u w=120u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 lab=t}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=IA1}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MD l=8u w=55.2u ng=23 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.46 I1 out of MD: 23 of the same fingers, 440 um2} 360 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=MD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=IA1}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=QB[3:0] model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=MD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=MD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l16 lab=v0}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=QD[3:0] model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=MI}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=MI}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l20 lab=v0}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R0 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {25 k lifts the tail to 0.5 V} 720 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l21 lab=v0}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=QA[3:0] model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
T {IBIAS side} 960 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l23 lab=ca}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l24 lab=MI}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l26 lab=t}
C {sg13g2_pr/npn13G2.sym} 1200 -300 0 0 {name=QC[3:0] model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
T {correction side} 1160 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l27 lab=cc}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l28 lab=MD}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l30 lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MCA l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds VCE near 0.7 V} 960 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l31 lab=po}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l32 lab=vcas}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l34 lab=ca}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MCC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l36 lab=vcas}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l38 lab=cc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MPO l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l41 lab=po}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l42 lab=po}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MPO2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, k/(2 ln A) = 0.999} 1560 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l45 lab=po}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l46 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MCB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l49 lab=IBC}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l50 lab=IBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MCB2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l53 lab=IBC}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l54 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MCD l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica VGS at the cascode density} 1960 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l56 lab=vcas}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l58 lab=vr}
C {sg13g2_pr/rppd.sym} 2200 -100 0 0 {name=RC w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {120 k: collectors near 1.2 V} 2220 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l59 lab=vr}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MNS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l61 lab=IA1}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MCDS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l66 lab=ENB}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPOS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l71 lab=EN}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l72 lab=po}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MCBS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l75 lab=EN}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l76 lab=IBC}
