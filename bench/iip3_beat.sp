amebias iip3_beat: servo response at VB to a beat-frequency signal on the stage's emitters
.include spice/amebias.spice
.include bench/fixture.spice

* The same isothermal operating point as the iip3 bench.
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
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest da da db db iref ve ve amebias_loops
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p
XTONE rfin two_tone

* INJECTION
* An AC current into VE stands for the collector current's beat through the emitter resistors.
IVE 0 ve dc 0 ac 1

.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xref.g)=0.75 v(xdut.xref.pd)=2.1 v(xdut.xref.gc)=0.95
+ v(xdut.xref.vref)=0.2 v(xdut.pa)=1.9 v(xdut.pb)=2.1
+ v(xdut.xservo.n1)=0.95 v(xdut.xservo.d1)=1.2 v(xdut.xservo.tail)=1.4 v(xdut.xservo.out)=1.7
+ v(xdut.xservo.pre)=0.25 v(xdut.xservo.e2)=0.9 v(xdut.xservo.vc)=2.0 v(xdut.xservo.gc)=2.7

.control
set num_threads=1
op
let ic_ma = i(vic) * 1e3
echo "ic_ma = $&ic_ma"

* VB over VE, in magnitude and in phase against VE
ac dec 50 1e6 100e6
let ratio = mag(v(xdut.vb) / v(ve))
let phase = cph(v(xdut.vb) / v(ve)) * 180 / pi
meas ac vb_ve_2mhz find ratio at=2e6
meas ac vb_ve_deg_2mhz find phase at=2e6
meas ac vb_ve_5mhz find ratio at=5e6
meas ac vb_ve_deg_5mhz find phase at=5e6
meas ac vb_ve_20mhz find ratio at=20e6
meas ac vb_ve_deg_20mhz find phase at=20e6
.endc
.end
