* zirc cell {cell} leakage: one operating point for each input state
{models}
.include "{netlist}"
.temp {temp}

X1 {ports} {cell}
{supplies}
{sources}

.options noinit klu gmin={gmin}

.control
set num_threads=1
{states}
.endc
.end
