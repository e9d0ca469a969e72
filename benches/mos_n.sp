* cm_mos_n: VGS of the lone nfet_01v8 (w = 4 um in 2 fingers, l = 0.5 um), diode-connected at 10 uA
Xm g g 0 0 cm_mos_n
Id vdd g 10u
Vdd vdd 0 {vdd}
.control
op
let vgs_mv = v(g) * 1000
print vgs_mv
.endc
.end
