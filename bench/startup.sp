amebias startup: loop currents after a supply ramp from 0 V, against a started state
.include spice/amebias.spice
.include bench/fixture.spice

* The kit's self-heating keeps the operating point from converging with every supply up, so the
* started state and both ramps run isothermal at the ambient.
.param bias_selft=0 stage_selft=0

* SUPPLIES
* The started state is the operating point at these DC values, with every loop started by the node
* sets below. Each transient sets the DC values to 0 V first, so that its initial point has every
* supply at 0 V and every capacitor empty, and then ramps VDD from 0 V with VDDD already up, and
* then with VDDD after it.
.param vddd_delay=0 vdd_delay=1u
VDDB vdd 0 dc {vdd} pwl(0 0 {vdd_delay} 0 {vdd_delay+2u} {vdd})
VDDD vddd 0 dc {vrx} pwl(0 0 {vddd_delay} 0 {vddd_delay+0.5u} {vrx})
VRX vrx 0 dc {vrx} pwl(0 0 {vdd_delay} 0 {vdd_delay+2u} {vrx})

* CONTROL
* PD is held low from the start.
VPD pd 0 0
VPDH pdh 0 0
VTM tm 0 0
XIREF iref pdh vdd vdd iref_source

* IP
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest amebias
VRF rfs 0 0
RRF rfs rfin 50
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p


* A 1 Tohm shunt at every node lets the operating point converge at -40 C around the extracted
* core's floating dummy nets; it draws under 4 pA a node.
.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xl.xref.g)=0.75 v(xdut.xl.xref.pd)=2.1 v(xdut.xl.xref.gc)=0.95
+ v(xdut.xl.xref.vref)=0.2 v(xdut.xl.pa)=1.9 v(xdut.xl.pb)=2.1
+ v(xdut.xl.xservo.n1)=0.95 v(xdut.xl.xservo.d1)=1.2 v(xdut.xl.xservo.tail)=1.4 v(xdut.xl.xservo.out)=1.7
+ v(xdut.xl.xservo.vbc)=1.25 v(xdut.xl.vb)=0.82 v(xdut.xl.xref.vgr)=1.6 v(xdut.xl.xmul.t)=0.55 v(xdut.xl.ia1)=1.0
+ v(xdut.xl.xampa.n1)=1.45 v(xdut.xl.xampa.o1)=1.45 v(xdut.xl.xampb.n1)=1.45 v(xdut.xl.xampb.o1)=1.45
+ v(xdut.xl.a_l)=0.9 v(xdut.xl.b_l)=1.05
+ v(xdut.xl.xservo.pre)=0.25 v(xdut.xl.xservo.e2)=0.9 v(xdut.xl.xservo.vc)=2.0 v(xdut.xl.xservo.gc)=2.7

* SEGMENT
ISEG 0 rseg 100u
XSEG rseg 0 0 rsil w=2e-6 l=9.05e-6 m=1 b=0

.control
set num_threads=1
save i(vic) v(vdd) v(vddd) v(vrx) v(rseg) v(xdut.a_r) v(xdut.xl.xcore.a2) v(xdut.xl.b_rb)

* STARTED STATE
op
let rs = v(rseg) / 100u
let i1_op = (v(xdut.a_r) - v(xdut.xl.xcore.a2)) / (46 * rs)
let ib_op = v(xdut.xl.b_rb) / (46 * rs)
let ic_op = i(vic)
let i1_op_ua = i1_op * 1e6
let ic_op_ma = ic_op * 1e3
echo "i1_started_ua = $&i1_op_ua"
echo "ic_started_ma = $&ic_op_ma"

* VDDD FIRST
* The 2 ns step limit carries the servo follower through the ramp at fast, where the default
* step stopped with a time step too small.
alter @vddb[dc]=0
alter @vddd[dc]=0
alter @vrx[dc]=0
tran 10n 12u 0 2n
meas tran vdd_0 find v(vdd) at=0
meas tran vddd_0 find v(vddd) at=0
meas tran vrx_0 find v(vrx) at=0
meas tran ic_0 find i(vic) at=0
meas tran rseg_a find v(rseg) at=12u
meas tran ar_a find v(xdut.a_r) at=12u
meas tran a2_a find v(xdut.xl.xcore.a2) at=12u
meas tran rb_a find v(xdut.xl.b_rb) at=12u
meas tran ic_a find i(vic) at=12u
let rs_a = rseg_a / 100u
let ra_1 = (ar_a - a2_a) / (46 * rs_a) / op1.i1_op
let rb_1 = rb_a / (46 * rs_a) / op1.ib_op
let rc_1 = ic_a / op1.ic_op

* VDD FIRST
alterparam vddd_delay = 4u
alterparam vdd_delay = 0
reset
alter @vddb[dc]=0
alter @vddd[dc]=0
alter @vrx[dc]=0
tran 10n 12u 0 2n
meas tran vdd_0 find v(vdd) at=0
meas tran vddd_0 find v(vddd) at=0
meas tran vrx_0 find v(vrx) at=0
meas tran ic_0 find i(vic) at=0
meas tran rseg_b find v(rseg) at=12u
meas tran ar_b find v(xdut.a_r) at=12u
meas tran a2_b find v(xdut.xl.xcore.a2) at=12u
meas tran rb_b find v(xdut.xl.b_rb) at=12u
meas tran ic_b find i(vic) at=12u
let rs_b = rseg_b / 100u
let ra_2 = (ar_b - a2_b) / (46 * rs_b) / op1.i1_op
let rb_2 = rb_b / (46 * rs_b) / op1.ib_op
let rc_2 = ic_b / op1.ic_op
let ra_1 = tran1.ra_1
let rb_1 = tran1.rb_1
let rc_1 = tran1.rc_1

* INITIAL POINT
* Each value is the larger of the two transients' at time 0.
let vdd_initial_v = abs(vdd_0)
if abs(tran1.vdd_0) > vdd_initial_v
  let vdd_initial_v = abs(tran1.vdd_0)
end
let vddd_initial_v = abs(vddd_0)
if abs(tran1.vddd_0) > vddd_initial_v
  let vddd_initial_v = abs(tran1.vddd_0)
end
let vrx_initial_v = abs(vrx_0)
if abs(tran1.vrx_0) > vrx_initial_v
  let vrx_initial_v = abs(tran1.vrx_0)
end
let ic_initial_ua = abs(ic_0) * 1e6
if abs(tran1.ic_0) * 1e6 > ic_initial_ua
  let ic_initial_ua = abs(tran1.ic_0) * 1e6
end
echo "vdd_initial_v = $&vdd_initial_v"
echo "vddd_initial_v = $&vddd_initial_v"
echo "vrx_initial_v = $&vrx_initial_v"
echo "ic_initial_ua = $&ic_initial_ua"

* FIGURES
* Each ratio is the sequence farther from 1.
let stack_a_ratio = ra_1
if abs(ra_2 - 1) > abs(ra_1 - 1)
  let stack_a_ratio = ra_2
end
let stack_b_ratio = rb_1
if abs(rb_2 - 1) > abs(rb_1 - 1)
  let stack_b_ratio = rb_2
end
let servo_ratio = rc_1
if abs(rc_2 - 1) > abs(rc_1 - 1)
  let servo_ratio = rc_2
end
echo "stack_a_ratio = $&stack_a_ratio"
echo "stack_b_ratio = $&stack_b_ratio"
echo "servo_ratio = $&servo_ratio"
echo "stack_a_vddd_first = $&ra_1"
echo "stack_a_vdd_first = $&ra_2"
echo "servo_vddd_first = $&rc_1"
echo "servo_vdd_first = $&rc_2"
.endc
.end
