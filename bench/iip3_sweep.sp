amebias iip3_sweep: two-tone IIP3 with the bias moved off its own value by a servo offset
.include spice/amebias.spice
.include bench/fixture.spice

* The kit's self-heating keeps the operating point from converging with every supply up, so this
* bench runs isothermal at the ambient.
.param bias_selft=0 stage_selft=0

* OFFSET
* A source between the stage's emitters and the servo's sense input moves IC by voff over the
* emitter drop (about 12 mV); -1.8 mV to +1.8 mV gave -14 % to +16 % at typ.
.param voff=0

* SUPPLIES AND CONTROL
VDDB vdd 0 {vdd}
VDDD vddd 0 {vrx}
VRX vrx 0 {vrx}
VPD pd 0 0
VPDH pdh 0 0
VTM tm 0 0
XIREF iref pdh vdd vdd iref_source

* IP
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest da da db db iref ve ves amebias_loops
VOFF ves ve {voff}
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p

* TONES
XTONE rfin two_tone

* IC FOR DRIFT
BIC icm 0 v=i(vic)
XLP icm icf lowpass2


* A 1 Tohm shunt at every node lets the operating point converge at -40 C around the extracted
* core's floating dummy nets; it draws under 4 pA a node.
.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xref.g)=0.75 v(xdut.xref.pd)=2.1 v(xdut.xref.gc)=0.95
+ v(xdut.xref.vref)=0.2 v(xdut.pa)=1.9 v(xdut.pb)=2.1
+ v(xdut.xservo.n1)=0.95 v(xdut.xservo.d1)=1.2 v(xdut.xservo.tail)=1.4 v(xdut.xservo.out)=1.7
+ v(xdut.xservo.pre)=0.25 v(xdut.xservo.e2)=0.9 v(xdut.xservo.vc)=2.0 v(xdut.xservo.gc)=2.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.xstage.base) v(icf) i(vic)
op
let ic_ma = i(vic) * 1e3
echo "ic_ma = $&ic_ma"
tran 5p 300n 0 5p
wrdata iip3_tran.txt v(rfout) v(xdut.xstage.base) v(icf)
.endc
.end
