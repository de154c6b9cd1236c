amebias sequence: each supply held at 0 V for 50 us while the other is up, then a normal start
.include spice/amebias.spice
.include bench/fixture.spice

* SUPPLIES
* Each supply ramps in 1 us from its own start time. VRX is the receiver's 1.2 V rail, the same one
* that supplies its logic, so it rises with VDDD. The normal start ramps both at 1 us, and the two
* sequences ramp one at 1 us and hold the other at 0 V until 52 us.
* Ammeters: VIDD into the IP's VDD pin, VISRC into the reference source's output device.
.param t_vdd=1u t_vddd=1u t_pd=3u
VDDB vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
VIDD vdd vddip 0
VISRC vdd vsrc 0
VDDD vddd 0 pwl(0 0 {t_vddd} 0 {t_vddd+1u} {vrx})
VRX vrx 0 pwl(0 0 {t_vddd} 0 {t_vddd+1u} {vrx})

* CONTROL
* PD is high (power-down) through each hold, as the receiver holds it, and falls 3 us after the
* second supply starts. It is driven from VDDD logic, so it sits at 0 V while VDDD is held at 0 V,
* and the level shifters' default-off state alone keeps the bias off. PDH, which gates the
* reference source, is high at the VDD level and falls with PD. PD low during a hold is not run.
VPD pds 0 pwl(0 0 {t_vddd} 0 {t_vddd+1u} {vrx} {t_pd} {vrx} {t_pd+2n} 0)
RPD pds pd 1k
VPDH pdh 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd} {t_pd} {vdd} {t_pd+2n} 0)
VTM tms 0 0
RTM tms tm 1k
XIREF iref pdh vdd vsrc iref_source

* IP
XDUT vddip vddd 0 iref pd tm rfin rfout vrx atest amebias
VRF rfs 0 0
RRF rfs rfin 50
VIC vrx vrxc 0
XL vrxc rfout coil
RAT atest 0 10Meg
CAT atest 0 10p

.control
set num_threads=1
save i(vidd) i(visrc) i(vddd) i(vrx) i(vic) v(atest)

* NORMAL START
tran 20n 13u 0 5n uic
meas tran ic_normal avg i(vic) from=12u to=13u

* VDD FIRST
* The hold window starts 10 us after VDD has ramped, so that the charging of the rails is over.
alterparam t_vdd = 1u
alterparam t_vddd = 52u
alterparam t_pd = 55u
reset
tran 20n 65u 0 20n uic
let window = (time ge 12u) * (time le 52u)
let vdd_na = abs(i(vidd) + i(visrc)) * 1e9 * window
let vddd_na = abs(i(vddd)) * 1e9 * window
let vrx_na = abs(i(vrx)) * 1e9 * window
let total_na = vdd_na + vddd_na + vrx_na
let hold_vdd_first_na = vecmax(total_na)
let hold_vdd_first_vdd_na = vecmax(vdd_na)
let hold_vdd_first_vddd_na = vecmax(vddd_na)
let hold_vdd_first_vrx_na = vecmax(vrx_na)
let atest_vdd_first_uv = vecmax(abs(v(atest)) * window) * 1e6
meas tran ic_vdd_first avg i(vic) from=64u to=65u

* VDDD FIRST
alterparam t_vdd = 52u
alterparam t_vddd = 1u
alterparam t_pd = 55u
reset
tran 20n 65u 0 20n uic
let window = (time ge 12u) * (time le 52u)
let vdd_na = abs(i(vidd) + i(visrc)) * 1e9 * window
let vddd_na = abs(i(vddd)) * 1e9 * window
let vrx_na = abs(i(vrx)) * 1e9 * window
let total_na = vdd_na + vddd_na + vrx_na
let hold_vddd_first_na = vecmax(total_na)
let hold_vddd_first_vdd_na = vecmax(vdd_na)
let hold_vddd_first_vddd_na = vecmax(vddd_na)
let hold_vddd_first_vrx_na = vecmax(vrx_na)
let atest_vddd_first_uv = vecmax(abs(v(atest)) * window) * 1e6
meas tran ic_vddd_first avg i(vic) from=64u to=65u

* FIGURES
* Each figure is the worse of the two sequences.
let hold_vdd_first_na = tran2.hold_vdd_first_na
let hold_vdd_first_vdd_na = tran2.hold_vdd_first_vdd_na
let hold_vdd_first_vddd_na = tran2.hold_vdd_first_vddd_na
let hold_vdd_first_vrx_na = tran2.hold_vdd_first_vrx_na
let atest_vdd_first_uv = tran2.atest_vdd_first_uv
let ic_normal = tran1.ic_normal
let ratio_vdd_first = tran2.ic_vdd_first / ic_normal
let ratio_vddd_first = ic_vddd_first / ic_normal
let hold_na = hold_vdd_first_na
if hold_vddd_first_na > hold_na
  let hold_na = hold_vddd_first_na
end
let atest_hold_uv = atest_vdd_first_uv
if atest_vddd_first_uv > atest_hold_uv
  let atest_hold_uv = atest_vddd_first_uv
end
let ic_ratio = ratio_vdd_first
if abs(ratio_vddd_first - 1) > abs(ratio_vdd_first - 1)
  let ic_ratio = ratio_vddd_first
end
let ic_normal_ma = ic_normal * 1e3
echo "hold_na = $&hold_na"
echo "atest_hold_uv = $&atest_hold_uv"
echo "ic_ratio = $&ic_ratio"
echo "ic_normal_ma = $&ic_normal_ma"
echo "hold_vdd_first_vdd_na = $&hold_vdd_first_vdd_na"
echo "hold_vdd_first_vddd_na = $&hold_vdd_first_vddd_na"
echo "hold_vdd_first_vrx_na = $&hold_vdd_first_vrx_na"
echo "hold_vddd_first_vdd_na = $&hold_vddd_first_vdd_na"
echo "hold_vddd_first_vddd_na = $&hold_vddd_first_vddd_na"
echo "hold_vddd_first_vrx_na = $&hold_vddd_first_vrx_na"
echo "atest_vdd_first_uv = $&atest_vdd_first_uv"
echo "atest_vddd_first_uv = $&atest_vddd_first_uv"
echo "ratio_vdd_first = $&ratio_vdd_first"
echo "ratio_vddd_first = $&ratio_vddd_first"
.endc
.end
