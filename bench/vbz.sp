amebias vbz: impedance of the IP's VB net from the beat of close tones to 4.8 GHz
.include spice/amebias.spice
.include bench/fixture.spice

* The same isothermal operating point as the iip3 bench, without the tones.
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
RRF rfin 0 50

* INJECTION
* 1 A of AC current into the top-level net vb, the only node inside the IP named here, so that
* its voltage reads in ohms.
IZ 0 xdut.xl.vb dc 0 ac 1

.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xl.xref.g)=0.75 v(xdut.xl.xref.pd)=2.1 v(xdut.xl.xref.gc)=0.95
+ v(xdut.xl.xref.vref)=0.2 v(xdut.xl.pa)=1.9 v(xdut.xl.pb)=2.1
+ v(xdut.xl.xservo.n1)=0.95 v(xdut.xl.xservo.d1)=1.2 v(xdut.xl.xservo.tail)=1.4 v(xdut.xl.xservo.out)=1.7
+ v(xdut.xl.xservo.pre)=0.25 v(xdut.xl.xservo.e2)=0.9 v(xdut.xl.xservo.vc)=2.0 v(xdut.xl.xservo.gc)=2.7

.control
set num_threads=1
op
let ic_ma = i(vic) * 1e3
echo "ic_ma = $&ic_ma"

ac dec 40 0.1e6 10e9
let zvb = mag(v(xdut.xl.vb))
meas ac zvb_1mhz_ohm find zvb at=1e6
meas ac zvb_20mhz_ohm find zvb at=20e6
meas ac zvb_2g4_ohm find zvb at=2.4e9
meas ac zvb_4g8_ohm find zvb at=4.8e9
meas ac zvb_beat_max_ohm max zvb from=0.5e6 to=20e6
meas ac zvb_max_ohm max zvb from=0.5e6 to=5e9
meas ac zvb_max_hz max_at zvb from=0.5e6 to=5e9
.endc
.end
