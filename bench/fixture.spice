* receiver-side parts around the IP in every bench

* REFERENCE SOURCE
* The receiver's bias block: a 20 uA PMOS copy on VDD, off while PDH is high, with 1 Mohm and 1 pF of
* source impedance. Its output device has a supply pin of its own (VSRC), so that its leakage can be
* counted in power-down.
.subckt iref_source OUT PDH VDD VSRC
ISET g 0 20u
XMD g g VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XMO OUT g VSRC VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XMOFF g PDHB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XINV PDHB PDH VDD 0 inv_hv
RSRC OUT 0 1Meg
CSRC OUT 0 1p
.ends iref_source

.subckt inv_hv Y A VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends inv_hv

* COIL
* 2 nH with Q of 10 at 2.4 GHz, returned to VRX.
.subckt coil A B
L1 A mid 2n
R1 mid B 3.016
.ends coil

* TWO TONES
* 2.40 GHz and 2.40 GHz plus the spacing (20 MHz unless given) at 20 mV peak EMF each, -30 dBm
* available, behind 50 ohm.
.subckt two_tone OUT spacing=20e6
VT1 t1 0 dc 0 sin(0 20m 2.40g)
VT2 t2 t1 dc 0 sin(0 20m {2.40g + spacing})
RS t2 OUT 50
.ends two_tone

* DRIFT FILTER
* Two poles at 80 MHz strip the carriers from a sensed collector current; the beat is fitted out.
.subckt lowpass2 IN OUT
R1 IN mid 1k
C1 mid 0 2p
R2 mid OUT 1k
C2 OUT 0 2p
.ends lowpass2
