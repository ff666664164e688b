* zirc cell {cell} disable arc {pin}, {edge}: one point in a deck of its own
{models}
.include "{netlist}"
.temp {temp}

X1 {ports} {cell}
{supplies}
{sides}
Vramp {input} 0 PWL(0 {before} {start} {before} {end} {after})
Cload {output} 0 {load}
Vpull pull 0 {rail}
Rpull {output} pull {pull}

* trapezoidal integration at a tight tolerance, apart from the gear runs of the tables
.options noinit method=trap reltol=1e-5

.control
set num_threads=1
tran {step} {stop}
meas tran delay trig v({input}) val={middle} {input_edge}=1 targ v({output}) val={level} {output_edge}=1
.endc
.end
