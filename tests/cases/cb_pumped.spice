** Tiny emitter-pumped common-base stage, the test case of eismixer.pumped.
** Q1 is a common-base stage (base through an inductive bias line); its emitter node
** emi is pumped by Q2, whose base is driven by the LO. Two variants of the shared
** emitter node: a plain capacitor to ground (cb_cap) and a series L-C (Q of 10)
** to ground (cb_lc).

.subckt cb_core col emi base lob loe
XQ1 col base emi GND npn13G2 Nx=4
XQ2 emi lob loe GND npn13G2 Nx=4
.ends

.subckt cb_cap vcc lo vb
xcore col emi base lob loe cb_core
RL vcc col 150
Lb vb bm 0.5n
Rb bm base 40
Rlo lo lob 50
Re loe 0 10
Ce emi 0 400f
.ends

.subckt cb_lc vcc lo vb
xcore col emi base lob loe cb_core
RL vcc col 150
Lb vb bm 0.5n
Rb bm base 40
Rlo lo lob 50
Re loe 0 10
Ce emi em 400f
Le em er 0.574n
Rs er 0 3.8
.ends
