* a cut-down mixer core for the noise grouping: one quad device, its R_E, R_B split in two
* segments as extraction leaves it, R_L and a cascode
.subckt mixer_core RFP IFP VB_RF TRIMP VCC GND
X1 net_n1_2 VB_RF GND rsil l=47u w=0.5u
X2 net_n1_2 TRIMP GND rsil l=47u w=0.5u
X3 tail1 em3 GND rsil l=3u w=4u
X4 IFP VCC GND rsil l=39u w=2u
XQ3 col3 TRIMP em3 GND npn13g2 nx=8
X5 IFP VB_CAS col3 GND npn13g2 nx=1
X6 RFP TRIMP cap_cmim l=26u w=26u
.ends mixer_core
xdut rfp ifp vbrf trimp vcc 0 eismixer_stub
