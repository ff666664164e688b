* zirc cell {cell} enable arc {pin}, {edge}, Z {preparation}: one point in a deck of its own
{models}
.include "{netlist}"
.temp {temp}

X1 {ports} {cell}
{supplies}
{sides}
Vramp {input} 0 PWL(0 {before} {start} {before} {end} {after})
Cload {output} 0 {load}
* the other driver of the bus: a switch to the other rail through {hold} ohm, closed while its control is high
Vother other 0 {rail}
Vcontrol control 0 PWL({control})
Sother {output} other control 0 other_driver
.model other_driver sw vt=0.5 vh=0 ron={hold} roff=1e15

* trapezoidal integration at a tight tolerance, apart from the gear runs of the tables
.options noinit method=trap reltol=1e-5

.control
set num_threads=1
tran {step} {stop}
meas tran delay trig v({input}) val={middle} {input_edge}=1 targ v({output}) val={middle} {output_edge}=1
meas tran low when v({output})={low} {output_edge}=1
meas tran high when v({output})={high} {output_edge}=1
.endc
.end
