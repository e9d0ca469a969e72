* Stand-ins for cm_mirror_n and cm_mirror_p with the cells' ports, for tests/test_mirror_bench.py:
* each device is a square-law current source, I = k_unit * units * max(VGS - vt, 0)^2 from
* drain to source (n) or source to drain (p), lambda 0, so the bench's printed figures can be
* compared with a hand calculation.  k_unit = 100 uA/V^2 a unit and vt = 0.4 V (n) / 0.45 V (p)
* are numbers chosen for the test, not the kit's: REF then sits at VOV = 316 mV (n, 1 unit) and
* 224 mV (p, 2 units) at the bench's IREF = 10 uA.
* gain_out1, gain_out2: a deliberate gain error of each output (1.02 = +2 %), global .param
* lines that the test writes into the deck.

* units 1:2:4, as MirrorArray((1, 2, 4)) draws cm_mirror_n (units_per_ratio 1)
.subckt cm_mirror_n DREF D1 D2 G S VSS
.param k_unit=100u vt=0.4
Bref DREF S I = k_unit * 1 * pow(max(V(G,S) - vt, 0), 2)
Bout1 D1 S I = k_unit * 2 * {gain_out1} * pow(max(V(G,S) - vt, 0), 2)
Bout2 D2 S I = k_unit * 4 * {gain_out2} * pow(max(V(G,S) - vt, 0), 2)
.ends cm_mirror_n

* units 2:2:6, as MirrorArray((1, 1, 3)) draws cm_mirror_p (units_per_ratio 2)
.subckt cm_mirror_p DREF D1 D2 G S VDD
.param k_unit=100u vt=0.45
Bref S DREF I = k_unit * 2 * pow(max(V(S,G) - vt, 0), 2)
Bout1 S D1 I = k_unit * 2 * {gain_out1} * pow(max(V(S,G) - vt, 0), 2)
Bout2 S D2 I = k_unit * 6 * {gain_out2} * pow(max(V(S,G) - vt, 0), 2)
.ends cm_mirror_p
