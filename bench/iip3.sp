amebias iip3: two tones at 2.40 GHz and 2.40 GHz plus the spacing, -30 dBm each from 50 ohm, on the IP and on the stage alone
.include spice/amebias.spice
.include bench/fixture.spice

* The kit's self-heating keeps the operating point from converging with every supply up, so this
* bench runs isothermal at the ambient. The junctions rise by under 2 K at the bias point.
.param bias_selft=0 stage_selft=0

* Nodes inside the IP named here: the top-level net vb and the stage's base for its tone amplitude.
* No other inner node is referenced.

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

* STAGE ALONE
* A second stage with its own source, tones and coil, its VB driven by an ideal source at the IP's VB.
XALONE rfina rfouta vrx vba vea 0 stage
VICA vrx vrxa 0
XLA vrxa rfouta coil
* The operating point at slow converges with 0.85 V here and not with 0.8 V. vb_step lifts VB during
* the rectified-current run only, to give the stage's slope under the tones.
.param vb_alone=0.85 vb_step=0
VBA vba 0 dc {vb_alone} pwl(0 {vb_alone} 15n {vb_alone} 15.1n {vb_alone + vb_step})

* TONES
* The window opens at the settling time and lasts one beat period, so the run stops one beat after it
* opens. Until the balanced start is computed, the stage alone runs its tones at probe_spacing.
* Steps of 7.5 ps keep the numerical floor at -104 dBc or lower at typ and slow, 35 dB under the stage
* alone's IM3; at 9 ps it rises to -95 dBc at typ, and at 10 ps to -78 dBc.
* The present servo follows the beat and takes up the tones' rectified current over about 200 ns,
* so the window opens at 250 ns.
.param spacing=20e6 settle=250n tmax=7.5p
.param alone_spacing={spacing} probe_spacing=100e6
.csparam spacing_hz={spacing}
.csparam probe_hz={probe_spacing}
.csparam tone_upper={2.40g + spacing}
.csparam settle_s={settle}
.csparam tmax_s={tmax}
.csparam stop={settle + 1/spacing}
XTONE rfin two_tone spacing={spacing}
XTONEA rfina two_tone spacing={alone_spacing}

* IC FOR DRIFT
BIC icm 0 v=i(vic)
XLP icm icf lowpass2

* A 1 Tohm shunt at every node lets the operating point converge at -40 C around the extracted
* core's floating dummy nets; it draws under 4 pA a node.
.options rshunt=1e12
.nodeset v(iref)=0.2 v(xdut.xl.xref.g)=0.75 v(xdut.xl.xref.pd)=2.1 v(xdut.xl.xref.gc)=0.95
+ v(xdut.xl.xref.vref)=0.2 v(xdut.xl.pa)=1.9 v(xdut.xl.pb)=2.1
+ v(xdut.xl.xservo.n1)=0.95 v(xdut.xl.xservo.d1)=1.2 v(xdut.xl.xservo.tail)=1.4 v(xdut.xl.xservo.out)=1.7
+ v(xdut.xl.xservo.pre)=0.25 v(xdut.xl.xservo.e2)=0.9 v(xdut.xl.xservo.vc)=2.0 v(xdut.xl.xservo.gc)=2.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Results of each analysis are copied into the const plot, which every later plot can read.

* OPERATING POINT
op
set last = $curplot
setplot const
let ic_ma = {$last}.i(vic) * 1e3
let vb_op = {$last}.v(xdut.xl.vb)
echo "ic_ma = $&ic_ma"

* RECTIFIED CURRENT
* The stage alone at the operating point's VB, with its tones 100 MHz apart so that one whole beat
* lasts 10 ns, then with VB 1 mV higher from 15 ns. With its base fed from an ideal source the tones'
* DC shift of IC does not depend on their spacing, so it stands for the spacing of the main run. A DC
* sweep would be simpler, but its operating points do not converge at slow.
alterparam vb_alone = $&vb_op
alterparam vb_step = 1m
alterparam alone_spacing = $&probe_hz
reset
save i(vica)
tran 10p 30n 0 5p
linearize i(vica)
set last = $curplot
setplot const
let samples = {$last}.i(vica)
let ic_alone = samples[0]
let first = samples[500,1500]
let second = samples[2000,3000]
let ic_tones = (mean(first) * 1001 - (first[0] + first[1000]) / 2) / 1000
let ic_lifted = (mean(second) * 1001 - (second[0] + second[1000]) / 2) / 1000
let slope = (ic_lifted - ic_tones) / 1m
let rect_pct = 100 * (ic_tones / ic_alone - 1)
echo "rect_pct = $&rect_pct"

* BALANCED START
* The stage alone's VB is lowered by the shift over the stage's slope, so that its mean IC under the
* tones is the operating point's, as the servo holds the IP's. The IP starts from its own operating
* point: the present servo takes up the rectified current within the 250 ns before the window.
let vb_shift = -(ic_tones - ic_alone) / slope
let vb_balanced = vb_op + vb_shift
let vb_shift_mv = vb_shift * 1e3
echo "vb_shift_mv = $&vb_shift_mv"
alterparam vb_alone = $&vb_balanced
alterparam vb_step = 0
alterparam alone_spacing = $&spacing_hz
reset

* TWO TONES
* Only the window and 1 ns before it are stored.
save v(rfout) v(xdut.xl.xstage.base) v(icf) v(rfouta)
let store = settle_s - 1n
tran $&tmax_s $&stop $&store $&tmax_s
wrdata iip3_tran.txt v(rfout) v(xdut.xl.xstage.base) v(icf)
wrdata iip3_alone.txt v(rfouta)

* TONE FILE
* Written last because numdgt also widens wrdata's columns. print is used because echo keeps only
* six digits, too few to put the tones on their bins.
set numdgt=12
let f1_hz = 2.40e9
let f2_hz = tone_upper
print f1_hz f2_hz > iip3_tones.txt
.endc
.end
