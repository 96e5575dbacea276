* mim_ratio.sp: capacitor ratios of the integrators' arrays
*
* Each array appears once for each of its groups, with a 1 V, 1 MHz source
* on that group's bottom plates and every other port held at 0 V. The
* current into the group's top plates over 2 pi f is the capacitance
* between its plates, without the top plates' capacitance to ground.
* The arrays list the second half's groups in reverse (Cs1, Ci1, Ci1, Cs1
* and Cs2, Cr2, Ci2, Ci2, Cr2, Cs2); ratios and group values are printed
* half by half, Cs first.

* ---- mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored -----------------------------
Vtop1_1g1 top1_1g1 0 dc 0
Vbot1_1g1 bot1_1g1 0 dc 0 ac 1
Vtop2_1g1 top2_1g1 0 dc 0
Vbot2_1g1 bot2_1g1 0 dc 0
Vtop3_1g1 top3_1g1 0 dc 0
Vbot3_1g1 bot3_1g1 0 dc 0
Vtop4_1g1 top4_1g1 0 dc 0
Vbot4_1g1 bot4_1g1 0 dc 0
Vdum_1g1 dum_1g1 0 dc 0
Vb_1g1 b_1g1 0 dc 0
X1g1 top1_1g1 bot1_1g1 top2_1g1 bot2_1g1 top3_1g1 bot3_1g1 top4_1g1 bot4_1g1 dum_1g1 b_1g1 mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored
Vtop1_1g2 top1_1g2 0 dc 0
Vbot1_1g2 bot1_1g2 0 dc 0
Vtop2_1g2 top2_1g2 0 dc 0
Vbot2_1g2 bot2_1g2 0 dc 0 ac 1
Vtop3_1g2 top3_1g2 0 dc 0
Vbot3_1g2 bot3_1g2 0 dc 0
Vtop4_1g2 top4_1g2 0 dc 0
Vbot4_1g2 bot4_1g2 0 dc 0
Vdum_1g2 dum_1g2 0 dc 0
Vb_1g2 b_1g2 0 dc 0
X1g2 top1_1g2 bot1_1g2 top2_1g2 bot2_1g2 top3_1g2 bot3_1g2 top4_1g2 bot4_1g2 dum_1g2 b_1g2 mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored
Vtop1_1g3 top1_1g3 0 dc 0
Vbot1_1g3 bot1_1g3 0 dc 0
Vtop2_1g3 top2_1g3 0 dc 0
Vbot2_1g3 bot2_1g3 0 dc 0
Vtop3_1g3 top3_1g3 0 dc 0
Vbot3_1g3 bot3_1g3 0 dc 0 ac 1
Vtop4_1g3 top4_1g3 0 dc 0
Vbot4_1g3 bot4_1g3 0 dc 0
Vdum_1g3 dum_1g3 0 dc 0
Vb_1g3 b_1g3 0 dc 0
X1g3 top1_1g3 bot1_1g3 top2_1g3 bot2_1g3 top3_1g3 bot3_1g3 top4_1g3 bot4_1g3 dum_1g3 b_1g3 mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored
Vtop1_1g4 top1_1g4 0 dc 0
Vbot1_1g4 bot1_1g4 0 dc 0
Vtop2_1g4 top2_1g4 0 dc 0
Vbot2_1g4 bot2_1g4 0 dc 0
Vtop3_1g4 top3_1g4 0 dc 0
Vbot3_1g4 bot3_1g4 0 dc 0
Vtop4_1g4 top4_1g4 0 dc 0
Vbot4_1g4 bot4_1g4 0 dc 0 ac 1
Vdum_1g4 dum_1g4 0 dc 0
Vb_1g4 b_1g4 0 dc 0
X1g4 top1_1g4 bot1_1g4 top2_1g4 bot2_1g4 top3_1g4 bot3_1g4 top4_1g4 bot4_1g4 dum_1g4 b_1g4 mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored

* ---- mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored -----------------
Vtop1_2g1 top1_2g1 0 dc 0
Vbot1_2g1 bot1_2g1 0 dc 0 ac 1
Vtop2_2g1 top2_2g1 0 dc 0
Vbot2_2g1 bot2_2g1 0 dc 0
Vtop3_2g1 top3_2g1 0 dc 0
Vbot3_2g1 bot3_2g1 0 dc 0
Vtop4_2g1 top4_2g1 0 dc 0
Vbot4_2g1 bot4_2g1 0 dc 0
Vtop5_2g1 top5_2g1 0 dc 0
Vbot5_2g1 bot5_2g1 0 dc 0
Vtop6_2g1 top6_2g1 0 dc 0
Vbot6_2g1 bot6_2g1 0 dc 0
Vdum_2g1 dum_2g1 0 dc 0
Vb_2g1 b_2g1 0 dc 0
X2g1 top1_2g1 bot1_2g1 top2_2g1 bot2_2g1 top3_2g1 bot3_2g1 top4_2g1 bot4_2g1 top5_2g1 bot5_2g1 top6_2g1 bot6_2g1 dum_2g1 b_2g1 mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored
Vtop1_2g2 top1_2g2 0 dc 0
Vbot1_2g2 bot1_2g2 0 dc 0
Vtop2_2g2 top2_2g2 0 dc 0
Vbot2_2g2 bot2_2g2 0 dc 0 ac 1
Vtop3_2g2 top3_2g2 0 dc 0
Vbot3_2g2 bot3_2g2 0 dc 0
Vtop4_2g2 top4_2g2 0 dc 0
Vbot4_2g2 bot4_2g2 0 dc 0
Vtop5_2g2 top5_2g2 0 dc 0
Vbot5_2g2 bot5_2g2 0 dc 0
Vtop6_2g2 top6_2g2 0 dc 0
Vbot6_2g2 bot6_2g2 0 dc 0
Vdum_2g2 dum_2g2 0 dc 0
Vb_2g2 b_2g2 0 dc 0
X2g2 top1_2g2 bot1_2g2 top2_2g2 bot2_2g2 top3_2g2 bot3_2g2 top4_2g2 bot4_2g2 top5_2g2 bot5_2g2 top6_2g2 bot6_2g2 dum_2g2 b_2g2 mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored
Vtop1_2g3 top1_2g3 0 dc 0
Vbot1_2g3 bot1_2g3 0 dc 0
Vtop2_2g3 top2_2g3 0 dc 0
Vbot2_2g3 bot2_2g3 0 dc 0
Vtop3_2g3 top3_2g3 0 dc 0
Vbot3_2g3 bot3_2g3 0 dc 0 ac 1
Vtop4_2g3 top4_2g3 0 dc 0
Vbot4_2g3 bot4_2g3 0 dc 0
Vtop5_2g3 top5_2g3 0 dc 0
Vbot5_2g3 bot5_2g3 0 dc 0
Vtop6_2g3 top6_2g3 0 dc 0
Vbot6_2g3 bot6_2g3 0 dc 0
Vdum_2g3 dum_2g3 0 dc 0
Vb_2g3 b_2g3 0 dc 0
X2g3 top1_2g3 bot1_2g3 top2_2g3 bot2_2g3 top3_2g3 bot3_2g3 top4_2g3 bot4_2g3 top5_2g3 bot5_2g3 top6_2g3 bot6_2g3 dum_2g3 b_2g3 mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored
Vtop1_2g4 top1_2g4 0 dc 0
Vbot1_2g4 bot1_2g4 0 dc 0
Vtop2_2g4 top2_2g4 0 dc 0
Vbot2_2g4 bot2_2g4 0 dc 0
Vtop3_2g4 top3_2g4 0 dc 0
Vbot3_2g4 bot3_2g4 0 dc 0
Vtop4_2g4 top4_2g4 0 dc 0
Vbot4_2g4 bot4_2g4 0 dc 0 ac 1
Vtop5_2g4 top5_2g4 0 dc 0
Vbot5_2g4 bot5_2g4 0 dc 0
Vtop6_2g4 top6_2g4 0 dc 0
Vbot6_2g4 bot6_2g4 0 dc 0
Vdum_2g4 dum_2g4 0 dc 0
Vb_2g4 b_2g4 0 dc 0
X2g4 top1_2g4 bot1_2g4 top2_2g4 bot2_2g4 top3_2g4 bot3_2g4 top4_2g4 bot4_2g4 top5_2g4 bot5_2g4 top6_2g4 bot6_2g4 dum_2g4 b_2g4 mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored
Vtop1_2g5 top1_2g5 0 dc 0
Vbot1_2g5 bot1_2g5 0 dc 0
Vtop2_2g5 top2_2g5 0 dc 0
Vbot2_2g5 bot2_2g5 0 dc 0
Vtop3_2g5 top3_2g5 0 dc 0
Vbot3_2g5 bot3_2g5 0 dc 0
Vtop4_2g5 top4_2g5 0 dc 0
Vbot4_2g5 bot4_2g5 0 dc 0
Vtop5_2g5 top5_2g5 0 dc 0
Vbot5_2g5 bot5_2g5 0 dc 0 ac 1
Vtop6_2g5 top6_2g5 0 dc 0
Vbot6_2g5 bot6_2g5 0 dc 0
Vdum_2g5 dum_2g5 0 dc 0
Vb_2g5 b_2g5 0 dc 0
X2g5 top1_2g5 bot1_2g5 top2_2g5 bot2_2g5 top3_2g5 bot3_2g5 top4_2g5 bot4_2g5 top5_2g5 bot5_2g5 top6_2g5 bot6_2g5 dum_2g5 b_2g5 mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored
Vtop1_2g6 top1_2g6 0 dc 0
Vbot1_2g6 bot1_2g6 0 dc 0
Vtop2_2g6 top2_2g6 0 dc 0
Vbot2_2g6 bot2_2g6 0 dc 0
Vtop3_2g6 top3_2g6 0 dc 0
Vbot3_2g6 bot3_2g6 0 dc 0
Vtop4_2g6 top4_2g6 0 dc 0
Vbot4_2g6 bot4_2g6 0 dc 0
Vtop5_2g6 top5_2g6 0 dc 0
Vbot5_2g6 bot5_2g6 0 dc 0
Vtop6_2g6 top6_2g6 0 dc 0
Vbot6_2g6 bot6_2g6 0 dc 0 ac 1
Vdum_2g6 dum_2g6 0 dc 0
Vb_2g6 b_2g6 0 dc 0
X2g6 top1_2g6 bot1_2g6 top2_2g6 bot2_2g6 top3_2g6 bot3_2g6 top4_2g6 bot4_2g6 top5_2g6 bot5_2g6 top6_2g6 bot6_2g6 dum_2g6 b_2g6 mimarray_w3p535_l3p535_g6x4x12x12x4x6_r7_c7_mirrored

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1g1 = abs(imag(i(vtop1_1g1))) * 1e15 / w
let c1g2 = abs(imag(i(vtop2_1g2))) * 1e15 / w
let c1g3 = abs(imag(i(vtop3_1g3))) * 1e15 / w
let c1g4 = abs(imag(i(vtop4_1g4))) * 1e15 / w
let e1_2_1 = 100 * abs(c1g2 / c1g1 / 3.000000 - 1)
let e1_3_4 = 100 * abs(c1g3 / c1g4 / 3.000000 - 1)
let c2g1 = abs(imag(i(vtop1_2g1))) * 1e15 / w
let c2g2 = abs(imag(i(vtop2_2g2))) * 1e15 / w
let c2g3 = abs(imag(i(vtop3_2g3))) * 1e15 / w
let c2g4 = abs(imag(i(vtop4_2g4))) * 1e15 / w
let c2g5 = abs(imag(i(vtop5_2g5))) * 1e15 / w
let c2g6 = abs(imag(i(vtop6_2g6))) * 1e15 / w
let e2_2_1 = 100 * abs(c2g2 / c2g1 / 0.666667 - 1)
let e2_3_1 = 100 * abs(c2g3 / c2g1 / 2.000000 - 1)
let e2_5_6 = 100 * abs(c2g5 / c2g6 / 0.666667 - 1)
let e2_4_6 = 100 * abs(c2g4 / c2g6 / 2.000000 - 1)
echo ratio_error_pct = $&e1_2_1
echo ratio_error_pct = $&e1_3_4
echo ratio_error_pct = $&e2_2_1
echo ratio_error_pct = $&e2_3_1
echo ratio_error_pct = $&e2_5_6
echo ratio_error_pct = $&e2_4_6
echo group_ff = $&c1g1
echo group_ff = $&c1g2
echo group_ff = $&c1g4
echo group_ff = $&c1g3
echo group_ff = $&c2g1
echo group_ff = $&c2g2
echo group_ff = $&c2g3
echo group_ff = $&c2g6
echo group_ff = $&c2g5
echo group_ff = $&c2g4
.endc

.end
