* plankstack independent bench: {cell} at corner {corner} ({libcorner})
* Written by plankstack.bench from flow/char/bench_deck.spice. Not the characteriser's
* stimulus: the cell under test driven by a real upstream inverter (the arc) or by a
* ramp behind a resistor (coverage); the slew is measured at the pin, between index points.
{models}
{includes}
.temp {temp_c}

{netlist}

.control
set numdgt=12
{control}
.endc
.end
