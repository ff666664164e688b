* zirc cell {cell} {title}: one deck, one transient for each point
{models}
.include "{netlist}"
.temp {temp}

X1 {ports} {cell}
{supplies}
{sides}
Vin {input} 0 PWL(0 0 1 0)
Cload {output} 0 1f
{fixture}

* gear integration, as for the transistor decks of signoff
.options noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17

.control
set num_threads=1
{points}
.endc
.end
