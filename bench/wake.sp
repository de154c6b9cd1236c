amebias wake: PD falling to IC within 2 % of its final value
.include spice/amebias.spice
.include bench/fixture.spice

* SUPPLIES
* Every supply and input starts at 0 V, since the kit's self-heating has no solution at zero current
* with a rail already up.
VDDB vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vrx})
VRX vrx 0 pwl(0 0 1u {vrx})

* CONTROL
* PD falls at 5 us; the reference source switches on with it.
VPD pds 0 pwl(0 0 1u {vrx} 5u {vrx} 5.001u 0)
RPD pds pd 1k
VPDH pdh 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
VTM tms 0 0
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
set wr_singlescale
set wr_vecnames
save i(vic)
tran 1n 15u 0 2n uic
meas tran ic_final avg i(vic) from=14u to=15u
meas tran ic_peak max i(vic) from=5u to=15u
let band = 0.02 * ic_final
let outside = abs(i(vic) - ic_final) gt band
let late = time gt 5.001u
let t_last = vecmax(time * outside * late)
let settle_us = (t_last - 5.001u) * 1e6
let thr = 0.98 * ic_final
meas tran t_first when i(vic)=$&thr rise=1 from=5u
let slew_us = (t_first - 5.001u) * 1e6
let ic_ma = ic_final * 1e3
echo "settle_us = $&settle_us"
echo "slew_us = $&slew_us"
let peak_ratio = ic_peak / ic_final
echo "ic_ma = $&ic_ma"
echo "peak_ratio = $&peak_ratio"

* IC WAVEFORM
* Written for doc/plots.py (make plots).
wrdata wake_ic.txt i(vic)
.endc
.end
