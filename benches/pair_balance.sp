* pair_balance.sp: drain and gate capacitance balance of the gallery pairs
*
* Each pair is biased with a 20 uA tail and appears four times, with a 1 V,
* 1 MHz source on one of DA, DB, GA and GB; DC sources hold the other
* terminals. The capacitance at a terminal is Im(I) / (2 pi f).

Vdd vdd 0 {vdd}

* ---- diffpair_nfet_w2_l0p5_f4_d1_abba_well -----------------------
Vda_1da da_1da 0 dc 1.2 ac 1
Vdb_1da db_1da 0 dc 1.2
Vga_1da ga_1da 0 dc 0.9
Vgb_1da gb_1da 0 dc 0.9
X1da da_1da db_1da ga_1da gb_1da s_1da 0 diffpair_nfet_w2_l0p5_f4_d1_abba_well
I1da s_1da 0 20u
Vda_1db da_1db 0 dc 1.2
Vdb_1db db_1db 0 dc 1.2 ac 1
Vga_1db ga_1db 0 dc 0.9
Vgb_1db gb_1db 0 dc 0.9
X1db da_1db db_1db ga_1db gb_1db s_1db 0 diffpair_nfet_w2_l0p5_f4_d1_abba_well
I1db s_1db 0 20u
Vda_1ga da_1ga 0 dc 1.2
Vdb_1ga db_1ga 0 dc 1.2
Vga_1ga ga_1ga 0 dc 0.9 ac 1
Vgb_1ga gb_1ga 0 dc 0.9
X1ga da_1ga db_1ga ga_1ga gb_1ga s_1ga 0 diffpair_nfet_w2_l0p5_f4_d1_abba_well
I1ga s_1ga 0 20u
Vda_1gb da_1gb 0 dc 1.2
Vdb_1gb db_1gb 0 dc 1.2
Vga_1gb ga_1gb 0 dc 0.9
Vgb_1gb gb_1gb 0 dc 0.9 ac 1
X1gb da_1gb db_1gb ga_1gb gb_1gb s_1gb 0 diffpair_nfet_w2_l0p5_f4_d1_abba_well
I1gb s_1gb 0 20u

* ---- diffpair_nfet_w1_l0p15_f6_d2_abab_well ----------------------
Vda_2da da_2da 0 dc 1.2 ac 1
Vdb_2da db_2da 0 dc 1.2
Vga_2da ga_2da 0 dc 0.9
Vgb_2da gb_2da 0 dc 0.9
X2da da_2da db_2da ga_2da gb_2da s_2da 0 diffpair_nfet_w1_l0p15_f6_d2_abab_well
I2da s_2da 0 20u
Vda_2db da_2db 0 dc 1.2
Vdb_2db db_2db 0 dc 1.2 ac 1
Vga_2db ga_2db 0 dc 0.9
Vgb_2db gb_2db 0 dc 0.9
X2db da_2db db_2db ga_2db gb_2db s_2db 0 diffpair_nfet_w1_l0p15_f6_d2_abab_well
I2db s_2db 0 20u
Vda_2ga da_2ga 0 dc 1.2
Vdb_2ga db_2ga 0 dc 1.2
Vga_2ga ga_2ga 0 dc 0.9 ac 1
Vgb_2ga gb_2ga 0 dc 0.9
X2ga da_2ga db_2ga ga_2ga gb_2ga s_2ga 0 diffpair_nfet_w1_l0p15_f6_d2_abab_well
I2ga s_2ga 0 20u
Vda_2gb da_2gb 0 dc 1.2
Vdb_2gb db_2gb 0 dc 1.2
Vga_2gb ga_2gb 0 dc 0.9
Vgb_2gb gb_2gb 0 dc 0.9 ac 1
X2gb da_2gb db_2gb ga_2gb gb_2gb s_2gb 0 diffpair_nfet_w1_l0p15_f6_d2_abab_well
I2gb s_2gb 0 20u

* ---- diffpair_pfet_w3_l1_f8_d2_abba_well -------------------------
Vda_3da da_3da 0 dc 0.5 ac 1
Vdb_3da db_3da 0 dc 0.5
Vga_3da ga_3da 0 dc 0.6
Vgb_3da gb_3da 0 dc 0.6
X3da da_3da db_3da ga_3da gb_3da s_3da vdd diffpair_pfet_w3_l1_f8_d2_abba_well
I3da vdd s_3da 20u
Vda_3db da_3db 0 dc 0.5
Vdb_3db db_3db 0 dc 0.5 ac 1
Vga_3db ga_3db 0 dc 0.6
Vgb_3db gb_3db 0 dc 0.6
X3db da_3db db_3db ga_3db gb_3db s_3db vdd diffpair_pfet_w3_l1_f8_d2_abba_well
I3db vdd s_3db 20u
Vda_3ga da_3ga 0 dc 0.5
Vdb_3ga db_3ga 0 dc 0.5
Vga_3ga ga_3ga 0 dc 0.6 ac 1
Vgb_3ga gb_3ga 0 dc 0.6
X3ga da_3ga db_3ga ga_3ga gb_3ga s_3ga vdd diffpair_pfet_w3_l1_f8_d2_abba_well
I3ga vdd s_3ga 20u
Vda_3gb da_3gb 0 dc 0.5
Vdb_3gb db_3gb 0 dc 0.5
Vga_3gb ga_3gb 0 dc 0.6
Vgb_3gb gb_3gb 0 dc 0.6 ac 1
X3gb da_3gb db_3gb ga_3gb gb_3gb s_3gb vdd diffpair_pfet_w3_l1_f8_d2_abba_well
I3gb vdd s_3gb 20u

* ---- diffpair_pfet_w1p5_l0p5_f2_d0_abab_source -------------------
Vda_4da da_4da 0 dc 0.5 ac 1
Vdb_4da db_4da 0 dc 0.5
Vga_4da ga_4da 0 dc 0.6
Vgb_4da gb_4da 0 dc 0.6
X4da da_4da db_4da ga_4da gb_4da s_4da diffpair_pfet_w1p5_l0p5_f2_d0_abab_source
I4da vdd s_4da 20u
Vda_4db da_4db 0 dc 0.5
Vdb_4db db_4db 0 dc 0.5 ac 1
Vga_4db ga_4db 0 dc 0.6
Vgb_4db gb_4db 0 dc 0.6
X4db da_4db db_4db ga_4db gb_4db s_4db diffpair_pfet_w1p5_l0p5_f2_d0_abab_source
I4db vdd s_4db 20u
Vda_4ga da_4ga 0 dc 0.5
Vdb_4ga db_4ga 0 dc 0.5
Vga_4ga ga_4ga 0 dc 0.6 ac 1
Vgb_4ga gb_4ga 0 dc 0.6
X4ga da_4ga db_4ga ga_4ga gb_4ga s_4ga diffpair_pfet_w1p5_l0p5_f2_d0_abab_source
I4ga vdd s_4ga 20u
Vda_4gb da_4gb 0 dc 0.5
Vdb_4gb db_4gb 0 dc 0.5
Vga_4gb ga_4gb 0 dc 0.6
Vgb_4gb gb_4gb 0 dc 0.6 ac 1
X4gb da_4gb db_4gb ga_4gb gb_4gb s_4gb diffpair_pfet_w1p5_l0p5_f2_d0_abab_source
I4gb vdd s_4gb 20u

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1da = abs(imag(i(vda_1da))) * 1e15 / w
let c1db = abs(imag(i(vdb_1db))) * 1e15 / w
let c1ga = abs(imag(i(vga_1ga))) * 1e15 / w
let c1gb = abs(imag(i(vgb_1gb))) * 1e15 / w
let c2da = abs(imag(i(vda_2da))) * 1e15 / w
let c2db = abs(imag(i(vdb_2db))) * 1e15 / w
let c2ga = abs(imag(i(vga_2ga))) * 1e15 / w
let c2gb = abs(imag(i(vgb_2gb))) * 1e15 / w
let c3da = abs(imag(i(vda_3da))) * 1e15 / w
let c3db = abs(imag(i(vdb_3db))) * 1e15 / w
let c3ga = abs(imag(i(vga_3ga))) * 1e15 / w
let c3gb = abs(imag(i(vgb_3gb))) * 1e15 / w
let c4da = abs(imag(i(vda_4da))) * 1e15 / w
let c4db = abs(imag(i(vdb_4db))) * 1e15 / w
let c4ga = abs(imag(i(vga_4ga))) * 1e15 / w
let c4gb = abs(imag(i(vgb_4gb))) * 1e15 / w
let drain1 = 200 * abs(c1da - c1db) / (c1da + c1db)
let gate1 = 200 * abs(c1ga - c1gb) / (c1ga + c1gb)
let drain2 = 200 * abs(c2da - c2db) / (c2da + c2db)
let gate2 = 200 * abs(c2ga - c2gb) / (c2ga + c2gb)
let drain3 = 200 * abs(c3da - c3db) / (c3da + c3db)
let gate3 = 200 * abs(c3ga - c3gb) / (c3ga + c3gb)
let drain4 = 200 * abs(c4da - c4db) / (c4da + c4db)
let gate4 = 200 * abs(c4ga - c4gb) / (c4ga + c4gb)
echo drain_imbalance_pct = $&drain1
echo gate_imbalance_pct = $&gate1
echo drain_imbalance_pct = $&drain2
echo gate_imbalance_pct = $&gate2
echo drain_imbalance_pct = $&drain3
echo gate_imbalance_pct = $&gate3
echo drain_imbalance_pct = $&drain4
echo gate_imbalance_pct = $&gate4
echo drain_cap_ff = $&c1da
echo drain_cap_ff = $&c2da
echo drain_cap_ff = $&c3da
echo drain_cap_ff = $&c4da
.endc

.end
