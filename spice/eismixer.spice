* eismixer top level, hand-written above the xschem leaves

.include ind_q10.spice
.include wire_loads.spice

.subckt eismixer RFP RFN LOP LON IFP IFN IREF RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCC GND
xbalun LOP LON lo_p lo_n vb_bal vb_mirror VCC GND lo_balun
xcore RFP RFN lo_p lo_n if_p if_n ls1 ls2 vb_lo vb_rf vb_cas vb_dump vb_mirror vb_tailx trim_p trim_n VCC GND mixer_core
xbuffer if_p if_n IFP IFN vb_mirror VCC GND if_buffer
xbias IREF RANGE vb_lo vb_rf vb_cas vb_dump vb_bal vb_mirror vb_dac vb_tailx VCC GND bias
xdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_p trim_n vb_dac VCC GND trim_dac

* stabilising inductors, off the drawn core
xlstab1 ls1 GND ind_q10 l=0.75n f0=4e9
xlstab2 ls2 GND ind_q10 l=0.75n f0=4e9

xwires RFP RFN lo_p lo_n if_p if_n IFP IFN ls1 ls2 trim_p trim_n GND wire_loads
.ends
