amebias iip3: two tones at 2.40 GHz and 2.40 GHz plus the spacing, -30 dBm each from 50 ohm
.include spice/amebias.spice
.include bench/fixture.spice

* The kit's self-heating keeps the operating point from converging with every supply up, so this
* bench runs isothermal at the ambient. The junctions rise by under 2 K at the bias point.
.param bias_selft=0 stage_selft=0

* SUPPLIES AND CONTROL
VDDB vdd 0 {vdd}
VDDD vddd 0 {vrx}
VRX vrx 0 {vrx}
VPD pd 0 0
VPDH pdh 0 0
VTM tm 0 0
XIREF iref pdh vdd vdd iref_source

* IP
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest amebias
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p

* TONES
* The window opens at 250 ns and lasts one beat period, so the run stops one beat after it opens.
.param spacing=20e6
.csparam tone_upper={2.40g + spacing}
.csparam stop={250n + 1/spacing}
XTONE rfin two_tone spacing={spacing}

* IC FOR DRIFT
BIC icm 0 v=i(vic)
XLP icm icf lowpass2


* A 1 Tohm shunt at every node lets the operating point converge at -40 C around the extracted
* core's floating dummy nets; it draws under 4 pA a node.
.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xl.xref.g)=0.75 v(xdut.xl.xref.pd)=2.1 v(xdut.xl.xref.gc)=0.95
+ v(xdut.xl.xref.vref)=0.2 v(xdut.xl.pa)=1.9 v(xdut.xl.pb)=2.1
+ v(xdut.xl.xservo.n1)=0.95 v(xdut.xl.xservo.d1)=1.2 v(xdut.xl.xservo.tail)=1.4 v(xdut.xl.xservo.out)=1.7
+ v(xdut.xl.xservo.pre)=0.25 v(xdut.xl.xservo.e2)=0.9 v(xdut.xl.xservo.vc)=2.0 v(xdut.xl.xservo.gc)=2.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.xl.xstage.base) v(icf) i(vic)
op
let ic_ma = i(vic) * 1e3
echo "ic_ma = $&ic_ma"

* 250 ns lets the servo take up the tones' rectified current before the window opens; 5 ps steps
* keep the numerical floor near -115 dBc.
tran 5p $&stop 0 5p
wrdata iip3_tran.txt v(rfout) v(xdut.xl.xstage.base) v(icf)

* TONE FILE
* Written last because numdgt also widens wrdata's columns. print is used because echo keeps only
* six digits, too few to put the tones on their bins.
set numdgt=12
let f1_hz = 2.40e9
let f2_hz = tone_upper
print f1_hz f2_hz > iip3_tones.txt
.endc
.end
