* sweep_a: VGS of device A of the nfet_01v8 cc2d pair (w = 1.68 um in 4 fingers of 0.42 um, l = 0.15 um), diode-connected at 10 uA
* ports DA DB GA GB S VSS; device B off (drain, gate at 0), source and body at 0
Xp ga 0 ga 0 0 0 sweep_a
Ia vdd ga 10u
Vdd vdd 0 {vdd}
.control
op
let vgs_mv = v(ga) * 1000
print vgs_mv
.endc
.end
