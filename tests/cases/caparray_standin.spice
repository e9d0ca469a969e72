* Stand-in for cm_caparray with the cell's ports, for tests/test_caparray.py: ideal capacitors
* c_a_ff and c_b_ff (global .param lines that the test writes into the deck) from each top plate
* to its bottom plate, and parasitics that benches/caparray.sp must not count: each bottom plate
* 10 % of its capacitor to VSS, each top plate 1 % to VSS, 2 fF between the top plates, 1 fF from
* each top plate to the other capacitor's bottom plate and 3 fF between the bottom plates
* (numbers chosen for the test, not the kit's).  A bench that read a driven source, a plate's
* capacitance to VSS or the other capacitor would print a figure off by 1 % or more.
.subckt cm_caparray TA BA TB BB VSS
CA TA BA {c_a_ff * 1e-15}
CB TB BB {c_b_ff * 1e-15}
CPBA BA VSS {0.1 * c_a_ff * 1e-15}
CPBB BB VSS {0.1 * c_b_ff * 1e-15}
CPTA TA VSS {0.01 * c_a_ff * 1e-15}
CPTB TB VSS {0.01 * c_b_ff * 1e-15}
CTT TA TB 2f
CAB TA BB 1f
CBA TB BA 1f
CBB BA BB 3f
.ends cm_caparray
