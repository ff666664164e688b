* zirc wire delay and slew on the proof grid: one deck, one transient for each point with its own step
.include {wire}

.param rs=1 full=1e-12 cl=1e-15
Vsrc src 0 PWL(0 0 {start} 0 '{start}+full' 1)
Rs src in 'rs'
X1 in out {subckt}
Cl out 0 'cl'

.save v(src) v(out)
.options noinit klu

.control
{points}
.endc
.end
