* cm_pair_p: dVSG of the cc2d pfet_01v8 pair at equal drain current
* Each device diode-connected and drawing 10 uA (fdota's bias current), source and n-well at VDD.
* dvgs_mv = VSG(A) - VSG(B); dvgs_pelgrom_mv: AVT/sqrt(W*L) for one device of 16 um x 1 um,
* AVT = 8.3 mV*um (the kit's sw_mm_vth0 of pfet_01v8 times sqrt(2)).
Xp ga gb ga gb vdd vdd cm_pair_p
Ia ga 0 10u
Ib gb 0 10u
Vdd vdd 0 {vdd}
.control
op
let dvgs_mv = (v(gb) - v(ga)) * 1000
let vsg_mv = (v(vdd) - v(ga)) * 1000
let dvgs_pelgrom_mv = 8.3 / sqrt(16 * 1)
print dvgs_mv
print vsg_mv
print dvgs_pelgrom_mv
.endc
.end
