* cm_casc_p: branch current match of the pfet_01v8_lvt over pfet_01v8 cascode stack
* (2 branches of 2 units).  Mirror gates GM at VDD - 1.15 V, cascode gates GC at VDD - 1.15 V,
* both drains at 0.5 V, source at VDD: a fixed bias that keeps both devices of a branch
* saturated (x1_mv printed to show it).  branch_err_pct = 100 * (I1 - I2) / mean(I1, I2).
Xc d1 d2 x1 x2 gc gm vdd vdd cm_casc_p
Vgm vdd gm 1.15
Vgc vdd gc 1.15
Vd1 d1 0 0.5
Vd2 d2 0 0.5
Vdd vdd 0 {vdd}
.control
op
let i1_ua = i(vd1) * 1e6
let i2_ua = i(vd2) * 1e6
let branch_err_pct = 100 * (i1_ua - i2_ua) / ((i1_ua + i2_ua) / 2)
let x1_mv = v(x1) * 1000
print branch_err_pct
print i1_ua
print i2_ua
print x1_mv
.endc
.end
