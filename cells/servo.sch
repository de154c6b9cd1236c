v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -900 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -880 -500 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -880 -470 0 0 {name=p2 lab=VE}
C {devices/iopin.sym} -880 -440 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -880 -410 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} -880 -380 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -880 -350 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -880 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -880 -290 0 0 {name=p8 lab=VSS}
T {BIAS} -300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -180 -370 -180 -330 {lab=IBP}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l1 sig_type=std_logic lab=IBP}
N -180 -430 -180 -470 {lab=VDD}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l3 sig_type=std_logic lab=IBP}
N -180 -400 -120 -400 {lab=VDD}
C {devices/lab_pin.sym} -120 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode for the 10 uA
pulled from IBP} -240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -140 0 0 {name=MPEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -180 -110 -180 -70 {lab=IBP}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l5 sig_type=std_logic lab=IBP}
N -180 -170 -180 -210 {lab=VDD}
C {devices/lab_pin.sym} -180 -210 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -140 0 0 {name=l7 sig_type=std_logic lab=EN}
N -180 -140 -120 -140 {lab=VDD}
C {devices/lab_pin.sym} -120 -140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {holds the PMOS mirrors
off in power-down} -240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -370 420 -330 {lab=TAIL}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 sig_type=std_logic lab=TAIL}
N 420 -430 420 -470 {lab=VDD}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=IBP}
N 420 -400 480 -400 {lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {10 uA tail} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MPL l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -370 1020 -330 {lab=OUT}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l13 sig_type=std_logic lab=OUT}
N 1020 -430 1020 -470 {lab=VDD}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l15 sig_type=std_logic lab=IBP}
N 1020 -400 1080 -400 {lab=VDD}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {10 uA second-stage load} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MPN l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -370 1620 -330 {lab=NB}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l17 sig_type=std_logic lab=NB}
N 1620 -430 1620 -470 {lab=VDD}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l19 sig_type=std_logic lab=IBP}
N 1620 -400 1680 -400 {lab=VDD}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {5 uA into MNB} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MRP l=2u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2220 -370 2220 -330 {lab=PRE}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l21 sig_type=std_logic lab=PRE}
N 2220 -430 2220 -470 {lab=VDD}
C {devices/lab_pin.sym} 2220 -470 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l23 sig_type=std_logic lab=IBP}
N 2220 -400 2280 -400 {lab=VDD}
C {devices/lab_pin.sym} 2280 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {1.75 uA, 70 % of the
MR current at balance} 2160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=MPG l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2820 -370 2820 -330 {lab=GC}
C {devices/lab_pin.sym} 2820 -330 0 0 {name=l25 sig_type=std_logic lab=GC}
N 2820 -430 2820 -470 {lab=VDD}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l27 sig_type=std_logic lab=IBP}
N 2820 -400 2880 -400 {lab=VDD}
C {devices/lab_pin.sym} 2880 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {2.5 uA for the
level shift} 2760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -140 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 -170 1620 -210 {lab=NB}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l29 sig_type=std_logic lab=NB}
N 1620 -110 1620 -70 {lab=VSS}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l31 sig_type=std_logic lab=NB}
N 1620 -140 1680 -140 {lab=VSS}
C {devices/lab_pin.sym} 1680 -140 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS bias diode, 5 uA} 1560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=MNBOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 90 1620 50 {lab=NB}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l33 sig_type=std_logic lab=NB}
N 1620 150 1620 190 {lab=VSS}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l35 sig_type=std_logic lab=ENB}
N 1620 120 1680 120 {lab=VSS}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {holds the sinks off
in power-down} 1560 210 0 0 0.2 0.2 {}
T {REFERENCE RESISTOR} -300 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -200 1420 0 0 {name=RR0 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N -200 1390 -200 1350 {lab=IBIAS}
C {devices/lab_pin.sym} -200 1350 0 0 {name=l37 sig_type=std_logic lab=IBIAS}
N -200 1450 -200 1490 {lab=R1T1}
C {devices/lab_pin.sym} -200 1490 0 0 {name=l38 sig_type=std_logic lab=R1T1}
C {sg13g2_pr/rsil.sym} -60 1420 0 0 {name=RR1 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N -60 1390 -60 1350 {lab=R1T1}
C {devices/lab_pin.sym} -60 1350 0 0 {name=l39 sig_type=std_logic lab=R1T1}
N -60 1450 -60 1490 {lab=R1T2}
C {devices/lab_pin.sym} -60 1490 0 0 {name=l40 sig_type=std_logic lab=R1T2}
C {sg13g2_pr/rsil.sym} 80 1420 0 0 {name=RR2 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 80 1390 80 1350 {lab=R1T2}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l41 sig_type=std_logic lab=R1T2}
N 80 1450 80 1490 {lab=R1T3}
C {devices/lab_pin.sym} 80 1490 0 0 {name=l42 sig_type=std_logic lab=R1T3}
C {sg13g2_pr/rsil.sym} 220 1420 0 0 {name=RR3 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 220 1390 220 1350 {lab=R1T3}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l43 sig_type=std_logic lab=R1T3}
N 220 1450 220 1490 {lab=R1T4}
C {devices/lab_pin.sym} 220 1490 0 0 {name=l44 sig_type=std_logic lab=R1T4}
C {sg13g2_pr/rsil.sym} 360 1420 0 0 {name=RR4 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 360 1390 360 1350 {lab=R1T4}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l45 sig_type=std_logic lab=R1T4}
N 360 1450 360 1490 {lab=R1T5}
C {devices/lab_pin.sym} 360 1490 0 0 {name=l46 sig_type=std_logic lab=R1T5}
C {sg13g2_pr/rsil.sym} 500 1420 0 0 {name=RR5 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 500 1390 500 1350 {lab=R1T5}
C {devices/lab_pin.sym} 500 1350 0 0 {name=l47 sig_type=std_logic lab=R1T5}
N 500 1450 500 1490 {lab=R1T6}
C {devices/lab_pin.sym} 500 1490 0 0 {name=l48 sig_type=std_logic lab=R1T6}
C {sg13g2_pr/rsil.sym} 640 1420 0 0 {name=RR6 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 640 1390 640 1350 {lab=R1T6}
C {devices/lab_pin.sym} 640 1350 0 0 {name=l49 sig_type=std_logic lab=R1T6}
N 640 1450 640 1490 {lab=R1T7}
C {devices/lab_pin.sym} 640 1490 0 0 {name=l50 sig_type=std_logic lab=R1T7}
C {sg13g2_pr/rsil.sym} 780 1420 0 0 {name=RR7 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 780 1390 780 1350 {lab=R1T7}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l51 sig_type=std_logic lab=R1T7}
N 780 1450 780 1490 {lab=R1T8}
C {devices/lab_pin.sym} 780 1490 0 0 {name=l52 sig_type=std_logic lab=R1T8}
C {sg13g2_pr/rsil.sym} 920 1420 0 0 {name=RR8 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 920 1390 920 1350 {lab=R1T8}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l53 sig_type=std_logic lab=R1T8}
N 920 1450 920 1490 {lab=R1T9}
C {devices/lab_pin.sym} 920 1490 0 0 {name=l54 sig_type=std_logic lab=R1T9}
C {sg13g2_pr/rsil.sym} 1060 1420 0 0 {name=RR9 w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1060 1390 1060 1350 {lab=R1T9}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l55 sig_type=std_logic lab=R1T9}
N 1060 1450 1060 1490 {lab=VSS}
C {devices/lab_pin.sym} 1060 1490 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {R1 for IBIAS: ten segments of 2 x 9.05 um, the same as one stage unit} -240 1530 0 0 0.2 0.2 {}
T {INPUT FILTERS} -300 640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 760 0 0 {name=RF1 w=1e-6 l=0.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -200 730 -200 690 {lab=VE}
C {devices/lab_pin.sym} -200 690 0 0 {name=l57 sig_type=std_logic lab=VE}
N -200 790 -200 830 {lab=G1}
C {devices/lab_pin.sym} -200 830 0 0 {name=l58 sig_type=std_logic lab=G1}
T {230 ohm, VE side} -240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 1020 0 0 {name=CF1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N -200 990 -200 950 {lab=G1}
C {devices/lab_pin.sym} -200 950 0 0 {name=l59 sig_type=std_logic lab=G1}
N -200 1050 -200 1090 {lab=VSS}
C {devices/lab_pin.sym} -200 1090 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {0.6 pF, VE side} -240 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 760 0 0 {name=RF2 w=1e-6 l=0.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 730 100 690 {lab=IBIAS}
C {devices/lab_pin.sym} 100 690 0 0 {name=l61 sig_type=std_logic lab=IBIAS}
N 100 790 100 830 {lab=G2}
C {devices/lab_pin.sym} 100 830 0 0 {name=l62 sig_type=std_logic lab=G2}
T {230 ohm, IBIAS side} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1020 0 0 {name=CF2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 100 990 100 950 {lab=G2}
C {devices/lab_pin.sym} 100 950 0 0 {name=l63 sig_type=std_logic lab=G2}
N 100 1050 100 1090 {lab=VSS}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.6 pF, IBIAS side} 60 1110 0 0 0.2 0.2 {}
T {with the 7 pF gate: 90 MHz corner, matched on both inputs} -240 1140 0 0 0.2 0.2 {}
T {FIRST STAGE} 500 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 420 0 0 {name=M1 l=4u w=640u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 450 620 490 {lab=D1}
C {devices/lab_pin.sym} 620 490 0 0 {name=l65 sig_type=std_logic lab=D1}
N 620 390 620 350 {lab=TAIL}
C {devices/lab_pin.sym} 620 350 0 0 {name=l66 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 420 0 0 {name=l67 sig_type=std_logic lab=G1}
N 620 420 680 420 {lab=VDD}
C {devices/lab_pin.sym} 680 420 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {2560 um2 in weak inversion: 0.13 mV pair
sigma, and I/gm near 40 mV for the mirror's share, VE side} 560 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 420 0 0 {name=M2 l=4u w=640u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 450 1220 490 {lab=N1}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l69 sig_type=std_logic lab=N1}
N 1220 390 1220 350 {lab=TAIL}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l70 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l71 sig_type=std_logic lab=G2}
N 1220 420 1280 420 {lab=VDD}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {2560 um2, IBIAS side} 1160 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 650 620 610 {lab=X3}
C {devices/lab_pin.sym} 620 610 0 0 {name=l73 sig_type=std_logic lab=X3}
N 620 710 620 750 {lab=S3}
C {devices/lab_pin.sym} 620 750 0 0 {name=l74 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 580 680 0 0 {name=l75 sig_type=std_logic lab=D1}
N 620 680 680 680 {lab=VSS}
C {devices/lab_pin.sym} 680 680 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {64 um2: larger moves the mirror pole
below 13 MHz} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 680 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 650 1220 610 {lab=X4}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l77 sig_type=std_logic lab=X4}
N 1220 710 1220 750 {lab=S4}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l78 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1180 680 0 0 {name=l79 sig_type=std_logic lab=D1}
N 1220 680 1280 680 {lab=VSS}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {64 um2 mirror output} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 940 0 0 {name=RS3 w=1e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 620 910 620 870 {lab=S3}
C {devices/lab_pin.sym} 620 870 0 0 {name=l81 sig_type=std_logic lab=S3}
N 620 970 620 1010 {lab=VSS}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {31 kohm degeneration} 580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 940 0 0 {name=RS4 w=1e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1220 910 1220 870 {lab=S4}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l83 sig_type=std_logic lab=S4}
N 1220 970 1220 1010 {lab=VSS}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {equal to RS3} 1180 1030 0 0 0.2 0.2 {}
T {SECOND STAGE} 1700 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 420 0 0 {name=M6 l=2u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 390 1820 350 {lab=OUT}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l85 sig_type=std_logic lab=OUT}
N 1820 450 1820 490 {lab=VSS}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l87 sig_type=std_logic lab=N1}
N 1820 420 1880 420 {lab=VSS}
C {devices/lab_pin.sym} 1880 420 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {sized so that E2 and N1
sit at the same voltage} 1760 510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 420 0 0 {name=QC model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
N 2420 390 2420 350 {lab=VC}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l89 sig_type=std_logic lab=VC}
N 2420 450 2420 490 {lab=E2}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l90 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l91 sig_type=std_logic lab=OUT}
N 2420 420 2480 420 {lab=VSS}
C {devices/lab_pin.sym} 2480 420 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {Miller buffer, keeps the
compensation zero in the left half plane} 2360 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 680 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 650 2420 610 {lab=E2}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l93 sig_type=std_logic lab=E2}
N 2420 710 2420 750 {lab=VSS}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 680 0 0 {name=l95 sig_type=std_logic lab=NB}
N 2420 680 2480 680 {lab=VSS}
C {devices/lab_pin.sym} 2480 680 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {5 uA buffer sink} 2360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 420 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 3000 390 3000 350 {lab=N1}
C {devices/lab_pin.sym} 3000 350 0 0 {name=l97 sig_type=std_logic lab=N1}
N 3000 450 3000 490 {lab=E2}
C {devices/lab_pin.sym} 3000 490 0 0 {name=l98 sig_type=std_logic lab=E2}
T {1.0 pF, 4 MHz
loop crossover} 2960 510 0 0 0.2 0.2 {}
T {PRESET} 1700 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1120 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 1090 1820 1050 {lab=N1}
C {devices/lab_pin.sym} 1820 1050 0 0 {name=l99 sig_type=std_logic lab=N1}
N 1820 1150 1820 1190 {lab=E2}
C {devices/lab_pin.sym} 1820 1190 0 0 {name=l100 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l101 sig_type=std_logic lab=PRE}
N 1820 1120 1880 1120 {lab=VSS}
C {devices/lab_pin.sym} 1880 1120 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {shorts CC until the
mirror has charged} 1760 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MSO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 1370 1820 1330 {lab=OUT}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l99b sig_type=std_logic lab=OUT}
N 1820 1430 1820 1470 {lab=N1}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l100b sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l101b sig_type=std_logic lab=PRE}
N 1820 1400 1880 1400 {lab=VSS}
C {devices/lab_pin.sym} 1880 1400 0 1 {name=l102b sig_type=std_logic lab=VSS}
T {makes M6 a diode with MSW:
OUT and VB stay low until
the loop takes over (no IC
spike before IBIAS exists)} 1760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1120 0 0 {name=MR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 1090 2420 1050 {lab=PRE}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l103 sig_type=std_logic lab=PRE}
N 2420 1150 2420 1190 {lab=SR}
C {devices/lab_pin.sym} 2420 1190 0 0 {name=l104 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l105 sig_type=std_logic lab=D1}
N 2420 1120 2480 1120 {lab=VSS}
C {devices/lab_pin.sym} 2480 1120 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {half of M3, senses D1} 2360 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 1380 0 0 {name=RSR w=1e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2420 1350 2420 1310 {lab=SR}
C {devices/lab_pin.sym} 2420 1310 0 0 {name=l107 sig_type=std_logic lab=SR}
N 2420 1410 2420 1450 {lab=VSS}
C {devices/lab_pin.sym} 2420 1450 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {twice RS3} 2380 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1120 0 0 {name=MKON l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3020 1150 3020 1190 {lab=PRE}
C {devices/lab_pin.sym} 3020 1190 0 0 {name=l109 sig_type=std_logic lab=PRE}
N 3020 1090 3020 1050 {lab=VDD}
C {devices/lab_pin.sym} 3020 1050 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 1120 0 0 {name=l111 sig_type=std_logic lab=EN}
N 3020 1120 3080 1120 {lab=VDD}
C {devices/lab_pin.sym} 3080 1120 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {preset switches on in power-down:
N1, E2 and OUT rest at 0 V, so
the Miller capacitor starts empty} 2960 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1400 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 1370 3020 1330 {lab=D1}
C {devices/lab_pin.sym} 3020 1330 0 0 {name=l109b sig_type=std_logic lab=D1}
N 3020 1430 3020 1470 {lab=VSS}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l110b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l111b sig_type=std_logic lab=ENB}
N 3020 1400 3080 1400 {lab=VSS}
C {devices/lab_pin.sym} 3080 1400 0 1 {name=l112b sig_type=std_logic lab=VSS}
T {holds MR off in power-down, so
the preset's pull-up draws nothing} 2960 1490 0 0 0.2 0.2 {}
T {FOLLOWER} 3500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -400 0 0 {name=MNCAS l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3620 -430 3620 -470 {lab=VDD}
C {devices/lab_pin.sym} 3620 -470 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 3620 -370 3620 -330 {lab=VC}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l114 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l115 sig_type=std_logic lab=GC}
N 3620 -400 3680 -400 {lab=VSS}
C {devices/lab_pin.sym} 3680 -400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {holds VC near OUT, so QF and QC
see less than 0.75 V VCE} 3560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -400 0 0 {name=MPF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4220 -370 4220 -330 {lab=VSS}
C {devices/lab_pin.sym} 4220 -330 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 4220 -430 4220 -470 {lab=GC}
C {devices/lab_pin.sym} 4220 -470 0 0 {name=l118 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=l119 sig_type=std_logic lab=OUT}
N 4220 -400 4280 -400 {lab=GC}
C {devices/lab_pin.sym} 4280 -400 0 1 {name=l120 sig_type=std_logic lab=GC}
T {GC one VSG above OUT} 4160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 -140 0 0 {name=QF model="npn13G2 selft=\{bias_selft\}" spiceprefix=X Nx=1}
N 3620 -170 3620 -210 {lab=VC}
C {devices/lab_pin.sym} 3620 -210 0 0 {name=l121 sig_type=std_logic lab=VC}
N 3620 -110 3620 -70 {lab=VB}
C {devices/lab_pin.sym} 3620 -70 0 0 {name=l122 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 3580 -140 0 0 {name=l123 sig_type=std_logic lab=OUT}
N 3620 -140 3680 -140 {lab=VSS}
C {devices/lab_pin.sym} 3680 -140 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {emitter follower, drives VB} 3560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 120 0 0 {name=MNS l=1u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3620 90 3620 50 {lab=VB}
C {devices/lab_pin.sym} 3620 50 0 0 {name=l125 sig_type=std_logic lab=VB}
N 3620 150 3620 190 {lab=VSS}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l127 sig_type=std_logic lab=NB}
N 3620 120 3680 120 {lab=VSS}
C {devices/lab_pin.sym} 3680 120 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {18 fingers of MNB, 90 uA} 3560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 120 0 0 {name=CVB model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
N 4200 90 4200 50 {lab=VB}
C {devices/lab_pin.sym} 4200 50 0 0 {name=l129 sig_type=std_logic lab=VB}
N 4200 150 4200 190 {lab=VSS}
C {devices/lab_pin.sym} 4200 190 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {4.5 pF, RF ground
for the termination} 4160 210 0 0 0.2 0.2 {}
T {POWER-DOWN} 3500 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 420 0 0 {name=MNVB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3620 390 3620 350 {lab=VB}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l131 sig_type=std_logic lab=VB}
N 3620 450 3620 490 {lab=VSS}
C {devices/lab_pin.sym} 3620 490 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 420 0 0 {name=l133 sig_type=std_logic lab=ENB}
N 3620 420 3680 420 {lab=VSS}
C {devices/lab_pin.sym} 3680 420 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {base pull-down} 3560 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 420 0 0 {name=MNOUT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4220 390 4220 350 {lab=OUT}
C {devices/lab_pin.sym} 4220 350 0 0 {name=l135 sig_type=std_logic lab=OUT}
N 4220 450 4220 490 {lab=VSS}
C {devices/lab_pin.sym} 4220 490 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 420 0 0 {name=l137 sig_type=std_logic lab=ENB}
N 4220 420 4280 420 {lab=VSS}
C {devices/lab_pin.sym} 4280 420 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {holds the follower off} 4160 510 0 0 0.2 0.2 {}
T {MIRROR CASCODES} 500 1300 0 0 0.3 0.3 {}
T {Equal cascodes hold the drains of M3 and M4 at the same voltage, so the mirror has no systematic offset at any corner whatever N1 does.} 500 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M3C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l220 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l221 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l223 sig_type=std_logic lab=X3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=M4C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l224 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l225 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l227 sig_type=std_logic lab=X4}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA} 640 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l230 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l231 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=MBC l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode VGS at 5 uA} 840 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l232 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l233 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l235 sig_type=std_logic lab=SBC}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=RBC w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {100 k: mirror drains near 0.5 V} 1020 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l236 sig_type=std_logic lab=SBC}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MBCS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l238 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l239 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l241 sig_type=std_logic lab=VSS}
