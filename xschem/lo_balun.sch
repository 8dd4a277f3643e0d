v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LO ACTIVE BALUN, limiting differential pair} -40 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -940 0 0 {name=p1 lab=LOP sim_pinnumber=1}
C {iopin.sym} -300 -910 0 0 {name=p2 lab=LON sim_pinnumber=2}
C {iopin.sym} -300 -880 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {iopin.sym} -300 -850 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {iopin.sym} -300 -820 0 0 {name=p5 lab=VB sim_pinnumber=5}
C {iopin.sym} -300 -790 0 0 {name=p6 lab=VBT sim_pinnumber=6}
C {iopin.sym} -300 -760 0 0 {name=p7 lab=VCC sim_pinnumber=7}
C {iopin.sym} -300 -730 0 0 {name=p8 lab=GND sim_pinnumber=8}

T {TERMINATION AND DC BLOCKS} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -740 0 0 {name=RTP w=2e-06 l=13e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -770 0 0 {name=l1 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 -710 0 0 {name=l2 sig_type=std_logic lab=GND}
T {50 ohm a side: 100 ohm differential, 50 ohm common mode} 20 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -740 0 0 {name=RTN w=2e-06 l=13e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -770 0 0 {name=l3 sig_type=std_logic lab=LON}
C {lab_pin.sym} 200 -710 0 0 {name=l4 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 -740 0 0 {name=CBP model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -770 0 0 {name=l5 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 400 -710 0 0 {name=l6 sig_type=std_logic lab=basep}
T {1 pF: 15 ohm at 10.5 GHz} 420 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -740 0 0 {name=CBN model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 -770 0 0 {name=l7 sig_type=std_logic lab=LON}
C {lab_pin.sym} 600 -710 0 0 {name=l8 sig_type=std_logic lab=basen}
C {sg13g2_pr/rsil.sym} 800 -740 0 0 {name=RBP w=5e-07 l=70.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -770 0 0 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 800 -710 0 0 {name=l10 sig_type=std_logic lab=basep}
T {1 kohm: 40 times the 25 ohm source seen by each base} 820 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -740 0 0 {name=RBN w=5e-07 l=70.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -770 0 0 {name=l11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 -710 0 0 {name=l12 sig_type=std_logic lab=basen}

T {PAIR AND LOADS} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -580 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -610 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -580 0 0 {name=l14 sig_type=std_logic lab=basep}
C {lab_pin.sym} 20 -550 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -580 0 0 {name=l16 sig_type=std_logic lab=GND}
T {Nx=3: 3.3 mA at tt, 5 mA at fast_cold} 40 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -580 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 220 -610 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 -580 0 0 {name=l18 sig_type=std_logic lab=basen}
C {lab_pin.sym} 220 -550 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -580 0 0 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 400 -580 0 0 {name=RMC w=4e-06 l=33e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -610 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 -550 0 0 {name=l22 sig_type=std_logic lab=sink}
T {R_mc 60 ohm: the resistive common-mode impedance at the LO} 420 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -580 0 0 {name=CMC model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 -610 0 0 {name=l23 sig_type=std_logic lab=sink}
C {lab_pin.sym} 600 -550 0 0 {name=l24 sig_type=std_logic lab=GND}
T {1.4 pF: holds the sink node at LO ground} 620 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -580 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 -610 0 0 {name=l25 sig_type=std_logic lab=sink}
C {lab_pin.sym} 780 -580 0 0 {name=l26 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 820 -550 0 0 {name=l27 sig_type=std_logic lab=es}
C {lab_pin.sym} 820 -580 0 0 {name=l28 sig_type=std_logic lab=GND}
T {DC current mirrored from IREF; VB follows VCC, so the pair's V_CE does not} 840 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -580 0 0 {name=RS w=4e-06 l=27.29e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -610 0 0 {name=l29 sig_type=std_logic lab=es}
C {lab_pin.sym} 1000 -550 0 0 {name=l30 sig_type=std_logic lab=GND}
T {50 ohm: the master's 0.25 V less the density step} 1020 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -580 0 0 {name=RLP w=2e-06 l=50.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -610 0 0 {name=l31 sig_type=std_logic lab=loadtop}
C {lab_pin.sym} 1200 -550 0 0 {name=l32 sig_type=std_logic lab=OUTP}
T {180 ohm: 0.3 V a side at the core's LO bases, limited} 1220 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -580 0 0 {name=RLN w=2e-06 l=50.14e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -610 0 0 {name=l33 sig_type=std_logic lab=loadtop}
C {lab_pin.sym} 1400 -550 0 0 {name=l34 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rsil.sym} 1600 -580 0 0 {name=RTOP w=4e-06 l=124.4e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -610 0 0 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 -550 0 0 {name=l36 sig_type=std_logic lab=loadtop}
T {220 ohm shared drop holds the pair's V_CE under 1.5 V at fast_cold} 1620 -640 0 0 0.2 0.2 {}
