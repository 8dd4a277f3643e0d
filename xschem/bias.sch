v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND RANGE SWITCH} -40 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -940 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {iopin.sym} -300 -910 0 0 {name=p2 lab=RANGE sim_pinnumber=2}
C {iopin.sym} -300 -880 0 0 {name=p3 lab=VB_LO sim_pinnumber=3}
C {iopin.sym} -300 -850 0 0 {name=p4 lab=VB_RF sim_pinnumber=4}
C {iopin.sym} -300 -820 0 0 {name=p5 lab=VB_CAS sim_pinnumber=5}
C {iopin.sym} -300 -790 0 0 {name=p6 lab=VB_DUMP sim_pinnumber=6}
C {iopin.sym} -300 -760 0 0 {name=p7 lab=VB_BAL sim_pinnumber=7}
C {iopin.sym} -300 -730 0 0 {name=p8 lab=VB_MIRROR sim_pinnumber=8}
C {iopin.sym} -300 -700 0 0 {name=p9 lab=VB_DAC sim_pinnumber=9}
C {iopin.sym} -300 -670 0 0 {name=p10 lab=VB_TAILX sim_pinnumber=10}
C {iopin.sym} -300 -640 0 0 {name=p11 lab=VCC sim_pinnumber=11}
C {iopin.sym} -300 -610 0 0 {name=p12 lab=GND sim_pinnumber=12}

T {MASTER from IREF, cascoded, with a helper} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -740 0 0 {name=QRC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -770 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -740 0 0 {name=l2 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 20 -710 0 0 {name=l3 sig_type=std_logic lab=ercas}
C {lab_pin.sym} 20 -740 0 0 {name=l4 sig_type=std_logic lab=GND}
T {cascode: holds the master under 1.5 V, pin near 1.85 V} 40 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -740 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -770 0 0 {name=l5 sig_type=std_logic lab=ercas}
C {lab_pin.sym} 180 -740 0 0 {name=l6 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 220 -710 0 0 {name=l7 sig_type=std_logic lab=er}
C {lab_pin.sym} 220 -740 0 0 {name=l8 sig_type=std_logic lab=GND}
T {master: IREF at 0.1 mA per Nx} 240 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -740 0 0 {name=RR w=5e-07 l=177.3e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -770 0 0 {name=l9 sig_type=std_logic lab=er}
C {lab_pin.sym} 400 -710 0 0 {name=l10 sig_type=std_logic lab=GND}
T {2.5 kohm: 0.25 V, the emitter drop every sink copies} 420 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -740 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -770 0 0 {name=l11 sig_type=std_logic lab=hc}
C {lab_pin.sym} 580 -740 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 -710 0 0 {name=l13 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 620 -740 0 0 {name=l14 sig_type=std_logic lab=GND}
T {helper: feeds every sink's base current} 640 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -740 0 0 {name=RHP w=5e-07 l=1427e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -770 0 0 {name=l15 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 800 -710 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 -740 0 0 {name=CM model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1000 -770 0 0 {name=l17 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 1000 -710 0 0 {name=l18 sig_type=std_logic lab=GND}
T {1.4 pF} 1020 -800 0 0 0.2 0.2 {}

T {HELPER RAIL, two diodes} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -580 0 0 {name=RHC w=5e-07 l=141.6e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -610 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -550 0 0 {name=l20 sig_type=std_logic lab=hc}
T {2 kohm: 0.6 mA, hc sits at 2 VBE at any VCC} 20 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -580 0 0 {name=QHD1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 -610 0 0 {name=l21 sig_type=std_logic lab=hc}
C {lab_pin.sym} 180 -580 0 0 {name=l22 sig_type=std_logic lab=hc}
C {lab_pin.sym} 220 -550 0 0 {name=l23 sig_type=std_logic lab=hd}
C {lab_pin.sym} 220 -580 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -580 0 0 {name=QHD2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -610 0 0 {name=l25 sig_type=std_logic lab=hd}
C {lab_pin.sym} 380 -580 0 0 {name=l26 sig_type=std_logic lab=hd}
C {lab_pin.sym} 420 -550 0 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 -580 0 0 {name=l28 sig_type=std_logic lab=GND}

T {LADDER, taps follow VCC} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -420 0 0 {name=R1 w=5e-07 l=28.39e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -390 0 0 {name=l30 sig_type=std_logic lab=tapcas}
T {carries the selector's 0.6 mA in both ranges: VCC - VB_CAS near 0.35 V} 20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -420 0 0 {name=R2 w=5e-07 l=113e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -450 0 0 {name=l31 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 200 -390 0 0 {name=l32 sig_type=std_logic lab=VB_RF}
T {VB_RF splits the quad and LO pair V_CE} 220 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -420 0 0 {name=R3 w=5e-07 l=34.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -450 0 0 {name=l33 sig_type=std_logic lab=VB_RF}
C {lab_pin.sym} 400 -390 0 0 {name=l34 sig_type=std_logic lab=VB_BAL}
C {sg13g2_pr/rsil.sym} 600 -420 0 0 {name=R4 w=5e-07 l=57.64e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -450 0 0 {name=l35 sig_type=std_logic lab=VB_BAL}
C {lab_pin.sym} 600 -390 0 0 {name=l36 sig_type=std_logic lab=tapmid}
C {sg13g2_pr/rsil.sym} 800 -420 0 0 {name=R4B w=5e-07 l=57.64e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -450 0 0 {name=l37 sig_type=std_logic lab=tapmid}
C {lab_pin.sym} 800 -390 0 0 {name=l38 sig_type=std_logic lab=VB_LO}
C {sg13g2_pr/npn13G2.sym} 1000 -420 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -450 0 0 {name=l39 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 980 -420 0 0 {name=l40 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 1020 -390 0 0 {name=l41 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1020 -420 0 0 {name=l42 sig_type=std_logic lab=GND}
T {foot diode: VB_LO tracks the LO pair's VBE} 1040 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -420 0 0 {name=RD w=5e-07 l=180.9e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -450 0 0 {name=l43 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1200 -390 0 0 {name=l44 sig_type=std_logic lab=GND}
T {0.6 V: the tail's emitter drop and V_CE} 1220 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -420 0 0 {name=CRF model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1400 -450 0 0 {name=l45 sig_type=std_logic lab=VB_RF}
C {lab_pin.sym} 1400 -390 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1600 -420 0 0 {name=CLO model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1600 -450 0 0 {name=l47 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 1600 -390 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1800 -420 0 0 {name=RCC w=5e-07 l=117.74e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -450 0 0 {name=l49 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 1800 -390 0 0 {name=l50 sig_type=std_logic lab=VB_CAS}
T {10/3 of RDD: load and dump bases drop alike in the linearity range. RDD is 500 ohm with a 0.6 mA selector because the load share follows VB_DUMP - VB_CAS exponentially, so the 0.3 V step into the core's 1.4 pF must settle to a few mV within the 5 ns range change} 1820 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 -420 0 0 {name=RDD w=5e-07 l=34.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -450 0 0 {name=l51 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 2000 -390 0 0 {name=l52 sig_type=std_logic lab=VB_DUMP}

T {SWITCHED TAIL LINE, linearity range only} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -260 0 0 {name=RU w=5e-07 l=2142e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l53 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -230 0 0 {name=l54 sig_type=std_logic lab=ux}
T {no capacitor on ux or VB_TAILX: the dump line turns off fast, so the tail must fall as fast or R_L takes the linearity tail on the way back to high gain} 220 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -260 0 0 {name=QDX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -290 0 0 {name=l57 sig_type=std_logic lab=ux}
C {lab_pin.sym} 380 -260 0 0 {name=l58 sig_type=std_logic lab=ux}
C {lab_pin.sym} 420 -230 0 0 {name=l59 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 420 -260 0 0 {name=l60 sig_type=std_logic lab=GND}
T {ux one VBE over VB_MIRROR} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -260 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -290 0 0 {name=l61 sig_type=std_logic lab=hc}
C {lab_pin.sym} 580 -260 0 0 {name=l62 sig_type=std_logic lab=ux}
C {lab_pin.sym} 620 -230 0 0 {name=l63 sig_type=std_logic lab=VB_TAILX}
C {lab_pin.sym} 620 -260 0 0 {name=l64 sig_type=std_logic lab=GND}
T {follower: VB_TAILX copies VB_MIRROR} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -260 0 0 {name=RF3 w=5e-07 l=284.4e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -290 0 0 {name=l65 sig_type=std_logic lab=VB_TAILX}
C {lab_pin.sym} 800 -230 0 0 {name=l66 sig_type=std_logic lab=dl1}
T {RF3 into RD lifts VB_LO for the larger tail VBE in the linearity range; in high gain holds QT2 base near 0.6 V and the follower under 1.4 V; 4 kohm so that the tail line falls with the dump line} 820 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -260 0 0 {name=QTU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -290 0 0 {name=l69 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1180 -260 0 0 {name=l70 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 1220 -230 0 0 {name=l71 sig_type=std_logic lab=tuemit}
C {lab_pin.sym} 1220 -260 0 0 {name=l72 sig_type=std_logic lab=GND}
T {common base: pulls ux down while RANGE is low} 1240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -260 0 0 {name=RINU w=5e-07 l=355.9e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -290 0 0 {name=l73 sig_type=std_logic lab=tuemit}
C {lab_pin.sym} 1400 -230 0 0 {name=l74 sig_type=std_logic lab=RANGE}
C {sg13g2_pr/npn13G2.sym} 1600 -260 0 0 {name=QCU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -290 0 0 {name=l75 sig_type=std_logic lab=tapmid}
C {lab_pin.sym} 1580 -260 0 0 {name=l76 sig_type=std_logic lab=tapmid}
C {lab_pin.sym} 1620 -230 0 0 {name=l77 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1620 -260 0 0 {name=l78 sig_type=std_logic lab=GND}
T {clamp: ux stays near 1 V, QTU out of saturation} 1640 -320 0 0 0.2 0.2 {}

T {RANGE TRANSLATOR, common-base input under two cascodes} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=RIN w=5e-07 l=355.9e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l79 sig_type=std_logic lab=transemit}
C {lab_pin.sym} 0 -70 0 0 {name=l80 sig_type=std_logic lab=RANGE}
T {5 kohm: about 120 uA out of the pin when it is low} 20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -130 0 0 {name=l81 sig_type=std_logic lab=translow}
C {lab_pin.sym} 180 -100 0 0 {name=l82 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 220 -70 0 0 {name=l83 sig_type=std_logic lab=transemit}
C {lab_pin.sym} 220 -100 0 0 {name=l84 sig_type=std_logic lab=GND}
T {emitter near 0.7 V: off for a pin above 1 V} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=QBL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -130 0 0 {name=l85 sig_type=std_logic lab=translow}
C {lab_pin.sym} 380 -100 0 0 {name=l86 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 420 -70 0 0 {name=l87 sig_type=std_logic lab=ebleed}
C {lab_pin.sym} 420 -100 0 0 {name=l88 sig_type=std_logic lab=GND}
T {20 uA bleed keeps both cascodes conducting} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -100 0 0 {name=RBL w=5e-07 l=891.6e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l89 sig_type=std_logic lab=ebleed}
C {lab_pin.sym} 600 -70 0 0 {name=l90 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -130 0 0 {name=l91 sig_type=std_logic lab=transmid}
C {lab_pin.sym} 780 -100 0 0 {name=l92 sig_type=std_logic lab=VB_BAL}
C {lab_pin.sym} 820 -70 0 0 {name=l93 sig_type=std_logic lab=translow}
C {lab_pin.sym} 820 -100 0 0 {name=l94 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=QJ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -130 0 0 {name=l95 sig_type=std_logic lab=select}
C {lab_pin.sym} 980 -100 0 0 {name=l96 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 1020 -70 0 0 {name=l97 sig_type=std_logic lab=transmid}
C {lab_pin.sym} 1020 -100 0 0 {name=l98 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1200 -100 0 0 {name=RSEL w=5e-07 l=427.3e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l99 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1200 -70 0 0 {name=l100 sig_type=std_logic lab=select}
T {6 kohm: select falls 0.7 V in high gain} 1220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -100 0 0 {name=QCL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -130 0 0 {name=l101 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 -100 0 0 {name=l102 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 1420 -70 0 0 {name=l103 sig_type=std_logic lab=select}
C {lab_pin.sym} 1420 -100 0 0 {name=l104 sig_type=std_logic lab=GND}
T {clamp: select no lower than tapcas - VBE} 1440 -160 0 0 0.2 0.2 {}

T {DUMP SELECTOR, VCC-referenced pair} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 30 0 0 {name=l105 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} -20 60 0 0 {name=l106 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 20 90 0 0 {name=l107 sig_type=std_logic lab=seltail}
C {lab_pin.sym} 20 60 0 0 {name=l108 sig_type=std_logic lab=GND}
T {high gain: pulls VB_DUMP 0.3 V under the load row} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 60 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 30 0 0 {name=l109 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 180 60 0 0 {name=l110 sig_type=std_logic lab=select}
C {lab_pin.sym} 220 90 0 0 {name=l111 sig_type=std_logic lab=seltail}
C {lab_pin.sym} 220 60 0 0 {name=l112 sig_type=std_logic lab=GND}
T {linearity range: the same current from tapcas, so R1 drops alike} 240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=QSC model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 420 30 0 0 {name=l113 sig_type=std_logic lab=sinktop}
C {lab_pin.sym} 380 60 0 0 {name=l114 sig_type=std_logic lab=VB_BAL}
C {lab_pin.sym} 420 90 0 0 {name=l115 sig_type=std_logic lab=esc}
C {lab_pin.sym} 420 60 0 0 {name=l116 sig_type=std_logic lab=GND}
T {tail cascode} 440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 60 0 0 {name=RSC w=5e-07 l=34.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 30 0 0 {name=l117 sig_type=std_logic lab=seltail}
C {lab_pin.sym} 600 90 0 0 {name=l118 sig_type=std_logic lab=sinktop}
C {sg13g2_pr/npn13G2.sym} 800 60 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 820 30 0 0 {name=l119 sig_type=std_logic lab=esc}
C {lab_pin.sym} 780 60 0 0 {name=l120 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 820 90 0 0 {name=l121 sig_type=std_logic lab=esink}
C {lab_pin.sym} 820 60 0 0 {name=l122 sig_type=std_logic lab=GND}
T {0.6 mA, six master copies} 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 60 0 0 {name=RST w=5e-07 l=28.47e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 30 0 0 {name=l123 sig_type=std_logic lab=esink}
C {lab_pin.sym} 1000 90 0 0 {name=l124 sig_type=std_logic lab=GND}

T {DAC LINE} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=RDAC w=5e-07 l=123.7e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l125 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 0 250 0 0 {name=l126 sig_type=std_logic lab=VB_DAC}
T {0.175 V under VB_MIRROR: the DAC replica's level} 20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 220 0 0 {name=QDD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 190 0 0 {name=l127 sig_type=std_logic lab=VB_DAC}
C {lab_pin.sym} 180 220 0 0 {name=l128 sig_type=std_logic lab=VB_MIRROR}
C {lab_pin.sym} 220 250 0 0 {name=l129 sig_type=std_logic lab=edd}
C {lab_pin.sym} 220 220 0 0 {name=l130 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 400 220 0 0 {name=RDDE w=5e-07 l=177.3e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 190 0 0 {name=l131 sig_type=std_logic lab=edd}
C {lab_pin.sym} 400 250 0 0 {name=l132 sig_type=std_logic lab=GND}
