amebias core_ptat: stack A's PTAT current in the drawn core against n VT ln(10) over its 46 R1 segments
* The extracted core's junctions take the kit's default selft = 1, so the schematic's does too.
.param bias_selft=1

* A 1 Tohm shunt at every node lets the operating point converge at -40 C, where gmin stepping
* took about two minutes. It draws under 1 pA.
.option rshunt=1e12

* STACK A
* The same current into both branches. The PTAT point is where A_L meets A_R.
IA 0 src 30u
VSENSE src a_l 0
FA 0 a_r VSENSE 1
XDUT a_l a_r 0 0 0 b_rb v3 0 core

* REFERENCE
* One kit junction at the current of a few junction and one at that of a many junction give the
* model's own n VT ln(10), so the law is held to the model's ideality and not to 1.0.
F8 0 q8 VSENSE 0.125
XQ8 q8 q8 0 0 npn13G2 Nx=1
F80 0 q80 VSENSE 0.0125
XQ80 q80 q80 0 0 npn13G2 Nx=1
ISEG 0 seg 36u
XSEG seg 0 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
BVT vt 0 V=8.617333262e-5*(temper+273.15)
RVT vt 0 1Meg

.control
set num_threads=1
dc IA 20u 60u 2u
let vdiff = v(a_l) - v(a_r)
let vref = v(q8) - v(q80)
meas dc i1 when vdiff=0
meas dc dvbe find vref when vdiff=0
let rseg = v(seg)[0] / 36e-6
let n_eff = dvbe / (v(vt)[0] * ln(10))
let i1_ua = i1 * 1e6
let r1_ohm = 10 * rseg
let ptat_error_pct = 100 * (i1 * 46 * rseg / dvbe - 1)
echo "i1_ua = $&i1_ua"
echo "n_eff = $&n_eff"
echo "r1_ohm = $&r1_ohm"
echo "ptat_error_pct = $&ptat_error_pct"
.endc
.end
