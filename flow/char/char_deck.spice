* plankstack characterisation deck: {cell} at corner {corner} ({libcorner})
* Written by plankstack.characterise from flow/char/char_deck.spice; one ngspice
* session runs every measurement of the corner (model loading is most of the time).
{models}
.include "{netlist}"
.temp {temp_c}

* Supplies: power and well pins share one source so that its current is all the
* energy drawn from the supply; ground and substrate pins go to node 0.
Vvdd vdd 0 {vdd}
{stimulus}
XDUT {dut_nodes} {cell}
{loads}

.control
set numdgt=12
* the KLU sparse solver: 5 to 18 % less CPU than ngspice's default on these decks
* (pl_nand4_4, pl_pgen_1, pl_plat_2 at tt), every delay, slew, charge and leakage within
* 6e-5 of the default solver's (relative), every bisection verdict the same
option klu
{control}
.endc
.end
