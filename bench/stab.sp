amebias stab: phase margin of every feedback loop by double injection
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
* Each loop is opened between the node that drives it (d) and the amplifier input that senses it (l):
* a series source injects a voltage and a shunt source a current, one at a time. With both
* answers, T = (Tv Ti - 1)/(Tv + Ti + 2) holds whatever the impedances at the break.
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest da la db lb lr ds ls amebias_loops
VRF rfs 0 0
RRF rfs rfin 50
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p
VXA la da dc 0 ac 0
IXA 0 la dc 0 ac 0
VXB lb db dc 0 ac 0
IXB 0 lb dc 0 ac 0
VXR lr iref dc 0 ac 0
IXR 0 lr dc 0 ac 0
VXS ls ds dc 0 ac 0
IXS 0 ls dc 0 ac 0


* A 1 Tohm shunt at every node lets the operating point converge at -40 C around the extracted
* core's floating dummy nets; it draws under 4 pA a node.
.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xref.g)=0.75 v(xdut.xref.pd)=2.1 v(xdut.xref.gc)=0.95
+ v(xdut.xref.vref)=0.2 v(xdut.pa)=1.9 v(xdut.pb)=2.1
+ v(xdut.xservo.n1)=0.95 v(xdut.xservo.d1)=1.2 v(xdut.xservo.tail)=1.4 v(xdut.xservo.out)=1.7
+ v(xdut.xservo.vbc)=1.25 v(xdut.vb)=0.82 v(xdut.xref.vgr)=1.6 v(xdut.xmul.t)=0.55 v(xdut.ia1)=1.0
+ v(xdut.xampa.n1)=1.45 v(xdut.xampa.o1)=1.45 v(xdut.xampb.n1)=1.45 v(xdut.xampb.o1)=1.45
+ v(xdut.a_l)=0.9 v(xdut.b_l)=1.05

.control
set num_threads=1
op
let ic_ma = i(vic) * 1e3
echo "ic_ma = $&ic_ma"

* STACK A AMPLIFIER INPUT
alter @vxa[acmag]=1
ac dec 20 1 10g
let tv = -v(da)/v(la)
alter @vxa[acmag]=0
alter @ixa[acmag]=1
ac dec 20 1 10g
let idrv = -i(vxa)
let ti = -idrv/(idrv + 1)
alter @ixa[acmag]=0
let t = (ac1.tv * ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fc_a when tmag=1 fall=1
meas ac ph_a find tph at=fc_a
let pm_stack_a_deg = 180 + ph_a
let ugf_a_mhz = fc_a / 1e6
echo "pm_stack_a_deg = $&pm_stack_a_deg"
echo "ugf_a_mhz = $&ugf_a_mhz"

* STACK B AMPLIFIER INPUT
alter @vxb[acmag]=1
ac dec 20 1 10g
let tv = -v(db)/v(lb)
alter @vxb[acmag]=0
alter @ixb[acmag]=1
ac dec 20 1 10g
let idrv = -i(vxb)
let ti = -idrv/(idrv + 1)
alter @ixb[acmag]=0
let t = (ac3.tv * ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fc_b when tmag=1 fall=1
meas ac ph_b find tph at=fc_b
let pm_stack_b_deg = 180 + ph_b
let ugf_b_mhz = fc_b / 1e6
echo "pm_stack_b_deg = $&pm_stack_b_deg"
echo "ugf_b_mhz = $&ugf_b_mhz"

* REFERENCE INPUT FOLLOWER
alter @vxr[acmag]=1
ac dec 20 1 10g
let tv = -v(iref)/v(lr)
alter @vxr[acmag]=0
alter @ixr[acmag]=1
ac dec 20 1 10g
let idrv = -i(vxr)
let ti = -idrv/(idrv + 1)
alter @ixr[acmag]=0
let t = (ac5.tv * ti - 1)/(ac5.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fc_r when tmag=1 fall=1
meas ac ph_r find tph at=fc_r
let pm_ref_deg = 180 + ph_r
let ugf_r_mhz = fc_r / 1e6
echo "pm_ref_deg = $&pm_ref_deg"
echo "ugf_r_mhz = $&ugf_r_mhz"

* SERVO AMPLIFIER INPUT
alter @vxs[acmag]=1
ac dec 20 1 10g
let tv = -v(ds)/v(ls)
alter @vxs[acmag]=0
alter @ixs[acmag]=1
ac dec 20 1 10g
let idrv = -i(vxs)
let ti = -idrv/(idrv + 1)
alter @ixs[acmag]=0
let t = (ac7.tv * ti - 1)/(ac7.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fc_s when tmag=1 fall=1
meas ac ph_s find tph at=fc_s
let pm_servo_deg = 180 + ph_s
let ugf_s_mhz = fc_s / 1e6
echo "pm_servo_deg = $&pm_servo_deg"
echo "ugf_s_mhz = $&ugf_s_mhz"
.endc
.end
