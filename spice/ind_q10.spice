* lumped inductor with Q = 10 at f0 (series R = 2 pi f0 L / 10)
* ind_tol is the tolerance of an EM-modelled spiral. Runs of the tolerance set ind_shift to
* -1 or +1, which moves every ind_q10 by that many tolerances; the loss stays at its nominal.
.param ind_tol=0.05 ind_shift=0
.subckt ind_q10 a b l=1n f0=4e9
lseries a mid {l*(1+ind_shift*ind_tol)}
rseries mid b {6.2832*f0*l/10}
.ends
