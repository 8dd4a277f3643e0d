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
C {iopin.sym} -300 -730 0 0 {name=p8 lab=VB_BUF sim_pinnumber=8}
C {iopin.sym} -300 -700 0 0 {name=p9 lab=VB_DAC sim_pinnumber=9}
C {iopin.sym} -300 -670 0 0 {name=p10 lab=VCC sim_pinnumber=10}
C {iopin.sym} -300 -640 0 0 {name=p11 lab=GND sim_pinnumber=11}

T {LO REFERENCE from IREF} 0 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -880 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -910 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -880 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -850 0 0 {name=l3 sig_type=std_logic lab=eref}
C {lab_pin.sym} 20 -880 0 0 {name=l4 sig_type=std_logic lab=GND}
T {replica of the LO pair at 1/20 of its current} 40 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -880 0 0 {name=RR w=0.5e-6 l=113e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -910 0 0 {name=l5 sig_type=std_logic lab=eref}
C {lab_pin.sym} 200 -850 0 0 {name=l6 sig_type=std_logic lab=GND}
T {1.6 kohm: copies I*R_EL of the LO pair} 220 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -880 0 0 {name=RINJ w=0.5e-6 l=355.86e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -910 0 0 {name=l7 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 400 -850 0 0 {name=l8 sig_type=std_logic lab=eref}
T {5 kohm: RANGE high lifts the LO standing current about threefold} 420 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -880 0 0 {name=RLO w=0.5e-6 l=34.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -910 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 600 -850 0 0 {name=l10 sig_type=std_logic lab=VB_LO}
C {sg13g2_pr/cap_cmim.sym} 800 -880 0 0 {name=CLO model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 800 -910 0 0 {name=l11 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 800 -850 0 0 {name=l12 sig_type=std_logic lab=GND}
T {500 ohm and 1.4 pF: LO return filter} 820 -910 0 0 0.2 0.2 {}

T {MASTER for buffer, balun and DAC sinks} 0 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -700 0 0 {name=RM1 w=0.5e-6 l=784.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -670 0 0 {name=l14 sig_type=std_logic lab=VB_BUF}
T {11 kohm from VCC: 150 uA} 20 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -700 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -730 0 0 {name=l15 sig_type=std_logic lab=VB_BUF}
C {lab_pin.sym} 180 -700 0 0 {name=l16 sig_type=std_logic lab=VB_BUF}
C {lab_pin.sym} 220 -670 0 0 {name=l17 sig_type=std_logic lab=emaster}
C {lab_pin.sym} 220 -700 0 0 {name=l18 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 400 -700 0 0 {name=RMM w=0.5e-6 l=398.71e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -730 0 0 {name=l19 sig_type=std_logic lab=emaster}
C {lab_pin.sym} 400 -670 0 0 {name=l20 sig_type=std_logic lab=GND}
T {5.6 kohm: 0.85 V, the buffer sinks' emitter drop} 420 -730 0 0 0.2 0.2 {}

T {STACK LADDER, taps follow VCC} 0 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -520 0 0 {name=R1 w=0.5e-6 l=82.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -550 0 0 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -490 0 0 {name=l22 sig_type=std_logic lab=tapcas}
T {VCC - 0.35 V} 20 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -520 0 0 {name=R1C w=0.5e-6 l=82.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -550 0 0 {name=l23 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 200 -490 0 0 {name=l24 sig_type=std_logic lab=tapupper}
T {VCC - 0.7 V} 220 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -520 0 0 {name=R2 w=0.5e-6 l=164.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -550 0 0 {name=l25 sig_type=std_logic lab=tapupper}
C {lab_pin.sym} 400 -490 0 0 {name=l26 sig_type=std_logic lab=VB_RF}
T {VB_RF splits the quad and LO pair V_CE evenly} 420 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -520 0 0 {name=R3 w=0.5e-6 l=23.21e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -550 0 0 {name=l27 sig_type=std_logic lab=VB_RF}
C {lab_pin.sym} 600 -490 0 0 {name=l28 sig_type=std_logic lab=taplower}
C {sg13g2_pr/rsil.sym} 800 -520 0 0 {name=R4 w=0.5e-6 l=225.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -550 0 0 {name=l29 sig_type=std_logic lab=taplower}
C {lab_pin.sym} 800 -490 0 0 {name=l30 sig_type=std_logic lab=ladderfoot}
C {sg13g2_pr/npn13G2.sym} 1000 -520 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -550 0 0 {name=l31 sig_type=std_logic lab=ladderfoot}
C {lab_pin.sym} 980 -520 0 0 {name=l32 sig_type=std_logic lab=ladderfoot}
C {lab_pin.sym} 1020 -490 0 0 {name=l33 sig_type=std_logic lab=ediode}
C {lab_pin.sym} 1020 -520 0 0 {name=l34 sig_type=std_logic lab=GND}
T {foot diode: VB_RF tracks the LO pair's VBE} 1040 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -520 0 0 {name=RD w=1e-6 l=13e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -550 0 0 {name=l35 sig_type=std_logic lab=ediode}
C {lab_pin.sym} 1200 -490 0 0 {name=l36 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1400 -520 0 0 {name=CRF model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1400 -550 0 0 {name=l37 sig_type=std_logic lab=VB_RF}
C {lab_pin.sym} 1400 -490 0 0 {name=l38 sig_type=std_logic lab=GND}

T {CASCODE AND DUMP BASES} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -340 0 0 {name=RCC w=0.5e-6 l=474.93e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -370 0 0 {name=l39 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 0 -310 0 0 {name=l40 sig_type=std_logic lab=VB_CAS}
T {10/3 of RDD: the load row draws 3/10 of the dump row's base current} 20 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -340 0 0 {name=RDD w=0.5e-6 l=141.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -370 0 0 {name=l41 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 200 -310 0 0 {name=l42 sig_type=std_logic lab=VB_DUMP}

T {RANGE TRANSLATOR, common-base input under two cascodes} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -180 0 0 {name=RIN w=0.5e-6 l=355.86e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -210 0 0 {name=l43 sig_type=std_logic lab=transemit}
C {lab_pin.sym} 0 -150 0 0 {name=l44 sig_type=std_logic lab=RANGE}
T {5 kohm: 130 uA out of the pin when it is low} 20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -180 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -210 0 0 {name=l45 sig_type=std_logic lab=translow}
C {lab_pin.sym} 180 -180 0 0 {name=l46 sig_type=std_logic lab=VB_BUF}
C {lab_pin.sym} 220 -150 0 0 {name=l47 sig_type=std_logic lab=transemit}
C {lab_pin.sym} 220 -180 0 0 {name=l48 sig_type=std_logic lab=GND}
T {emitter near 0.8 V: off for a pin above 1 V, on near 0 V, at every corner} 240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -180 0 0 {name=QBL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -210 0 0 {name=l51 sig_type=std_logic lab=translow}
C {lab_pin.sym} 580 -180 0 0 {name=l52 sig_type=std_logic lab=VB_DAC}
C {lab_pin.sym} 620 -150 0 0 {name=l53 sig_type=std_logic lab=ebleed}
C {lab_pin.sym} 620 -180 0 0 {name=l54 sig_type=std_logic lab=GND}
T {20 uA bleed keeps both cascodes conducting when RANGE is high} 640 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -180 0 0 {name=RBL w=0.5e-6 l=427.29e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -210 0 0 {name=l55 sig_type=std_logic lab=ebleed}
C {lab_pin.sym} 800 -150 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 -180 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -210 0 0 {name=l57 sig_type=std_logic lab=transmid}
C {lab_pin.sym} 980 -180 0 0 {name=l58 sig_type=std_logic lab=taplower}
C {lab_pin.sym} 1020 -150 0 0 {name=l59 sig_type=std_logic lab=translow}
C {lab_pin.sym} 1020 -180 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1200 -180 0 0 {name=QJ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -210 0 0 {name=l61 sig_type=std_logic lab=select}
C {lab_pin.sym} 1180 -180 0 0 {name=l62 sig_type=std_logic lab=tapupper}
C {lab_pin.sym} 1220 -150 0 0 {name=l63 sig_type=std_logic lab=transmid}
C {lab_pin.sym} 1220 -180 0 0 {name=l64 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1400 -180 0 0 {name=RSEL w=0.5e-6 l=284.43e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -210 0 0 {name=l65 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1400 -150 0 0 {name=l66 sig_type=std_logic lab=select}
T {4 kohm: select falls about 0.6 V in high gain} 1420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -180 0 0 {name=QCL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -210 0 0 {name=l67 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 -180 0 0 {name=l68 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 1620 -150 0 0 {name=l69 sig_type=std_logic lab=select}
C {lab_pin.sym} 1620 -180 0 0 {name=l70 sig_type=std_logic lab=GND}
T {clamp: select never falls below VCC - 1.15 V, so QJ stays out of saturation} 1640 -240 0 0 0.2 0.2 {}

T {DUMP SELECTOR, VCC-referenced pair} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l71 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} -20 0 0 0 {name=l72 sig_type=std_logic lab=tapcas}
C {lab_pin.sym} 20 30 0 0 {name=l73 sig_type=std_logic lab=seltail}
C {lab_pin.sym} 20 0 0 0 {name=l74 sig_type=std_logic lab=GND}
T {high gain (select low): pulls VB_DUMP 0.2 V under the load row} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l75 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 0 0 0 {name=l76 sig_type=std_logic lab=select}
C {lab_pin.sym} 220 30 0 0 {name=l77 sig_type=std_logic lab=seltail}
C {lab_pin.sym} 220 0 0 0 {name=l78 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QSC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l79 sig_type=std_logic lab=tailres}
C {lab_pin.sym} 380 0 0 0 {name=l80 sig_type=std_logic lab=taplower}
C {lab_pin.sym} 420 30 0 0 {name=l81 sig_type=std_logic lab=sinktop}
C {lab_pin.sym} 420 0 0 0 {name=l82 sig_type=std_logic lab=GND}
T {tail cascode holds the sink under 1.5 V} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -30 0 0 {name=l83 sig_type=std_logic lab=sinktop}
C {lab_pin.sym} 580 0 0 0 {name=l84 sig_type=std_logic lab=VB_DAC}
C {lab_pin.sym} 620 30 0 0 {name=l85 sig_type=std_logic lab=esink}
C {lab_pin.sym} 620 0 0 0 {name=l86 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RST w=0.5e-6 l=75.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l87 sig_type=std_logic lab=esink}
C {lab_pin.sym} 800 30 0 0 {name=l88 sig_type=std_logic lab=GND}
T {100 uA tail, low emitter drop for headroom} 820 -30 0 0 0.2 0.2 {}

T {BALUN AND DAC REPLICAS, fed from VCC} 1000 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 1000 -700 0 0 {name=RBA1 w=0.5e-6 l=1142.29e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -730 0 0 {name=l89 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -670 0 0 {name=l90 sig_type=std_logic lab=VB_BAL}
T {16 kohm: 100 uA into the balun replica} 1020 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -700 0 0 {name=QBA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -730 0 0 {name=l91 sig_type=std_logic lab=VB_BAL}
C {lab_pin.sym} 1180 -700 0 0 {name=l92 sig_type=std_logic lab=VB_BAL}
C {lab_pin.sym} 1220 -670 0 0 {name=l93 sig_type=std_logic lab=ebalun}
C {lab_pin.sym} 1220 -700 0 0 {name=l94 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1400 -700 0 0 {name=RBAE w=1e-6 l=1427.3e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -730 0 0 {name=l95 sig_type=std_logic lab=ebalun}
C {lab_pin.sym} 1400 -670 0 0 {name=l96 sig_type=std_logic lab=GND}
T {10 kohm: 1 V over the balun's 168 ohm tail} 1420 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 -700 0 0 {name=RDA1 w=0.5e-6 l=1142.29e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l97 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 -670 0 0 {name=l98 sig_type=std_logic lab=VB_DAC}
T {16 kohm: 150 uA into the DAC replica} 1620 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -700 0 0 {name=QDR model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1820 -730 0 0 {name=l99 sig_type=std_logic lab=VB_DAC}
C {lab_pin.sym} 1780 -700 0 0 {name=l100 sig_type=std_logic lab=VB_DAC}
C {lab_pin.sym} 1820 -670 0 0 {name=l101 sig_type=std_logic lab=edac}
C {lab_pin.sym} 1820 -700 0 0 {name=l102 sig_type=std_logic lab=GND}
T {Nx=10 against the DAC's Nx=1 units} 1840 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 -700 0 0 {name=RDAE w=0.5e-6 l=57.01e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -730 0 0 {name=l103 sig_type=std_logic lab=edac}
C {lab_pin.sym} 2000 -670 0 0 {name=l104 sig_type=std_logic lab=GND}
T {807 ohm: 0.45 uA units over the DAC's 14.7 kohm tail} 2020 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RSC w=0.5e-6 l=213e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l105 sig_type=std_logic lab=seltail}
C {lab_pin.sym} 1000 30 0 0 {name=l106 sig_type=std_logic lab=tailres}
T {3 kohm: 0.3 V off the tail cascode at 3.6 V} 1020 -30 0 0 0.2 0.2 {}
