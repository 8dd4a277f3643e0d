v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {IF BUFFER, differential emitter followers} -40 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {iopin.sym} -300 -270 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VB sim_pinnumber=5}
C {iopin.sym} -300 -210 0 0 {name=p6 lab=VCC sim_pinnumber=6}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=GND sim_pinnumber=7}

T {COLLECTOR DROP} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RC1 w=2e-6 l=61.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=colp}
T {220 ohm: holds V_CE under 1.5 V with the IF and LO ripple at 3.6 V and -40 C} 20 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=RC2 w=2e-6 l=61.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 -270 0 0 {name=l4 sig_type=std_logic lab=coln}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CC1 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l5 sig_type=std_logic lab=colp}
C {lab_pin.sym} 600 -270 0 0 {name=l6 sig_type=std_logic lab=GND}
T {1 pF collector bypass} 620 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CC2 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l7 sig_type=std_logic lab=coln}
C {lab_pin.sym} 900 -270 0 0 {name=l8 sig_type=std_logic lab=GND}

T {FOLLOWERS} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -150 0 0 {name=l9 sig_type=std_logic lab=colp}
C {lab_pin.sym} -20 -120 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -90 0 0 {name=l11 sig_type=std_logic lab=emp}
C {lab_pin.sym} 20 -120 0 0 {name=l12 sig_type=std_logic lab=GND}
T {Nx=4 at 4 mA: 1/gm near 7 ohm} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -150 0 0 {name=l13 sig_type=std_logic lab=coln}
C {lab_pin.sym} 280 -120 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -90 0 0 {name=l15 sig_type=std_logic lab=emn}
C {lab_pin.sym} 320 -120 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 600 -120 0 0 {name=RO1 w=2e-6 l=5.86e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l17 sig_type=std_logic lab=emp}
C {lab_pin.sym} 600 -90 0 0 {name=l18 sig_type=std_logic lab=OUTP}
T {25 ohm: 65 ohm differential source, return loss over 10 dB} 620 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -120 0 0 {name=RO2 w=2e-6 l=5.86e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -150 0 0 {name=l19 sig_type=std_logic lab=emn}
C {lab_pin.sym} 900 -90 0 0 {name=l20 sig_type=std_logic lab=OUTN}

T {CURRENT SINKS} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 50 0 0 {name=l21 sig_type=std_logic lab=emp}
C {lab_pin.sym} -20 80 0 0 {name=l22 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 110 0 0 {name=l23 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 20 80 0 0 {name=l24 sig_type=std_logic lab=GND}
T {0.8 V on the emitter resistor keeps the sink V_CE low} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 80 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 50 0 0 {name=l25 sig_type=std_logic lab=emn}
C {lab_pin.sym} 280 80 0 0 {name=l26 sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 110 0 0 {name=l27 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 320 80 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 600 80 0 0 {name=RS1 w=2e-6 l=55.9e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 50 0 0 {name=l29 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 600 110 0 0 {name=l30 sig_type=std_logic lab=GND}
T {200 ohm: 4 mA from the master bias} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 80 0 0 {name=RS2 w=2e-6 l=55.9e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 50 0 0 {name=l31 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 900 110 0 0 {name=l32 sig_type=std_logic lab=GND}
