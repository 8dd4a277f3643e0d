v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {IF BUFFER, differential emitter followers} -40 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -940 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {iopin.sym} -300 -910 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {iopin.sym} -300 -880 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {iopin.sym} -300 -850 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {iopin.sym} -300 -820 0 0 {name=p5 lab=VB sim_pinnumber=5}
C {iopin.sym} -300 -790 0 0 {name=p6 lab=VCC sim_pinnumber=6}
C {iopin.sym} -300 -760 0 0 {name=p7 lab=GND sim_pinnumber=7}

T {COLLECTOR DROP} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -740 0 0 {name=RC1 w=2e-06 l=64.75e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -770 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -710 0 0 {name=l2 sig_type=std_logic lab=colp}
T {230 ohm: holds V_CE under 1.45 V at 3.6 V and -40 C, range changes included} 20 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -740 0 0 {name=RC2 w=2e-06 l=64.75e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -770 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -710 0 0 {name=l4 sig_type=std_logic lab=coln}
C {sg13g2_pr/cap_cmim.sym} 400 -740 0 0 {name=CC1 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -770 0 0 {name=l5 sig_type=std_logic lab=colp}
C {lab_pin.sym} 400 -710 0 0 {name=l6 sig_type=std_logic lab=GND}
T {1 pF collector bypass} 420 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -740 0 0 {name=CC2 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 -770 0 0 {name=l7 sig_type=std_logic lab=coln}
C {lab_pin.sym} 600 -710 0 0 {name=l8 sig_type=std_logic lab=GND}

T {FOLLOWERS} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -580 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -610 0 0 {name=l9 sig_type=std_logic lab=colp}
C {lab_pin.sym} -20 -580 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -550 0 0 {name=l11 sig_type=std_logic lab=emp}
C {lab_pin.sym} 20 -580 0 0 {name=l12 sig_type=std_logic lab=GND}
T {Nx=4 at 3.4 mA: 1/gm near 8 ohm} 40 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -580 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -610 0 0 {name=l13 sig_type=std_logic lab=coln}
C {lab_pin.sym} 180 -580 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -550 0 0 {name=l15 sig_type=std_logic lab=emn}
C {lab_pin.sym} 220 -580 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 400 -580 0 0 {name=RO1 w=2e-06 l=5.857e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -610 0 0 {name=l17 sig_type=std_logic lab=emp}
C {lab_pin.sym} 400 -550 0 0 {name=l18 sig_type=std_logic lab=OUTP}
T {25 ohm: 65 ohm differential source, return loss over 10 dB} 420 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -580 0 0 {name=RO2 w=2e-06 l=5.857e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -610 0 0 {name=l19 sig_type=std_logic lab=emn}
C {lab_pin.sym} 600 -550 0 0 {name=l20 sig_type=std_logic lab=OUTN}

T {CURRENT SINKS, mirrored from IREF} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -420 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -450 0 0 {name=l21 sig_type=std_logic lab=emp}
C {lab_pin.sym} -20 -420 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 -390 0 0 {name=l37 sig_type=std_logic lab=dsp}
C {lab_pin.sym} 20 -420 0 0 {name=l38 sig_type=std_logic lab=GND}
T {cascodes split the IF level's swing over VCC, temperature and range with the sinks} 20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -420 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -450 0 0 {name=l23 sig_type=std_logic lab=emn}
C {lab_pin.sym} 180 -420 0 0 {name=l39 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 220 -390 0 0 {name=l24 sig_type=std_logic lab=dsn}
C {lab_pin.sym} 220 -420 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -420 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -450 0 0 {name=l25 sig_type=std_logic lab=dsp}
C {lab_pin.sym} 380 -420 0 0 {name=l26 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 -390 0 0 {name=l27 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 420 -420 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 -420 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -450 0 0 {name=l29 sig_type=std_logic lab=dsn}
C {lab_pin.sym} 580 -420 0 0 {name=l30 sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 -390 0 0 {name=l31 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 620 -420 0 0 {name=l32 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 800 -420 0 0 {name=RS1 w=2e-06 l=13.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -450 0 0 {name=l33 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 800 -390 0 0 {name=l34 sig_type=std_logic lab=GND}
T {52 ohm: 3.4 mA at tt} 820 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -420 0 0 {name=RS2 w=2e-06 l=13.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -450 0 0 {name=l35 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 1000 -390 0 0 {name=l36 sig_type=std_logic lab=GND}

T {CASCODE BASE} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -240 0 0 {name=RA w=5e-07 l=314e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l41 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -210 0 0 {name=l42 sig_type=std_logic lab=vbc}
T {0.56 VCC: the sinks keep 0.55 V at 3.0 V and -40 C, the cascodes under 1.25 V at 3.6 V in the linearity range} 20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -240 0 0 {name=RB w=5e-07 l=400e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -270 0 0 {name=l43 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 200 -210 0 0 {name=l44 sig_type=std_logic lab=GND}
T {10 kohm string, 0.33 mA: stiff against both cascodes' base current} 220 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -240 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -270 0 0 {name=l45 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 400 -210 0 0 {name=l46 sig_type=std_logic lab=GND}
