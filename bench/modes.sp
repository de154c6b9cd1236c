amebias modes: PD pulsed during the fast phase, TM raised and a VDD step in slow mode
.include spice/amebias.spice
.include bench/fixture.spice

* SUPPLIES
* Every supply and input starts at 0 V, since the kit's self-heating has no solution at zero current
* with a rail already up. VDD steps up by 100 mV in 100 ns at 14 us.
VDDB vdd 0 pwl(0 0 1u {vdd} 14u {vdd} 14.1u {vdd+0.1})
VDDD vddd 0 pwl(0 0 1u {vrx})
VRX vrx 0 pwl(0 0 1u {vrx})

* CONTROL
* PD falls at 2 us and is pulsed high from 2.5 to 2.6 us, inside the fast phase, so the wake-up starts
* again at 2.6 us. TM rises at 8 us, in slow mode.
VPD pds 0 pwl(0 0 1u {vrx} 2u {vrx} 2.002u 0 2.5u 0 2.502u {vrx} 2.6u {vrx} 2.602u 0)
RPD pds pd 1k
VPDH pdh 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0 2.5u 0 2.502u {vdd} 2.6u {vdd} 2.602u 0)
VTM tms 0 pwl(0 0 8u 0 8.002u {vrx})
RTM tms tm 1k
XIREF iref pdh vdd vdd iref_source

* IP
XDUT vdd vddd 0 iref pd tm rfin rfout vrx atest amebias
VRF rfs 0 0
RRF rfs rfin 50
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p

.control
set num_threads=1
save i(vic)
tran 2n 20u 0 2n uic

* PD PULSE
* The wake-up from the second PD fall, against IC just before TM rises.
meas tran ic_ref avg i(vic) from=7.5u to=8u
let band = 0.02 * ic_ref
let outside = abs(i(vic) - ic_ref) gt band
let restart = (time gt 2.602u) and (time lt 8u)
let pd_settle_us = (vecmax(time * outside * restart) - 2.602u) * 1e6
meas tran pd_peak max i(vic) from=2.602u to=8u
let pd_peak_ratio = pd_peak / ic_ref
echo "pd_settle_us = $&pd_settle_us"
echo "pd_peak_ratio = $&pd_peak_ratio"

* TM RAISED
meas tran tm_high max i(vic) from=8u to=14u
meas tran tm_low min i(vic) from=8u to=14u
meas tran tm_end avg i(vic) from=13.5u to=14u
let tm_excursion_pct = 100 * max(tm_high - ic_ref, ic_ref - tm_low) / ic_ref
let tm_settled_pct = 100 * (tm_end - ic_ref) / ic_ref
echo "tm_excursion_pct = $&tm_excursion_pct"
echo "tm_settled_pct = $&tm_settled_pct"

* VDD STEP
meas tran vdd_ref avg i(vic) from=13.5u to=14u
meas tran vdd_high max i(vic) from=14u to=20u
meas tran vdd_low min i(vic) from=14u to=20u
meas tran vdd_end avg i(vic) from=19.5u to=20u
let vdd_excursion_pct = 100 * max(vdd_high - vdd_ref, vdd_ref - vdd_low) / vdd_ref
let vdd_settled_pct = 100 * (vdd_end - vdd_ref) / vdd_ref
echo "vdd_excursion_pct = $&vdd_excursion_pct"
echo "vdd_settled_pct = $&vdd_settled_pct"
let ic_ma = ic_ref * 1e3
echo "ic_ma = $&ic_ma"
.endc
.end
