* zirc wire delay and slew on the proof grid: one deck, one transient for each point with its own step
.include {wire}

.param rs=1 full=1e-12 cl=1e-15
Vsrc src 0 PWL(0 0 {start} 0 '{start}+full' 1)
Rs src in 'rs'
X1 in out {subckt}
Cl out 0 'cl'

.save v(src) v(out)
* tight truncation-error control places fine steps on the wave fronts of low-loss lines, where a 1000-step
* point at the default tolerances moved by 1 % against ten times the steps
.options noinit klu reltol=1e-5 trtol=1

.control
{points}
.endc
.end
