amebias supply: bias supply current while running and power-down current
.include spice/amebias.spice
.include bench/fixture.spice

* SUPPLIES
* Every supply and input starts at 0 V, since the kit's self-heating has no solution at zero current
* with a rail already up.
* Ammeters: VIDD into the IP's VDD pin, VISRC into the reference source's output device.
VDDB vdd 0 pwl(0 0 1u {vdd})
VIDD vdd vddip 0
VISRC vdd vsrc 0
VDDD vddd 0 pwl(0 0 1u {vrx})
VRX vrx 0 pwl(0 0 1u {vrx})

* CONTROL
* PD falls at 2 us and rises again at 12 us.
VPD pds 0 pwl(0 0 1u {vrx} 2u {vrx} 2.002u 0 12u 0 12.002u {vrx})
RPD pds pd 1k
VPDH pdh 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0 12u 0 12.002u {vdd})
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

* SEGMENT
* One R1 segment at this corner, to turn loop voltages into branch currents.
ISEG 0 rseg 100u
XSEG rseg 0 0 rsil w=2e-6 l=9.05e-6 m=1 b=0

.control
set num_threads=1
save i(vidd) i(visrc) i(vddd) i(vrx) i(vic) v(rseg) v(xdut.a_r) v(xdut.xl.xcore.a2) v(xdut.xl.xcore.er) v(xdut.xl.b_rb) v(xdut.xl.ibias) v(xdut.xl.mi) v(xdut.xl.xmul.v0)
tran 10n 28u 0 2n uic

* RUNNING, JUST BEFORE PD RISES
meas tran idd_vdd find i(vidd) at=11.9u
meas tran idd_vddd find i(vddd) at=11.9u
meas tran ic find i(vic) at=11.9u
meas tran rseg find v(rseg) at=11.9u
meas tran va_r find v(xdut.a_r) at=11.9u
meas tran va2 find v(xdut.xl.xcore.a2) at=11.9u
meas tran ver find v(xdut.xl.xcore.er) at=11.9u
meas tran vrb find v(xdut.xl.b_rb) at=11.9u
meas tran vibias find v(xdut.xl.ibias) at=11.9u
let rs = rseg / 100u
let idd_ma = (idd_vdd - idd_vddd) * 1e3
let i1_ua = (va_r - va2) / (46 * rs) * 1e6
let i2_ua = ver / (10 * rs) * 1e6
let ib_ua = vrb / (46 * rs) * 1e6
let ibias_ua = vibias / (10 * rs) * 1e6
let ic_ma = ic * 1e3
let ivddd_ua = -idd_vddd * 1e6
echo "idd_ma = $&idd_ma"
echo "ivddd_ua = $&ivddd_ua"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "ib_ua = $&ib_ua"
echo "ibias_ua = $&ibias_ua"
echo "ic_ma = $&ic_ma"

* POWER-DOWN, 16 US AFTER PD RISES
meas tran pd_vdd find i(vidd) at=28u
meas tran pd_src find i(visrc) at=28u
meas tran pd_vddd find i(vddd) at=28u
meas tran pd_vrx find i(vrx) at=28u
let ipd_ua = (pd_vdd + pd_src - pd_vddd - pd_vrx) * 1e6
let ipd_vdd_ua = pd_vdd * 1e6
let ipd_src_ua = pd_src * 1e6
let ipd_vrx_ua = -pd_vrx * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_src_ua = $&ipd_src_ua"
echo "ipd_vrx_ua = $&ipd_vrx_ua"
.endc
.end
