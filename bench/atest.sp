amebias atest: R1 read through ATEST in test mode, and the IC shift that TM causes
.include spice/amebias.spice
.include bench/fixture.spice

* SUPPLIES
* Every supply and input starts at 0 V, since the kit's self-heating has no solution at zero current
* with a rail already up.
VDDB vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vrx})
VRX vrx 0 pwl(0 0 1u {vrx})

* CONTROL
* PD falls at 2 us, TM rises at 15 us.
VPD pds 0 pwl(0 0 1u {vrx} 2u {vrx} 2.002u 0)
RPD pds pd 1k
VPDH pdh 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
VTM tms 0 pwl(0 0 15u 0 15.002u {vrx})
RTM tms tm 1k
XIREF irefs pdh vdd vdd iref_source
VIREF irefs iref 0

* IP
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest amebias
VRF rfs 0 0
RRF rfs rfin 50
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p

* R1 AS SIMULATED
* Ten segments at this corner, carrying the replica's current.
ISEG 0 r1top 200u
XR1S0 r1top r1n1 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S1 r1n1 r1n2 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S2 r1n2 r1n3 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S3 r1n3 r1n4 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S4 r1n4 r1n5 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S5 r1n5 r1n6 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S6 r1n6 r1n7 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S7 r1n7 r1n8 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S8 r1n8 r1n9 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XR1S9 r1n9 0 0 rsil w=2e-6 l=9.05e-6 m=1 b=0

.control
set num_threads=1
save i(vic) i(viref) v(atest) v(r1top)
tran 10n 30u 0 5n uic
meas tran ic_off avg i(vic) from=13u to=15u
meas tran ic_on avg i(vic) from=28u to=30u
meas tran v3 avg v(atest) from=28u to=30u
meas tran iref_a avg i(viref) from=28u to=30u
meas tran vr1 find v(r1top) at=30u
let r1 = vr1 / 200u
let r1_read = v3 / 20u
let r1_error_pct = 100 * (r1_read - r1) / r1
let ic_shift_pct = 100 * (ic_on - ic_off) / ic_off
let iref_ua = iref_a * 1e6
let r1_ohm = r1
let r1_read_ohm = r1_read
echo "r1_error_pct = $&r1_error_pct"
echo "ic_shift_pct = $&ic_shift_pct"
echo "iref_ua = $&iref_ua"
echo "r1_ohm = $&r1_ohm"
echo "r1_read_ohm = $&r1_read_ohm"
.endc
.end
