* cm_mos_p: VSG of the lone pfet_01v8 (w = 4 um in 2 fingers, l = 0.5 um), diode-connected at 10 uA
Xm g g vdd vdd cm_mos_p
Id g 0 10u
Vdd vdd 0 {vdd}
.control
op
let vsg_mv = (v(vdd) - v(g)) * 1000
print vsg_mv
.endc
.end
