v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TRIM DAC, binary-weighted unit sinks steered between OUTP and OUTN} -700 -1400 0 0 0.4 0.4 {}
T {RTOP, RMID: 35 uA, HREF 0.4 V under VCC, VHI tracks VCC like the RF bias} -70 -1210 0 0 0.2 0.2 {}
T {QD1, QD2: two VBE under the string} -80 -980 0 0 0.2 0.2 {}
T {QF: VHI follower, VCE near 1.2 V at any VCC} 340 -1100 0 0 0.2 0.2 {}
T {RREF: VREF 0.2 to 0.28 V below VHI, at least 7 VT of steering margin} 730 -1210 0 0 0.2 0.2 {}
T {RMID2A, RMID2B: the S nodes sit near VB_RF - 1 V} 730 -1090 0 0 0.2 0.2 {}
T {RTH: 0.45 to 0.6 V over QDT is the pin threshold, well inside 0 to 1.08 V} 730 -970 0 0 0.2 0.2 {}
T {QDT: VBE under the translator bases} 720 -860 0 0 0.2 0.2 {}
T {RL: 1.08 (RIN + 1k) swings X twice the VREF step} -70 -610 0 0 0.2 0.2 {}
T {QT: common base, on when the pin is low} -80 -500 0 0 0.2 0.2 {}
T {QTC: X settles slower than TE after a falling pin, so this cascode holds QT under 1 V} 40 -560 0 0 0.2 0.2 {}
T {RIN: sets about 20 uA into the pin when low, none when high} -70 -370 0 0 0.2 0.2 {}
T {QP, QN: Nx=1 steering pair, at most 11 uA} 140 -260 0 0 0.2 0.2 {}
T {bit 0: 1 x 0.68 uA units, one instance each for its own mismatch draw} -700 -20 0 0 0.2 0.2 {}
T {bit 1: 2 x 0.68 uA units, one instance each for its own mismatch draw} -700 140 0 0 0.2 0.2 {}
T {bit 2: 4 x 0.68 uA units, one instance each for its own mismatch draw} -700 300 0 0 0.2 0.2 {}
T {bit 3: 8 x 0.68 uA units, one instance each for its own mismatch draw} -700 460 0 0 0.2 0.2 {}
T {bit 4: 16 x 0.68 uA units, one instance each for its own mismatch draw} -700 620 0 0 0.2 0.2 {}
T {fixed unit, always on OUTN} -700 780 0 0 0.2 0.2 {}
T {QCF: cascode holds the fixed unit VCE} 100 720 0 0 0.2 0.2 {}
T {RTAIL: 0.21 V at 21.6 uA, all 32 units always on, pairs with the VB replica; 1.5 times the first full scale for the linearity range's spread} 330 790 0 0 0.2 0.2 {}
T {RISO: 5k keeps the DAC off the RF bases, 0.11 V drop at full scale} 730 790 0 0 0.2 0.2 {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=TRIM0 sim_pinnumber=1}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=TRIM1 sim_pinnumber=2}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=TRIM2 sim_pinnumber=3}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=TRIM3 sim_pinnumber=4}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=TRIM4 sim_pinnumber=5}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=OUTP sim_pinnumber=6}
C {opin.sym} -400 -960 0 0 {name=p7 lab=OUTN sim_pinnumber=7}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=VB sim_pinnumber=8}
C {iopin.sym} -400 -880 0 0 {name=p9 lab=VCC sim_pinnumber=9}
C {iopin.sym} -400 -840 0 0 {name=p10 lab=GND sim_pinnumber=10}
C {sg13g2_pr/rsil.sym} -100 -1200 0 0 {name=RTOP w=5e-07 l=0.0008559 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -1230 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -100 -1170 0 0 {name=l2 sig_type=std_logic lab=HREF}
C {sg13g2_pr/rsil.sym} -100 -1080 0 0 {name=RMID w=5e-07 l=0.00257 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -1110 0 0 {name=l3 sig_type=std_logic lab=HREF}
C {lab_pin.sym} -100 -1050 0 0 {name=l4 sig_type=std_logic lab=DTOP}
C {sg13g2_pr/npn13G2.sym} -120 -960 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -990 0 0 {name=l5 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} -140 -960 0 0 {name=l6 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} -100 -930 0 0 {name=l7 sig_type=std_logic lab=DMID}
C {lab_pin.sym} -100 -960 0 0 {name=l8 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 -840 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -870 0 0 {name=l9 sig_type=std_logic lab=DMID}
C {lab_pin.sym} -140 -840 0 0 {name=l10 sig_type=std_logic lab=DMID}
C {lab_pin.sym} -100 -810 0 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 -840 0 0 {name=l12 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 -1080 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -1110 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 280 -1080 0 0 {name=l14 sig_type=std_logic lab=HREF}
C {lab_pin.sym} 320 -1050 0 0 {name=l15 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 320 -1080 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 700 -1200 0 0 {name=RREF w=5e-07 l=0.0006916 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -1230 0 0 {name=l17 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 700 -1170 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rsil.sym} 700 -1080 0 0 {name=RMID2A w=5e-07 l=0.0011994 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -1110 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 -1050 0 0 {name=l20 sig_type=std_logic lab=VCK}
C {sg13g2_pr/rsil.sym} 1100 -1080 0 0 {name=RMID2B w=5e-07 l=0.0007996 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -1110 0 0 {name=l265 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 1100 -1050 0 0 {name=l266 sig_type=std_logic lab=VTH}
T {VCK: cascode bases 0.4 of the way from VTH to VREF} 1120 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -960 0 0 {name=RTH w=5e-07 l=0.001284 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -990 0 0 {name=l21 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 700 -930 0 0 {name=l22 sig_type=std_logic lab=DTH}
C {sg13g2_pr/npn13G2.sym} 680 -840 0 0 {name=QDT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -870 0 0 {name=l23 sig_type=std_logic lab=DTH}
C {lab_pin.sym} 660 -840 0 0 {name=l24 sig_type=std_logic lab=DTH}
C {lab_pin.sym} 700 -810 0 0 {name=l25 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 -840 0 0 {name=l26 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} -100 -600 0 0 {name=RL0 w=5e-07 l=0.002084 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -630 0 0 {name=l27 sig_type=std_logic lab=VHI}
C {lab_pin.sym} -100 -570 0 0 {name=l28 sig_type=std_logic lab=X0}
C {sg13g2_pr/npn13G2.sym} -120 -480 0 0 {name=QT0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -510 0 0 {name=l29 sig_type=std_logic lab=XC0}
C {lab_pin.sym} -140 -480 0 0 {name=l30 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -100 -450 0 0 {name=l31 sig_type=std_logic lab=TE0}
C {lab_pin.sym} -100 -480 0 0 {name=l32 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 -540 0 0 {name=QTC0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -570 0 0 {name=l33 sig_type=std_logic lab=X0}
C {lab_pin.sym} -20 -540 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -510 0 0 {name=l35 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 20 -540 0 0 {name=l36 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} -100 -360 0 0 {name=RIN0 w=5e-07 l=0.001856 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -390 0 0 {name=l37 sig_type=std_logic lab=TE0}
C {lab_pin.sym} -100 -330 0 0 {name=l38 sig_type=std_logic lab=TRIM0}
C {sg13g2_pr/npn13G2.sym} 100 -240 0 0 {name=QP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -270 0 0 {name=l39 sig_type=std_logic lab=OPI}
C {lab_pin.sym} 80 -240 0 0 {name=l40 sig_type=std_logic lab=X0}
C {lab_pin.sym} 120 -210 0 0 {name=l41 sig_type=std_logic lab=S0}
C {lab_pin.sym} 120 -240 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 240 -240 0 0 {name=QN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -270 0 0 {name=l43 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 220 -240 0 0 {name=l44 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 260 -210 0 0 {name=l45 sig_type=std_logic lab=S0}
C {lab_pin.sym} 260 -240 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 500 -600 0 0 {name=RL1 w=5e-07 l=0.002084 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -630 0 0 {name=l47 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 500 -570 0 0 {name=l48 sig_type=std_logic lab=X1}
C {sg13g2_pr/npn13G2.sym} 480 -480 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -510 0 0 {name=l49 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 460 -480 0 0 {name=l50 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 500 -450 0 0 {name=l51 sig_type=std_logic lab=TE1}
C {lab_pin.sym} 500 -480 0 0 {name=l52 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 -540 0 0 {name=QTC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -570 0 0 {name=l53 sig_type=std_logic lab=X1}
C {lab_pin.sym} 580 -540 0 0 {name=l54 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 -510 0 0 {name=l55 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 620 -540 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 500 -360 0 0 {name=RIN1 w=5e-07 l=0.001856 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -390 0 0 {name=l57 sig_type=std_logic lab=TE1}
C {lab_pin.sym} 500 -330 0 0 {name=l58 sig_type=std_logic lab=TRIM1}
C {sg13g2_pr/npn13G2.sym} 700 -240 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -270 0 0 {name=l59 sig_type=std_logic lab=OPI}
C {lab_pin.sym} 680 -240 0 0 {name=l60 sig_type=std_logic lab=X1}
C {lab_pin.sym} 720 -210 0 0 {name=l61 sig_type=std_logic lab=S1}
C {lab_pin.sym} 720 -240 0 0 {name=l62 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 840 -240 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -270 0 0 {name=l63 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 820 -240 0 0 {name=l64 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 -210 0 0 {name=l65 sig_type=std_logic lab=S1}
C {lab_pin.sym} 860 -240 0 0 {name=l66 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1100 -600 0 0 {name=RL2 w=5e-07 l=0.002084 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -630 0 0 {name=l67 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1100 -570 0 0 {name=l68 sig_type=std_logic lab=X2}
C {sg13g2_pr/npn13G2.sym} 1080 -480 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -510 0 0 {name=l69 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 1060 -480 0 0 {name=l70 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1100 -450 0 0 {name=l71 sig_type=std_logic lab=TE2}
C {lab_pin.sym} 1100 -480 0 0 {name=l72 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1200 -540 0 0 {name=QTC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -570 0 0 {name=l73 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 -540 0 0 {name=l74 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 -510 0 0 {name=l75 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 1220 -540 0 0 {name=l76 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1100 -360 0 0 {name=RIN2 w=5e-07 l=0.001856 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -390 0 0 {name=l77 sig_type=std_logic lab=TE2}
C {lab_pin.sym} 1100 -330 0 0 {name=l78 sig_type=std_logic lab=TRIM2}
C {sg13g2_pr/npn13G2.sym} 1300 -240 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -270 0 0 {name=l79 sig_type=std_logic lab=OPI}
C {lab_pin.sym} 1280 -240 0 0 {name=l80 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1320 -210 0 0 {name=l81 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1320 -240 0 0 {name=l82 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1440 -240 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -270 0 0 {name=l83 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 1420 -240 0 0 {name=l84 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1460 -210 0 0 {name=l85 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1460 -240 0 0 {name=l86 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1700 -600 0 0 {name=RL3 w=5e-07 l=0.002084 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -630 0 0 {name=l87 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1700 -570 0 0 {name=l88 sig_type=std_logic lab=X3}
C {sg13g2_pr/npn13G2.sym} 1680 -480 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -510 0 0 {name=l89 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 1660 -480 0 0 {name=l90 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1700 -450 0 0 {name=l91 sig_type=std_logic lab=TE3}
C {lab_pin.sym} 1700 -480 0 0 {name=l92 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1800 -540 0 0 {name=QTC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -570 0 0 {name=l93 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1780 -540 0 0 {name=l94 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 -510 0 0 {name=l95 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 1820 -540 0 0 {name=l96 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1700 -360 0 0 {name=RIN3 w=5e-07 l=0.001856 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -390 0 0 {name=l97 sig_type=std_logic lab=TE3}
C {lab_pin.sym} 1700 -330 0 0 {name=l98 sig_type=std_logic lab=TRIM3}
C {sg13g2_pr/npn13G2.sym} 1900 -240 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -270 0 0 {name=l99 sig_type=std_logic lab=OPI}
C {lab_pin.sym} 1880 -240 0 0 {name=l100 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1920 -210 0 0 {name=l101 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1920 -240 0 0 {name=l102 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 2040 -240 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2060 -270 0 0 {name=l103 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 2020 -240 0 0 {name=l104 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2060 -210 0 0 {name=l105 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2060 -240 0 0 {name=l106 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 2300 -600 0 0 {name=RL4 w=5e-07 l=0.002084 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -630 0 0 {name=l107 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 2300 -570 0 0 {name=l108 sig_type=std_logic lab=X4}
C {sg13g2_pr/npn13G2.sym} 2280 -480 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2300 -510 0 0 {name=l109 sig_type=std_logic lab=XC4}
C {lab_pin.sym} 2260 -480 0 0 {name=l110 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 2300 -450 0 0 {name=l111 sig_type=std_logic lab=TE4}
C {lab_pin.sym} 2300 -480 0 0 {name=l112 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 2400 -540 0 0 {name=QTC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -570 0 0 {name=l113 sig_type=std_logic lab=X4}
C {lab_pin.sym} 2380 -540 0 0 {name=l114 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2420 -510 0 0 {name=l115 sig_type=std_logic lab=XC4}
C {lab_pin.sym} 2420 -540 0 0 {name=l116 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 2300 -360 0 0 {name=RIN4 w=5e-07 l=0.001856 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -390 0 0 {name=l117 sig_type=std_logic lab=TE4}
C {lab_pin.sym} 2300 -330 0 0 {name=l118 sig_type=std_logic lab=TRIM4}
C {sg13g2_pr/npn13G2.sym} 2500 -240 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -270 0 0 {name=l119 sig_type=std_logic lab=OPI}
C {lab_pin.sym} 2480 -240 0 0 {name=l120 sig_type=std_logic lab=X4}
C {lab_pin.sym} 2520 -210 0 0 {name=l121 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2520 -240 0 0 {name=l122 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 2640 -240 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2660 -270 0 0 {name=l123 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 2620 -240 0 0 {name=l124 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2660 -210 0 0 {name=l125 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2660 -240 0 0 {name=l126 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=QU0_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -30 0 0 {name=l127 sig_type=std_logic lab=U0}
C {lab_pin.sym} -120 0 0 0 {name=l128 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 30 0 0 {name=l129 sig_type=std_logic lab=VE}
C {lab_pin.sym} -80 0 0 0 {name=l130 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 160 0 0 {name=QU1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 130 0 0 {name=l131 sig_type=std_logic lab=U1}
C {lab_pin.sym} -120 160 0 0 {name=l132 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 190 0 0 {name=l133 sig_type=std_logic lab=VE}
C {lab_pin.sym} -80 160 0 0 {name=l134 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 60 160 0 0 {name=QU1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 130 0 0 {name=l135 sig_type=std_logic lab=U1}
C {lab_pin.sym} 40 160 0 0 {name=l136 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 190 0 0 {name=l137 sig_type=std_logic lab=VE}
C {lab_pin.sym} 80 160 0 0 {name=l138 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 320 0 0 {name=QU2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 290 0 0 {name=l139 sig_type=std_logic lab=U2}
C {lab_pin.sym} -120 320 0 0 {name=l140 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 350 0 0 {name=l141 sig_type=std_logic lab=VE}
C {lab_pin.sym} -80 320 0 0 {name=l142 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 60 320 0 0 {name=QU2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 290 0 0 {name=l143 sig_type=std_logic lab=U2}
C {lab_pin.sym} 40 320 0 0 {name=l144 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 350 0 0 {name=l145 sig_type=std_logic lab=VE}
C {lab_pin.sym} 80 320 0 0 {name=l146 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 220 320 0 0 {name=QU2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 290 0 0 {name=l147 sig_type=std_logic lab=U2}
C {lab_pin.sym} 200 320 0 0 {name=l148 sig_type=std_logic lab=VB}
C {lab_pin.sym} 240 350 0 0 {name=l149 sig_type=std_logic lab=VE}
C {lab_pin.sym} 240 320 0 0 {name=l150 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 380 320 0 0 {name=QU2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 290 0 0 {name=l151 sig_type=std_logic lab=U2}
C {lab_pin.sym} 360 320 0 0 {name=l152 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 350 0 0 {name=l153 sig_type=std_logic lab=VE}
C {lab_pin.sym} 400 320 0 0 {name=l154 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 480 0 0 {name=QU3_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 450 0 0 {name=l155 sig_type=std_logic lab=U3}
C {lab_pin.sym} -120 480 0 0 {name=l156 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 510 0 0 {name=l157 sig_type=std_logic lab=VE}
C {lab_pin.sym} -80 480 0 0 {name=l158 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 60 480 0 0 {name=QU3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 450 0 0 {name=l159 sig_type=std_logic lab=U3}
C {lab_pin.sym} 40 480 0 0 {name=l160 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 510 0 0 {name=l161 sig_type=std_logic lab=VE}
C {lab_pin.sym} 80 480 0 0 {name=l162 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 220 480 0 0 {name=QU3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 450 0 0 {name=l163 sig_type=std_logic lab=U3}
C {lab_pin.sym} 200 480 0 0 {name=l164 sig_type=std_logic lab=VB}
C {lab_pin.sym} 240 510 0 0 {name=l165 sig_type=std_logic lab=VE}
C {lab_pin.sym} 240 480 0 0 {name=l166 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 380 480 0 0 {name=QU3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 450 0 0 {name=l167 sig_type=std_logic lab=U3}
C {lab_pin.sym} 360 480 0 0 {name=l168 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 510 0 0 {name=l169 sig_type=std_logic lab=VE}
C {lab_pin.sym} 400 480 0 0 {name=l170 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 540 480 0 0 {name=QU3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 450 0 0 {name=l171 sig_type=std_logic lab=U3}
C {lab_pin.sym} 520 480 0 0 {name=l172 sig_type=std_logic lab=VB}
C {lab_pin.sym} 560 510 0 0 {name=l173 sig_type=std_logic lab=VE}
C {lab_pin.sym} 560 480 0 0 {name=l174 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 480 0 0 {name=QU3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 450 0 0 {name=l175 sig_type=std_logic lab=U3}
C {lab_pin.sym} 680 480 0 0 {name=l176 sig_type=std_logic lab=VB}
C {lab_pin.sym} 720 510 0 0 {name=l177 sig_type=std_logic lab=VE}
C {lab_pin.sym} 720 480 0 0 {name=l178 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 860 480 0 0 {name=QU3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 450 0 0 {name=l179 sig_type=std_logic lab=U3}
C {lab_pin.sym} 840 480 0 0 {name=l180 sig_type=std_logic lab=VB}
C {lab_pin.sym} 880 510 0 0 {name=l181 sig_type=std_logic lab=VE}
C {lab_pin.sym} 880 480 0 0 {name=l182 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1020 480 0 0 {name=QU3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 450 0 0 {name=l183 sig_type=std_logic lab=U3}
C {lab_pin.sym} 1000 480 0 0 {name=l184 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1040 510 0 0 {name=l185 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1040 480 0 0 {name=l186 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 640 0 0 {name=QU4_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 610 0 0 {name=l187 sig_type=std_logic lab=U4}
C {lab_pin.sym} -120 640 0 0 {name=l188 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 670 0 0 {name=l189 sig_type=std_logic lab=VE}
C {lab_pin.sym} -80 640 0 0 {name=l190 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 60 640 0 0 {name=QU4_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 610 0 0 {name=l191 sig_type=std_logic lab=U4}
C {lab_pin.sym} 40 640 0 0 {name=l192 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 670 0 0 {name=l193 sig_type=std_logic lab=VE}
C {lab_pin.sym} 80 640 0 0 {name=l194 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 220 640 0 0 {name=QU4_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 610 0 0 {name=l195 sig_type=std_logic lab=U4}
C {lab_pin.sym} 200 640 0 0 {name=l196 sig_type=std_logic lab=VB}
C {lab_pin.sym} 240 670 0 0 {name=l197 sig_type=std_logic lab=VE}
C {lab_pin.sym} 240 640 0 0 {name=l198 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 380 640 0 0 {name=QU4_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 610 0 0 {name=l199 sig_type=std_logic lab=U4}
C {lab_pin.sym} 360 640 0 0 {name=l200 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 670 0 0 {name=l201 sig_type=std_logic lab=VE}
C {lab_pin.sym} 400 640 0 0 {name=l202 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 540 640 0 0 {name=QU4_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 610 0 0 {name=l203 sig_type=std_logic lab=U4}
C {lab_pin.sym} 520 640 0 0 {name=l204 sig_type=std_logic lab=VB}
C {lab_pin.sym} 560 670 0 0 {name=l205 sig_type=std_logic lab=VE}
C {lab_pin.sym} 560 640 0 0 {name=l206 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 640 0 0 {name=QU4_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 610 0 0 {name=l207 sig_type=std_logic lab=U4}
C {lab_pin.sym} 680 640 0 0 {name=l208 sig_type=std_logic lab=VB}
C {lab_pin.sym} 720 670 0 0 {name=l209 sig_type=std_logic lab=VE}
C {lab_pin.sym} 720 640 0 0 {name=l210 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 860 640 0 0 {name=QU4_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 610 0 0 {name=l211 sig_type=std_logic lab=U4}
C {lab_pin.sym} 840 640 0 0 {name=l212 sig_type=std_logic lab=VB}
C {lab_pin.sym} 880 670 0 0 {name=l213 sig_type=std_logic lab=VE}
C {lab_pin.sym} 880 640 0 0 {name=l214 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1020 640 0 0 {name=QU4_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 610 0 0 {name=l215 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1000 640 0 0 {name=l216 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1040 670 0 0 {name=l217 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1040 640 0 0 {name=l218 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1180 640 0 0 {name=QU4_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 610 0 0 {name=l219 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1160 640 0 0 {name=l220 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 670 0 0 {name=l221 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1200 640 0 0 {name=l222 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1340 640 0 0 {name=QU4_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 610 0 0 {name=l223 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1320 640 0 0 {name=l224 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1360 670 0 0 {name=l225 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1360 640 0 0 {name=l226 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1500 640 0 0 {name=QU4_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 610 0 0 {name=l227 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1480 640 0 0 {name=l228 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1520 670 0 0 {name=l229 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1520 640 0 0 {name=l230 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1660 640 0 0 {name=QU4_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1680 610 0 0 {name=l231 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1640 640 0 0 {name=l232 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1680 670 0 0 {name=l233 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1680 640 0 0 {name=l234 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1820 640 0 0 {name=QU4_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 610 0 0 {name=l235 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1800 640 0 0 {name=l236 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1840 670 0 0 {name=l237 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1840 640 0 0 {name=l238 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1980 640 0 0 {name=QU4_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2000 610 0 0 {name=l239 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1960 640 0 0 {name=l240 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2000 670 0 0 {name=l241 sig_type=std_logic lab=VE}
C {lab_pin.sym} 2000 640 0 0 {name=l242 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 2140 640 0 0 {name=QU4_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2160 610 0 0 {name=l243 sig_type=std_logic lab=U4}
C {lab_pin.sym} 2120 640 0 0 {name=l244 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2160 670 0 0 {name=l245 sig_type=std_logic lab=VE}
C {lab_pin.sym} 2160 640 0 0 {name=l246 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 2300 640 0 0 {name=QU4_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 610 0 0 {name=l247 sig_type=std_logic lab=U4}
C {lab_pin.sym} 2280 640 0 0 {name=l248 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2320 670 0 0 {name=l249 sig_type=std_logic lab=VE}
C {lab_pin.sym} 2320 640 0 0 {name=l250 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 800 0 0 {name=QUF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 770 0 0 {name=l251 sig_type=std_logic lab=UF}
C {lab_pin.sym} -120 800 0 0 {name=l252 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 830 0 0 {name=l253 sig_type=std_logic lab=VE}
C {lab_pin.sym} -80 800 0 0 {name=l254 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 60 740 0 0 {name=QCF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 710 0 0 {name=l255 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 40 740 0 0 {name=l256 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 80 770 0 0 {name=l257 sig_type=std_logic lab=SF}
C {lab_pin.sym} 80 740 0 0 {name=l258 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 300 800 0 0 {name=RTAIL w=5e-07 l=0.0006987 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l259 sig_type=std_logic lab=VE}
C {lab_pin.sym} 300 830 0 0 {name=l260 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 700 800 0 0 {name=RISOP w=5e-07 l=0.0003559 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 770 0 0 {name=l261 sig_type=std_logic lab=OPI}
C {lab_pin.sym} 700 830 0 0 {name=l262 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rsil.sym} 1100 800 0 0 {name=RISON w=5e-07 l=0.0003559 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 770 0 0 {name=l263 sig_type=std_logic lab=ONI}
C {lab_pin.sym} 1100 830 0 0 {name=l264 sig_type=std_logic lab=OUTN}

T {UNIT-SINK CASCODES} -700 960 0 0 0.3 0.3 {}
T {QK0..QK4, QKF: the S nodes rise 0.27 V from -40 to 85 C; the cascodes take that off the units} -700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 1080 0 0 {name=QK0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 1050 0 0 {name=l267 sig_type=std_logic lab=S0}
C {lab_pin.sym} -120 1080 0 0 {name=l268 sig_type=std_logic lab=VCK}
C {lab_pin.sym} -80 1110 0 0 {name=l269 sig_type=std_logic lab=U0}
C {lab_pin.sym} -80 1080 0 0 {name=l270 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 1080 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1050 0 0 {name=l271 sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 1080 0 0 {name=l272 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 220 1110 0 0 {name=l273 sig_type=std_logic lab=U1}
C {lab_pin.sym} 220 1080 0 0 {name=l274 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 500 1080 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1050 0 0 {name=l275 sig_type=std_logic lab=S2}
C {lab_pin.sym} 480 1080 0 0 {name=l276 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 520 1110 0 0 {name=l277 sig_type=std_logic lab=U2}
C {lab_pin.sym} 520 1080 0 0 {name=l278 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 1080 0 0 {name=QK3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1050 0 0 {name=l279 sig_type=std_logic lab=S3}
C {lab_pin.sym} 780 1080 0 0 {name=l280 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 820 1110 0 0 {name=l281 sig_type=std_logic lab=U3}
C {lab_pin.sym} 820 1080 0 0 {name=l282 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1100 1080 0 0 {name=QK4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 1050 0 0 {name=l283 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1080 1080 0 0 {name=l284 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 1120 1110 0 0 {name=l285 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1120 1080 0 0 {name=l286 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1400 1080 0 0 {name=QKF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1050 0 0 {name=l287 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1380 1080 0 0 {name=l288 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 1420 1110 0 0 {name=l289 sig_type=std_logic lab=UF}
C {lab_pin.sym} 1420 1080 0 0 {name=l290 sig_type=std_logic lab=GND}
