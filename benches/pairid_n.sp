* cm_pairid_n: dVGS of the interdigitated nfet_01v8 pair at equal drain current
* Each device diode-connected and fed 10 uA (fdota's bias current), source and body at 0.
* dvgs_mv = VGS(A) - VGS(B): mismatch only, so its mean over samples is the layout's systematic part.
* dvgs_pelgrom_mv: the Pelgrom estimate AVT/sqrt(W*L) for one device of 16 um x 1 um, with
* AVT = 4.7 mV*um (the kit's sw_mm_vth0 of nfet_01v8 times sqrt(2)).
Xp ga gb ga gb 0 0 cm_pairid_n
Ia vdd ga 10u
Ib vdd gb 10u
Vdd vdd 0 {vdd}
.control
op
let dvgs_mv = (v(ga) - v(gb)) * 1000
let vgs_mv = v(ga) * 1000
let dvgs_pelgrom_mv = 4.7 / sqrt(16 * 1)
print dvgs_mv
print vgs_mv
print dvgs_pelgrom_mv
.endc
.end
