v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -900 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -880 -300 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -880 -270 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -880 -240 0 0 {name=p3 lab=VRX}
C {devices/iopin.sym} -880 -210 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -880 -180 0 0 {name=p5 lab=VE}
C {devices/iopin.sym} -880 -150 0 0 {name=p6 lab=VSS}
T {INPUT NETWORK} -500 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CIN model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
N -400 -230 -400 -270 {lab=BASE}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l1 sig_type=std_logic lab=BASE}
N -400 -170 -400 -130 {lab=RFIN}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l2 sig_type=std_logic lab=RFIN}
T {8.4 pF, about 8 ohm
at 2.4 GHz} -440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RT w=10e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -100 -230 -100 -270 {lab=VB}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l3 sig_type=std_logic lab=VB}
N -100 -170 -100 -130 {lab=BASE}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l4 sig_type=std_logic lab=BASE}
T {50 ohm termination,
carries the bias from VB} -140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=RB w=1e-6 l=76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -400 70 -400 30 {lab=RFIN}
C {devices/lab_pin.sym} -400 30 0 0 {name=l5 sig_type=std_logic lab=RFIN}
N -400 130 -400 170 {lab=VSS}
C {devices/lab_pin.sym} -400 170 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {20 kohm DC return for RFIN,
0.25 % of the termination} -440 190 0 0 0.2 0.2 {}
T {UNITS} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q[29:0] model="npn13G2 selft=\{stage_selft\} dtemp=\{stage_dtemp\}" spiceprefix=X Nx=1}
N 320 -230 320 -270 {lab=RFOUT}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=RFOUT}
N 320 -170 320 -130 {lab=VE}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l8 sig_type=std_logic lab=VE}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=BASE}
N 320 -200 380 -200 {lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {30 units of Nx=1,
IC = 30 x unit current} 260 -110 0 0 0.2 0.2 {}
T {EMITTER RESISTORS} 700 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 800 -200 0 0 {name=RS0[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 800 -230 800 -270 {lab=VE}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l11 sig_type=std_logic lab=VE}
N 800 -170 800 -130 {lab=T1[29:0]}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l12 sig_type=std_logic lab=T1[29:0]}
C {sg13g2_pr/rsil.sym} 960 -200 0 0 {name=RS1[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 960 -230 960 -270 {lab=T1[29:0]}
C {devices/lab_pin.sym} 960 -270 0 0 {name=l13 sig_type=std_logic lab=T1[29:0]}
N 960 -170 960 -130 {lab=T2[29:0]}
C {devices/lab_pin.sym} 960 -130 0 0 {name=l14 sig_type=std_logic lab=T2[29:0]}
C {sg13g2_pr/rsil.sym} 1120 -200 0 0 {name=RS2[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1120 -230 1120 -270 {lab=T2[29:0]}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l15 sig_type=std_logic lab=T2[29:0]}
N 1120 -170 1120 -130 {lab=T3[29:0]}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l16 sig_type=std_logic lab=T3[29:0]}
C {sg13g2_pr/rsil.sym} 1280 -200 0 0 {name=RS3[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1280 -230 1280 -270 {lab=T3[29:0]}
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l17 sig_type=std_logic lab=T3[29:0]}
N 1280 -170 1280 -130 {lab=T4[29:0]}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l18 sig_type=std_logic lab=T4[29:0]}
C {sg13g2_pr/rsil.sym} 1440 -200 0 0 {name=RS4[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1440 -230 1440 -270 {lab=T4[29:0]}
C {devices/lab_pin.sym} 1440 -270 0 0 {name=l19 sig_type=std_logic lab=T4[29:0]}
N 1440 -170 1440 -130 {lab=T5[29:0]}
C {devices/lab_pin.sym} 1440 -130 0 0 {name=l20 sig_type=std_logic lab=T5[29:0]}
C {sg13g2_pr/rsil.sym} 1600 -200 0 0 {name=RS5[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1600 -230 1600 -270 {lab=T5[29:0]}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l21 sig_type=std_logic lab=T5[29:0]}
N 1600 -170 1600 -130 {lab=T6[29:0]}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l22 sig_type=std_logic lab=T6[29:0]}
C {sg13g2_pr/rsil.sym} 1760 -200 0 0 {name=RS6[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1760 -230 1760 -270 {lab=T6[29:0]}
C {devices/lab_pin.sym} 1760 -270 0 0 {name=l23 sig_type=std_logic lab=T6[29:0]}
N 1760 -170 1760 -130 {lab=T7[29:0]}
C {devices/lab_pin.sym} 1760 -130 0 0 {name=l24 sig_type=std_logic lab=T7[29:0]}
C {sg13g2_pr/rsil.sym} 1920 -200 0 0 {name=RS7[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1920 -230 1920 -270 {lab=T7[29:0]}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l25 sig_type=std_logic lab=T7[29:0]}
N 1920 -170 1920 -130 {lab=T8[29:0]}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l26 sig_type=std_logic lab=T8[29:0]}
C {sg13g2_pr/rsil.sym} 2080 -200 0 0 {name=RS8[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2080 -230 2080 -270 {lab=T8[29:0]}
C {devices/lab_pin.sym} 2080 -270 0 0 {name=l27 sig_type=std_logic lab=T8[29:0]}
N 2080 -170 2080 -130 {lab=T9[29:0]}
C {devices/lab_pin.sym} 2080 -130 0 0 {name=l28 sig_type=std_logic lab=T9[29:0]}
C {sg13g2_pr/rsil.sym} 2240 -200 0 0 {name=RS9[29:0] w=2e-6 l=9.05e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2240 -230 2240 -270 {lab=T9[29:0]}
C {devices/lab_pin.sym} 2240 -270 0 0 {name=l29 sig_type=std_logic lab=T9[29:0]}
N 2240 -170 2240 -130 {lab=VSS}
C {devices/lab_pin.sym} 2240 -130 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {one R1 per unit: ten segments of 2 x 9.05 um, about 36 ohm each} 760 -90 0 0 0.2 0.2 {}
T {COLLECTOR LOAD} 2500 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -200 0 0 {name=CL model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
N 2600 -230 2600 -270 {lab=RFOUT}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l31 sig_type=std_logic lab=RFOUT}
N 2600 -170 2600 -130 {lab=VRX}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l32 sig_type=std_logic lab=VRX}
T {2.05 pF: best IIP3 of 35 to 38 um with the 0.1 pF wire load; tunes the 2 nH coil near 2.4 GHz,
so RFOUT sees about 20 ohm at 4.8 GHz} 2560 -110 0 0 0.2 0.2 {}
T {WIRE LOADS} 2900 -460 0 0 0.3 0.3 {}
T {Estimated routing capacitance, removed once the stage is drawn.} 2900 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -200 0 0 {name=CWB m=1 value=100f}
C {devices/lab_pin.sym} 2900 -230 0 0 {name=lw1 lab=BASE}
C {devices/lab_pin.sym} 2900 -170 0 0 {name=lw2 lab=VSS}
C {devices/capa.sym} 3100 -200 0 0 {name=CWC m=1 value=100f}
C {devices/lab_pin.sym} 3100 -230 0 0 {name=lw3 lab=RFOUT}
C {devices/lab_pin.sym} 3100 -170 0 0 {name=lw4 lab=VSS}
C {devices/capa.sym} 3300 -200 0 0 {name=CWE m=1 value=150f}
C {devices/lab_pin.sym} 3300 -230 0 0 {name=lw5 lab=VE}
C {devices/lab_pin.sym} 3300 -170 0 0 {name=lw6 lab=VSS}
