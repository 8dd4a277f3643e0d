* lumped inductor with Q = 10 at f0 (series R = 2 pi f0 L / 10)
.subckt ind_q10 a b l=1n f0=4e9
lseries a mid {l}
rseries mid b {6.2832*f0*l/10}
.ends
