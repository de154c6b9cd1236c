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
