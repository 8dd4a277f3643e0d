* eismixer top level, hand-written above the xschem leaves

.include ind_q10.spice
.include wire_loads.spice

.subckt eismixer RFP RFN LOP LON IFP IFN IREF RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCC GND
xbalun LOP LON lo_p lo_n vb_bal vb_mirror VCC GND lo_balun
xcore rf_bp rf_bn lo_p lo_n if_p if_n ls1 ls2 vb_lo vb_rf vb_cas vb_dump vb_mirror vb_tailx trim_p trim_n VCC GND mixer_core
xbuffer if_p if_n IFP IFN vb_mirror VCC GND if_buffer
xbias IREF RANGE vb_lo vb_rf vb_cas vb_dump vb_bal vb_mirror vb_dac vb_tailx VCC GND bias
xdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_p trim_n vb_dac VCC GND trim_dac

* stabilising inductors, off the drawn core
xlstab1 ls1 GND ind_q10 l=0.75n f0=4e9
xlstab2 ls2 GND ind_q10 l=0.75n f0=4e9

* RF MATCH
* The shunt L tunes out the core's 102 to 126 fF (corner, range and LO drive) and the series
* cmim steps its 0.8 to 1.5 kohm down to 100 ohm differential. The padding rsil lowers the
* loaded Q so that the 10 dB window spans that spread with cmim at +-10 % and L at +-5 %.
xcmatchp RFP rf_bp cap_cmim w=12.0e-6 l=12.0e-6 m=1
xcmatchn RFN rf_bn cap_cmim w=12.0e-6 l=12.0e-6 m=1
xrpadp rf_bp GND GND rsil w=0.5e-6 l=28.4e-6 m=1 b=0
xrpadn rf_bn GND GND rsil w=0.5e-6 l=28.4e-6 m=1 b=0
* Centre-tapped shunt L, 0.98 nH across the lines. The lumped halves carry no mutual
* coupling, so a drawn spiral must give 0.98 nH differential with its own coupling. The
* tap's rsil makes the common mode resistive for a source that leaves it open, and gives
* the nodes between the cmims their DC path.
xlmatchp rf_bp rf_ct ind_q10 l=0.49n f0=12e9
xlmatchn rf_bn rf_ct ind_q10 l=0.49n f0=12e9
xrtap rf_ct GND GND rsil w=0.5e-6 l=21.5e-6 m=1 b=0
xmatchwires rf_bp rf_bn GND match_wires

xwires RFP RFN lo_p lo_n if_p if_n IFP IFN ls1 ls2 trim_p trim_n GND wire_loads
.ends
