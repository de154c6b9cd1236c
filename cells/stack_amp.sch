v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND TAIL} 0 -460 0 0 0.3 0.3 {}
T {INPUT PAIR AND MIRROR} 300 -460 0 0 0.3 0.3 {}
T {SECOND STAGE} 800 -460 0 0 0.3 0.3 {}
T {START-UP LEG} 1200 -460 0 0 0.3 0.3 {}
T {POWER-DOWN} 1600 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA from IBP at Vov near 0.3 V} -40 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=IBP}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=IBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MT l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 20 uA, twice the bias} -40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=IBP}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {160 um2 a side: 0.35 mV offset sigma} 260 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l12 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l15 lab=INP}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l16 lab=o1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long L for matching the load} 260 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l21 lab=o1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice M3 for 20 uA: no systematic offset} 760 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l26 lab=o1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l31 lab=IBP}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l32 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CC model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
T {0.9 pF Miller} 1020 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l34 lab=oz}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RZ w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5 k zero resistor} 1020 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l35 lab=oz}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l36 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MSS l=3u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {loop current copy, about 1/8} 1160 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l40 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MSN l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 0.6 uA: trips near a tenth of the loop current} 1160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l41 lab=S}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MKE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l48 lab=k}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong kick into INN until S rises} 1360 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l49 lab=k}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l51 lab=S}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l52 lab=INN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MBS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l55 lab=EN}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l56 lab=IBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l59 lab=EN}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l60 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l61 lab=o1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l64 lab=VSS}
