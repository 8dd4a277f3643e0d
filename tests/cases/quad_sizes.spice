* quad and emitter resistors of a core, sizes as in the design
.subckt mixer_core rfp rfn ifp ifn vcc gnd
XQ3 ifp rfp em3 gnd npn13G2 Nx=8
XQ4 ifn rfn em4 gnd npn13G2 Nx=8
XQ5 ifn rfp em5 gnd npn13G2 Nx=8
XQ6 ifp rfn em6 gnd npn13G2
+ Nx=8
XRE3 em3 tail1 gnd rsil w=4e-6 l=3.286e-6 m=1 b=0
XRE4 em4 tail1 gnd rsil w=4e-6 l=3.286e-6 m=1 b=0
XRE5 em5 tail2 gnd rsil w=4e-6 l=3.286e-6 m=1 b=0
XRE6 em6 tail2 gnd rsil w=4e-6 l=3.286e-6 m=1 b=0
XRL1 vcc ifp gnd rsil w=2e-6 l=78.71e-6 m=1 b=0
.ends
