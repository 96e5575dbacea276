* res_value.sp: resistance of the gallery's xhigh_po arrays
*
* 1 V across each group, the other ports at 0 V; the resistance is 1 V over
* the current. benches/res_post.py adds the body's temperature coefficient,
* which ngspice leaves out of the kit's model.

* ---- resarray_w0p35_l21_g10_series_d1: ota1's CMFB half --------------------
Va11 a11 0 1
Vb11 b11 0 0
X1 a11 b11 0 resarray_w0p35_l21_g10_series_d1

* ---- resarray_w1p41_l10_g4x4_parallel_d2 ----------------------------------
Va21 a21 0 1
Vb21 b21 0 0
Va22 a22 0 1
Vb22 b22 0 0
X2 a21 b21 a22 b22 0 resarray_w1p41_l10_g4x4_parallel_d2

.control
op
let r11 = 1e-6 / abs(i(va11))
let r21 = 1e-6 / abs(i(va21))
let r22 = 1e-6 / abs(i(va22))
echo res_mohm = $&r11
echo res_mohm = $&r21
echo res_mohm = $&r22
.endc

.end
