v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LO ACTIVE BALUN, limiting differential pair} -40 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=LOP sim_pinnumber=1}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=LON sim_pinnumber=2}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {iopin.sym} -300 -270 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VB sim_pinnumber=5}
C {iopin.sym} -300 -210 0 0 {name=p6 lab=VCC sim_pinnumber=6}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=GND sim_pinnumber=7}

T {TERMINATION AND DC BLOCKS} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RTP w=2e-6 l=13e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=GND}
T {50 ohm a side: 100 ohm differential, 50 ohm common mode} 20 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=RTN w=2e-6 l=13e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 sig_type=std_logic lab=LON}
C {lab_pin.sym} 300 -270 0 0 {name=l4 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CBP model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l5 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 600 -270 0 0 {name=l6 sig_type=std_logic lab=basep}
T {1 pF: 15 ohm at 10.5 GHz} 620 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CBN model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l7 sig_type=std_logic lab=LON}
C {lab_pin.sym} 900 -270 0 0 {name=l8 sig_type=std_logic lab=basen}
C {sg13g2_pr/rsil.sym} 1200 -300 0 0 {name=RBP w=0.5e-6 l=70e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 -270 0 0 {name=l10 sig_type=std_logic lab=basep}
T {1 kohm: 40 times the 25 ohm source seen by each base} 1220 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 -300 0 0 {name=RBN w=0.5e-6 l=70e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -330 0 0 {name=l11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1500 -270 0 0 {name=l12 sig_type=std_logic lab=basen}

T {PAIR AND LOADS} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -150 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -120 0 0 {name=l14 sig_type=std_logic lab=basep}
C {lab_pin.sym} 20 -90 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -120 0 0 {name=l16 sig_type=std_logic lab=GND}
T {Nx=3: 8.7 mA peaks at fast_cold stay under 3 mA per Nx} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 320 -150 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 -120 0 0 {name=l18 sig_type=std_logic lab=basen}
C {lab_pin.sym} 320 -90 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -120 0 0 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 600 -120 0 0 {name=RMC w=4e-6 l=94.7e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -90 0 0 {name=l22 sig_type=std_logic lab=GND}
T {R_mc 168 ohm: 5 mA at tt. No C_mc, a tail capacitor cost phase balance} 620 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -120 0 0 {name=RLP w=2e-6 l=50.1e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -150 0 0 {name=l23 sig_type=std_logic lab=loadtop}
C {lab_pin.sym} 900 -90 0 0 {name=l24 sig_type=std_logic lab=OUTP}
T {180 ohm: 0.34 V at the core bases at -6 dBm, slow_hot} 920 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -120 0 0 {name=RLN w=2e-6 l=50.1e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -150 0 0 {name=l25 sig_type=std_logic lab=loadtop}
C {lab_pin.sym} 1200 -90 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rsil.sym} 1500 -120 0 0 {name=RTOP w=4e-6 l=130e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -150 0 0 {name=l27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1500 -90 0 0 {name=l28 sig_type=std_logic lab=loadtop}
T {230 ohm shared drop keeps V_CE under 1.41 V at 3.6 V. The on side saturates lightly at 3.0 V and +6 dBm} 1520 -150 0 0 0.2 0.2 {}
