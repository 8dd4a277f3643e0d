* two-level hierarchy for the flattener and the V_CE scan
.subckt pair a b tail gnd
xqa a inb tail gnd npn13G2 Nx=2
xqb b inb tail gnd npn13G2 Nx=2
xr inb gnd gnd rsil w=1e-6 l=10e-6 m=1 b=0
.ends
.subckt top out1 out2 vcc gnd
xp out1 out2 mid gnd pair
xsink mid vcc gnd gnd npn13G2 Nx=4
.ends
xdut o1 o2 vcc 0 top
