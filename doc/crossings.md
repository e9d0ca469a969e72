# fdota at the crossing corners

The seven corners of signoff/fdota.limits.toml move the passives with the process. Res and cap
are high at ss and low at ff. The crossings set them against each other, take the skewed
processes with typical passives, and run ff at 85 °C at the low end of the supply. They show
whether a binding row of fdota rests on the specification's pairing. The study runs outside
CI. `make test` does not run it, and it gates nothing.

## Corners

| corner | process | res and cap | temperature | VDD |
|---|---|---|---|---|
| ss_rc_low_cold | ss | low | 0 °C | 1.8 V |
| ss_rc_low_hot | ss | low | 85 °C | 1.8 V |
| ff_rc_high_cold | ff | high | 0 °C | 1.8 V |
| ff_rc_high_hot | ff | high | 85 °C | 1.8 V |
| sf_cold | sf | typical | 0 °C | 1.8 V |
| sf_hot | sf | typical | 85 °C | 1.8 V |
| fs_cold | fs | typical | 0 °C | 1.8 V |
| fs_hot | fs | typical | 85 °C | 1.8 V |
| ff_hot_1v71 | ff | low | 85 °C | 1.71 V |

In the kit's sky130.lib.spice, sf is slow nfet and fast pfet, and fs the reverse.
signoff/fdota_crossings.toml holds the nine. It includes signoff/fdota.limits.toml, and signoff
adds corners up across included files, so it holds the seven as well. It has the schematic,
the [spice] options, the op, loop and cmloop benches and the startup_ocm row of
signoff/fdota.toml.

## Running the study

    make crossings

This runs `signoff sim signoff/fdota_crossings.toml BENCH --schematic --corner NAME` for the op,
loop and cmloop benches at each of the nine corners. The 27 runs go one after another and took
about 9 min beside other runs. Each run's print goes to build/crossings/NAME.BENCH.txt, and each row's line to the
screen. The target fails when a run fails, when a run prints no row, or when a row is not met.

To run one bench at one corner, type

    signoff sim signoff/fdota_crossings.toml loop --schematic --corner fs_hot

The runs go one at a time because signoff empties a bench's folder
build/signoff/fdota_crossings.sim.BENCH at the start of each run of that bench. If you run two
benches at once by hand, commit the configuration first. Two runs started together while
signoff/fdota_crossings.toml was not yet committed ended in `SIGNOFF ERROR:
signoff/fdota_crossings.toml: [Errno 2] No such file or directory` for one of them, and the same
pair ran once it was committed.

benches/conditions.spice sets vdd = 1.8 after the corner's parameters in the deck that signoff
writes, and signoff sets the corner's vdd again at the deck's end. A copy of the op deck of
ff_hot_1v71 with `print v(vdd)` after its first operating point printed 1.71 V, so the corner's
supply holds.

## Results

On the schematic every binding row is met at every crossing. After extraction pm misses at most
crossings, and most at ss with res and cap low at 85 °C. The schematic run was `make crossings` with signoff 1.6c on
2026-12-25, on views/fdota.spice as of commit 4e80619 (the 35 µA tail). Each figure is the worst
of the three VICM as the bench prints it. The VCM pin's current has no row and is printed for
the datasheet.

| corner | dc_gain (dB) | gbw (MHz) | pm (°) | cm_pm (°) | supply_current (µA) | ocm_error (mV) | startup_ocm (mV) | vcm_pin_ua (µA) |
|---|---|---|---|---|---|---|---|---|
| limit | ≥ 66 | ≥ 25 | ≥ 60 | ≥ 45 | ≤ 400 | within ±20 | within ±20 | none |
| ss_rc_low_cold | 107.4 | 54.8 | 75.9 | 62.9 | 257.2 | −3.0 | −3.0 | 0.23 |
| ss_rc_low_hot | 94.6 | 42.0 | 71.3 | 61.7 | 259.1 | −3.3 | −3.3 | 0.22 |
| ff_rc_high_cold | 107.3 | 82.3 | 80.7 | 73.8 | 258.2 | −3.7 | −3.7 | 0.16 |
| ff_rc_high_hot | 97.7 | 57.9 | 84.4 | 73.4 | 260.2 | −3.8 | −3.8 | 0.15 |
| sf_cold | 107.5 | 66.2 | 82.5 | 68.5 | 257.4 | 1.9 | 1.9 | 0.19 |
| sf_hot | 94.8 | 47.7 | 81.5 | 67.2 | 259.6 | −1.9 | −1.9 | 0.18 |
| fs_cold | 106.8 | 65.4 | 82.1 | 69.9 | 258.0 | −5.3 | −5.3 | 0.19 |
| fs_hot | 97.0 | 46.9 | 81.5 | 71.7 | 259.9 | −5.7 | −5.7 | 0.18 |
| ff_hot_1v71 | 95.7 | 44.1 | 73.2 | 63.2 | 259.0 | 2.1 | 2.1 | 0.20 |

ss with res and cap low at 85 °C is the crossings' worst for dc_gain, gbw, pm and cm_pm, and
fs at 85 °C for ocm_error and startup_ocm. Each of these six lies beyond the worst of the seven
corners in doc/fdota.md, dc_gain by 0.13 dB against loop at ss_hot, and each still clears its
limit on the schematic. supply_current is worst at ff_rc_high_hot, level with ff_hot. The VCM pin draws most at
ss_rc_low_cold, 0.23 µA against 0.21 µA at most at the seven corners (ff_cold).

The same configuration at ff_hot, one of the seven, read the gbw, pm, supply_current,
ocm_error and startup_ocm that doc/fdota.md gives for ff_hot, so adding the nine leaves the
seven as they were. cmloop at ss_rc_low_cold, run a second time, printed the same figures to the
last digit.
