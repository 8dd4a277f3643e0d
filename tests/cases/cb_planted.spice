** The cb_lc stage with a planted oscillator near 500 GHz: a 10 pH, 10 fF tank with 100 ohm
** of loss and a G element of -40 mS, hung on the base node through 2 fF. The operating
** point is that of cb_lc, and the transient steps of the check are too coarse to let the
** mode grow. Used with cb_pumped.spice, which defines cb_core.

.subckt cb_neg vcc lo vb
xcore col emi base lob loe cb_core
RL vcc col 150
Lb vb bm 0.5n
Rb bm base 40
Rlo lo lob 50
Re loe 0 10
Ce emi em 400f
Le em er 0.574n
Rs er 0 3.8
Ccpl base bn 2f
Lt bn 0 10p
Ct bn 0 10f
Rt bn 0 100
Gneg bn 0 bn 0 -40m
.ends
