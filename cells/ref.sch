v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REGULATED INPUT} 0 -460 0 0 0.3 0.3 {}
T {A flipped voltage follower holds IREF at gc - VGS(MF), that is vref. MSX takes back the bias of MF, so MIN carries IREF alone. MSDC copies MF, so MSD sees the pin as its drain voltage and MSX matches it.} 0 -560 0 0 0.2 0.2 {}
T {CASCODE GATE BIAS} 600 -460 0 0 0.3 0.3 {}
T {COPIES} 1400 -460 0 0 0.3 0.3 {}
T {MN1 sits under a replica of the input: MNC, MIB3 and MSX2 copy MF, MIB and MSX, so dn1 is held at the pin and MP1 carries exactly MIN's current. MP1's gate is set by that loop, not by a diode.} 1400 -560 0 0 0.2 0.2 {}
T {BIAS PULLS OF 10 UA} 2400 -460 0 0 0.3 0.3 {}
T {Small devices: they only bias amplifiers, and they keep the load on G low for wake-up.} 2400 -420 0 0 0.2 0.2 {}
T {POWER-DOWN} 3200 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -300 -385 0 0 {name=p14 lab=SENSE}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=I2}
C {devices/iopin.sym} -300 -355 0 0 {name=p15 lab=BC}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=IR1}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=IR2}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=IR046}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=IBA}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=IBB}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=IBS}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=IBC}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=EN}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=ENB}
C {devices/iopin.sym} -300 -70 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MIN l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror input, 160 um2} -40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=IREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MF l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 uA: its source pole sits well above the loop's crossover, and G charges faster at wake-up. 2 um long, so its copies MSDC and MNC, with drains at nsd and pd, sit within a few mV of it.} -40 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l111 lab=G}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l112 lab=gc}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l114 lab=SENSE}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MSU l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wake: dumps IREF into G while the pin is a VT above it, off once regulating} 560 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 0 {name=l133 lab=IREF}
C {devices/lab_pin.sym} 580 100 0 0 {name=l134 lab=IREF}
C {devices/lab_pin.sym} 620 100 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l136 lab=G}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MIB l=2u w=6.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l117 lab=pb}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l118 lab=G}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MIB2 l=2u w=6.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l121 lab=pb}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l122 lab=nsd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MSD l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l123 lab=sd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l124 lab=nsd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MSDC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MF's size at MF's current} 160 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l160 lab=nsd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l161 lab=gc}
C {devices/lab_pin.sym} 220 100 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 220 130 0 0 {name=l163 lab=sd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MSX l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vov 0.1 V: saturated at 0.2 V} 360 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l127 lab=IREF}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l128 lab=nsd}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1.05 pF: dominant pole on G} 520 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l131 lab=G}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l26 lab=pb}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RT w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {156 k: about 12 uA, starts without the reference} 620 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l28 lab=rt}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l29 lab=rt}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MGP l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3 uA: gc settles within 0.1 us of EN} 960 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l40 lab=gc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MG l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vref plus VGS at MF density} 960 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l41 lab=gc}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 lab=gc}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l44 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MN1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MIN at MIN drain voltage} 1360 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l45 lab=dn1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -250 0 0 {name=MNC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l50 lab=gc}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l52 lab=dn1}
T {MF's size at MF's current} 1360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MP1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l56 lab=dn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MSX2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MSX's size: takes MF's current back out of dn1} 1360 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l164 lab=dn1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l165 lab=nsd}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MIB3 l=2u w=6.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MIB's size: MNC runs at MF's current} 1760 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l170 lab=pb}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l171 lab=pd}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RR w=0.5e-6 l=128e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {67 k carries MG's 3 uA: vref = 0.2 V without the mirror, so the loop has one state} 1820 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l61 lab=vref}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MI2 l=4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {I2 = 10 IREF} 1960 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l65 lab=pd}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l66 lab=I2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=MR1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l69 lab=pd}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l70 lab=IR1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MR2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l73 lab=pd}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l74 lab=IR2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -100 0 0 {name=MR4 l=4u w=4.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.46 IREF for the D array} 2160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l77 lab=pd}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l78 lab=IR046}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MBA l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l79 lab=IBA}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l80 lab=G}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=MBB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l83 lab=IBB}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l84 lab=G}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MBS l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l87 lab=IBS}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l88 lab=G}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MBC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l91 lab=IBC}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l92 lab=G}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -100 0 0 {name=MGS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 0 {name=l95 lab=G}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l96 lab=ENB}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 3220 -70 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -100 0 0 {name=MGCS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -130 0 0 {name=l99 lab=gc}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l100 lab=ENB}
C {devices/lab_pin.sym} 3420 -100 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 3420 -70 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MPBS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l105 lab=EN}
C {devices/lab_pin.sym} 3220 -270 0 0 {name=l106 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -300 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 3420 -300 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l109 lab=EN}
C {devices/lab_pin.sym} 3420 -270 0 0 {name=l110 lab=pd}
T {REPLICA CASCODE} 3800 -460 0 0 0.3 0.3 {}
T {The replica's base takes I2 at the cascode's drain, so it stays a diode through MCR. Its gate is a replica VGS over 0.55 V of rppd, so the collector sits near 0.55 V at every corner whatever the threshold.} 3800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -100 0 0 {name=MCR l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {200 uA at Vov near 0.15 V: saturated with VBE - 0.5 V across it} 3760 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3820 -130 0 0 {name=l140 lab=I2}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l141 lab=vgr}
C {devices/lab_pin.sym} 3820 -100 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 3820 -70 0 0 {name=l143 lab=BC}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MRG l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA, half of MP1} 3960 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4020 -330 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 4020 -300 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l146 lab=pd}
C {devices/lab_pin.sym} 4020 -270 0 0 {name=l147 lab=vgr}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -100 0 0 {name=MGR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MCR density at 10 uA} 3960 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4020 -130 0 0 {name=l148 lab=vgr}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l149 lab=vgr}
C {devices/lab_pin.sym} 4020 -100 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 4020 -70 0 0 {name=l151 lab=sgr}
C {sg13g2_pr/rppd.sym} 4200 -100 0 0 {name=RGR w=0.5e-6 l=106e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {55 k: 0.55 V at 10 uA} 4220 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4200 -130 0 0 {name=l152 lab=sgr}
C {devices/lab_pin.sym} 4200 -70 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -100 0 0 {name=MGRS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -130 0 0 {name=l154 lab=vgr}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l155 lab=ENB}
C {devices/lab_pin.sym} 4420 -100 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 4420 -70 0 0 {name=l157 lab=VSS}
