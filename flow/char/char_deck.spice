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
{control}
.endc
.end
