* mirror_ratio.sp: output current ratios of the gallery mirrors
*
* 10 uA into IN, the cascode gates 1.1 V (nMOS) or 1.35 V (pMOS) from the
* source rail, each output held 1.2 V from that rail. Each output's current
* is compared with its ratio times the reference; the error is in percent.

Vdd vdd 0 {vdd}

* ---- currentmirror_nfet_w2_l1_cw2_cl0p5_r1x2_d1 (ratios 1, 2) -------------
Iref1 vdd in1 10u
Vcg1 cg1 0 1.1
Vo11 o11 0 1.2
Vo12 o12 0 1.2
X1 in1 o11 o12 cg1 0 0 currentmirror_nfet_w2_l1_cw2_cl0p5_r1x2_d1

* ---- currentmirror_pfet_w3_l1_cw2_cl0p5_r2x4_d2 (ratios 2, 4) -------------
Iref2 in2 0 10u
Vcg2 cg2 0 {vdd - 1.35}
Vo21 o21 0 {vdd - 1.2}
Vo22 o22 0 {vdd - 1.2}
X2 in2 o21 o22 cg2 vdd vdd currentmirror_pfet_w3_l1_cw2_cl0p5_r2x4_d2

* ---- currentmirror_nfet_w2_l2_cw1_cl0p25_r20x20x1_d2_tapsall (ratios 20, 20, 1)
* Its taps X1 to X3 (t31 to t33) are the folding nodes, left open here.
Iref3 vdd in3 10u
Vcg3 cg3 0 1.1
Vo31 o31 0 1.2
Vo32 o32 0 1.2
Vo33 o33 0 1.2
X3 in3 o31 o32 o33 t31 t32 t33 cg3 0 0 currentmirror_nfet_w2_l2_cw1_cl0p25_r20x20x1_d2_tapsall

.control
op
let e11 = 100 * (-i(vo11) / 10u - 1)
let e12 = 100 * (-i(vo12) / 20u - 1)
let e21 = 100 * (i(vo21) / 20u - 1)
let e22 = 100 * (i(vo22) / 40u - 1)
let e31 = 100 * (-i(vo31) / 200u - 1)
let e32 = 100 * (-i(vo32) / 200u - 1)
let e33 = 100 * (-i(vo33) / 10u - 1)
let a11 = abs(e11)
let a12 = abs(e12)
let a21 = abs(e21)
let a22 = abs(e22)
let a31 = abs(e31)
let a32 = abs(e32)
let a33 = abs(e33)
echo ratio_error_pct = $&a11
echo ratio_error_pct = $&a12
echo ratio_error_pct = $&a21
echo ratio_error_pct = $&a22
echo ratio_error_pct = $&a31
echo ratio_error_pct = $&a32
echo ratio_error_pct = $&a33
echo signed_error_pct = $&e11
echo signed_error_pct = $&e12
echo signed_error_pct = $&e21
echo signed_error_pct = $&e22
echo signed_error_pct = $&e31
echo signed_error_pct = $&e32
echo signed_error_pct = $&e33
.endc

.end
