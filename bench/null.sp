amebias null: IC of the stage against the gm3 null of its DC transfer
.include spice/amebias.spice
.include bench/fixture.spice

* SELF-HEATING
* heat = 0 (make heat) turns off the self-heating of every bias junction.
.param heat=1
.param bias_selft={heat}

* SUPPLIES
* Every supply and input starts at 0 V, since the kit's self-heating has no solution at zero current
* with a rail already up.
VDDB vdd 0 pwl(0 0 1u {vdd})
VDDIP vddip vdd 0
VDDD vddd 0 pwl(0 0 1u {vrx})
VRX vrx 0 pwl(0 0 1u {vrx})

* CONTROL
* PD falls at 2 us, after both supplies are up.
VPD pds 0 pwl(0 0 1u {vrx} 2u {vrx} 2.002u 0)
RPD pds pd 1k
VPDH pdh 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
VTM tms 0 0
RTM tms tm 1k

* The bias point runs with the IP alone and the swept stage's transfer with that stage alone, so
* neither run carries the other's devices.
.param sweep=0
.if (sweep == 0)

* IP
XIREF iref pdh vdd vdd iref_source
XDUT vddip vddd 0 iref pd tm rfin rfout vrx atest amebias
VRF rfs 0 0
RRF rfs rfin 50
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p

.else

* SWEPT STAGE
* A second stage, base network driven from a source, collector at VRX. The ramp spans 150 mV
* around the follower's output at the bias point, and is slow enough to be a DC transfer (0.15 mV
* per 2 ns step, against the stage's nanosecond time constants).
* XST2 draws its own mismatch, apart from the stage in XDUT, so in a mismatch run the null is that
* of the copy. make mc prints how far it moves over the seeds.
.param vb_low=0.70
XST2 rfin2 c2 vrx vb2 ve2 0 stage
RRF2 rfin2 0 50
VIC2 vrx c2 0
VB2 vb2 0 pwl(0 {vb_low} 1.5u {vb_low} 3.5u {vb_low+0.15})

.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vic) v(rfout) v(xdut.ve) v(xdut.xl.a_l) v(xdut.xl.xcore.a2) v(xdut.xl.b_l) v(xdut.xl.b_c) v(xdut.xl.xcore.er) v(xdut.b_r0) v(xdut.xl.xcore.eb) v(xdut.xl.md) v(xdut.xl.mi) v(xdut.xl.xmul.v0) v(xdut.xl.xmul.ca) v(xdut.xl.xmul.cc) v(xdut.xl.xmul.t) v(xdut.xl.xservo.vc) v(xdut.xl.xservo.e2) v(xdut.xl.vb) v(xdut.xl.ibias)

* BIAS POINT
tran 10n 12u 0 5n uic
let n = length(time) - 1
let ic = i(vic)[n]
let vce_stage = v(rfout)[n] - v(xdut.ve)[n]
let vce = vector(11)
let vce[0] = v(xdut.xl.a_l)[n]
let vce[1] = v(xdut.xl.xcore.a2)[n]
let vce[2] = v(xdut.xl.b_c)[n] - v(xdut.xl.xcore.er)[n]
let vce[3] = v(xdut.b_r0)[n] - v(xdut.xl.xcore.eb)[n]
let vce[4] = v(xdut.xl.md)[n] - v(xdut.xl.xmul.v0)[n]
let vce[5] = v(xdut.xl.mi)[n] - v(xdut.xl.xmul.v0)[n]
let vce[6] = v(xdut.xl.xmul.ca)[n] - v(xdut.xl.xmul.t)[n]
let vce[7] = v(xdut.xl.xmul.cc)[n] - v(xdut.xl.xmul.t)[n]
let vce[8] = vce_stage
let vce[9] = v(xdut.xl.xservo.vc)[n] - v(xdut.xl.xservo.e2)[n]
let vce[10] = v(xdut.xl.xservo.vc)[n] - v(xdut.xl.vb)[n]
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let ic_ma = ic * 1e3
let vb_low = v(xdut.xl.vb)[n] - 0.075
* unit power times the kit's thermal resistance (3.26e3 (4/Nx)^0.9 K/W) gives the junction rise
let dtemp = ic / 30 * vce_stage * 3.26e3 * 4^0.9
echo "ic_ma = $&ic_ma"
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
echo "stage_dtemp_k = $&dtemp"

* SERVO OFFSET
* Input difference of the servo, stage emitters against IBIAS over R1; without mismatch it is the
* amplifier's systematic offset.
let servo_offset_mv = (v(xdut.ve)[n] - v(xdut.xl.ibias)[n]) * 1e3
echo "servo_offset_mv = $&servo_offset_mv"
let icw = ic
wrdata ic.txt icw

* ISOTHERMAL TRANSFER
alterparam stage_selft = 0
alterparam stage_dtemp = $&dtemp
alterparam vb_low = $&vb_low
alterparam sweep = 1
reset
save i(vic2) v(vb2)
tran 2n 3.5u 1.5u 2n uic
linearize v(vb2) i(vic2)
let drive = v(vb2)
let ic2 = i(vic2)
setscale drive
wrdata null_dc.txt ic2
.endc
.end
