v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MIXER CORE} -40 -980 0 0 0.5 0.5 {}
T {LO pair drives the joined emitters of each RF pair (emitter injection); a mirrored tail sets its pumping depth} -40 -940 0 0 0.3 0.3 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=RFP sim_pinnumber=1}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=RFN sim_pinnumber=2}
C {iopin.sym} -300 -840 0 0 {name=p3 lab=LOP sim_pinnumber=3}
C {iopin.sym} -300 -810 0 0 {name=p4 lab=LON sim_pinnumber=4}
C {iopin.sym} -300 -780 0 0 {name=p5 lab=IFP sim_pinnumber=5}
C {iopin.sym} -300 -750 0 0 {name=p6 lab=IFN sim_pinnumber=6}
C {iopin.sym} -300 -720 0 0 {name=p7 lab=LS1 sim_pinnumber=7}
C {iopin.sym} -300 -690 0 0 {name=p8 lab=LS2 sim_pinnumber=8}
C {iopin.sym} -300 -660 0 0 {name=p9 lab=VB_LO sim_pinnumber=9}
C {iopin.sym} -300 -630 0 0 {name=p10 lab=VB_RF sim_pinnumber=10}
C {iopin.sym} -300 -600 0 0 {name=p11 lab=VB_CAS sim_pinnumber=11}
C {iopin.sym} -300 -570 0 0 {name=p12 lab=VB_DUMP sim_pinnumber=12}
C {iopin.sym} -300 -540 0 0 {name=p13 lab=VB_TAIL sim_pinnumber=13}
C {iopin.sym} -300 -510 0 0 {name=p14 lab=VB_TAILX sim_pinnumber=14}
C {iopin.sym} -300 -480 0 0 {name=p15 lab=TRIMP sim_pinnumber=15}
C {iopin.sym} -300 -450 0 0 {name=p16 lab=TRIMN sim_pinnumber=16}
C {iopin.sym} -300 -420 0 0 {name=p17 lab=VCC sim_pinnumber=17}
C {iopin.sym} -300 -390 0 0 {name=p18 lab=GND sim_pinnumber=18}

T {IF LOADS} 0 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -800 0 0 {name=RL1 w=2e-6 l=78.71e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=IFP}
T {280 ohm: 0.7 V at half the tail current, the headroom left at slow_cold} 20 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -800 0 0 {name=RL2 w=2e-6 l=78.71e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -830 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 -770 0 0 {name=l4 sig_type=std_logic lab=IFN}
C {sg13g2_pr/cap_cmim.sym} 600 -800 0 0 {name=CL1 model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 -830 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 -770 0 0 {name=l6 sig_type=std_logic lab=IFP}
T {100 fF: cuts the 21 GHz ripple at the followers, pole near 3 GHz} 620 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -800 0 0 {name=CL2 model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 900 -830 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 900 -770 0 0 {name=l8 sig_type=std_logic lab=IFN}

T {CASCODE ROW (load Q7-Q10, dump Q11-Q14)} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3000 -1220 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -1250 0 0 {name=l201 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 2980 -1220 0 0 {name=l202 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3020 -1190 0 0 {name=l203 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3020 -1220 0 0 {name=l204 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3160 -1220 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3180 -1250 0 0 {name=l205 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 3140 -1220 0 0 {name=l206 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3180 -1190 0 0 {name=l207 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3180 -1220 0 0 {name=l208 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3320 -1220 0 0 {name=Q7C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3340 -1250 0 0 {name=l209 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 3300 -1220 0 0 {name=l210 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3340 -1190 0 0 {name=l211 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3340 -1220 0 0 {name=l212 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3480 -1220 0 0 {name=Q8A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3500 -1250 0 0 {name=l213 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 3460 -1220 0 0 {name=l214 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3500 -1190 0 0 {name=l215 sig_type=std_logic lab=col4}
C {lab_pin.sym} 3500 -1220 0 0 {name=l216 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3640 -1220 0 0 {name=Q8B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3660 -1250 0 0 {name=l217 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 3620 -1220 0 0 {name=l218 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3660 -1190 0 0 {name=l219 sig_type=std_logic lab=col4}
C {lab_pin.sym} 3660 -1220 0 0 {name=l220 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3800 -1220 0 0 {name=Q8C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -1250 0 0 {name=l221 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 3780 -1220 0 0 {name=l222 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3820 -1190 0 0 {name=l223 sig_type=std_logic lab=col4}
C {lab_pin.sym} 3820 -1220 0 0 {name=l224 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3960 -1220 0 0 {name=Q9A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3980 -1250 0 0 {name=l225 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 3940 -1220 0 0 {name=l226 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 3980 -1190 0 0 {name=l227 sig_type=std_logic lab=col5}
C {lab_pin.sym} 3980 -1220 0 0 {name=l228 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4120 -1220 0 0 {name=Q9B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4140 -1250 0 0 {name=l229 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 4100 -1220 0 0 {name=l230 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 4140 -1190 0 0 {name=l231 sig_type=std_logic lab=col5}
C {lab_pin.sym} 4140 -1220 0 0 {name=l232 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4280 -1220 0 0 {name=Q9C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4300 -1250 0 0 {name=l233 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 4260 -1220 0 0 {name=l234 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 4300 -1190 0 0 {name=l235 sig_type=std_logic lab=col5}
C {lab_pin.sym} 4300 -1220 0 0 {name=l236 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4440 -1220 0 0 {name=Q10A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4460 -1250 0 0 {name=l237 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 4420 -1220 0 0 {name=l238 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 4460 -1190 0 0 {name=l239 sig_type=std_logic lab=col6}
C {lab_pin.sym} 4460 -1220 0 0 {name=l240 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4600 -1220 0 0 {name=Q10B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 -1250 0 0 {name=l241 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 4580 -1220 0 0 {name=l242 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 4620 -1190 0 0 {name=l243 sig_type=std_logic lab=col6}
C {lab_pin.sym} 4620 -1220 0 0 {name=l244 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4760 -1220 0 0 {name=Q10C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4780 -1250 0 0 {name=l245 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 4740 -1220 0 0 {name=l246 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 4780 -1190 0 0 {name=l247 sig_type=std_logic lab=col6}
C {lab_pin.sym} 4780 -1220 0 0 {name=l248 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3000 -1080 0 0 {name=Q11A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 -1110 0 0 {name=l249 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2980 -1080 0 0 {name=l250 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3020 -1050 0 0 {name=l251 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3020 -1080 0 0 {name=l252 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3160 -1080 0 0 {name=Q11B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3180 -1110 0 0 {name=l253 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3140 -1080 0 0 {name=l254 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3180 -1050 0 0 {name=l255 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3180 -1080 0 0 {name=l256 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3320 -1080 0 0 {name=Q11C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3340 -1110 0 0 {name=l257 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3300 -1080 0 0 {name=l258 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3340 -1050 0 0 {name=l259 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3340 -1080 0 0 {name=l260 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3480 -1080 0 0 {name=Q11D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3500 -1110 0 0 {name=l261 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3460 -1080 0 0 {name=l262 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3500 -1050 0 0 {name=l263 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3500 -1080 0 0 {name=l264 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3640 -1080 0 0 {name=Q11E model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 3660 -1110 0 0 {name=l265 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3620 -1080 0 0 {name=l266 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3660 -1050 0 0 {name=l267 sig_type=std_logic lab=col3}
C {lab_pin.sym} 3660 -1080 0 0 {name=l268 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3800 -1080 0 0 {name=Q12A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3820 -1110 0 0 {name=l269 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3780 -1080 0 0 {name=l270 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3820 -1050 0 0 {name=l271 sig_type=std_logic lab=col4}
C {lab_pin.sym} 3820 -1080 0 0 {name=l272 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 3960 -1080 0 0 {name=Q12B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3980 -1110 0 0 {name=l273 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3940 -1080 0 0 {name=l274 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 3980 -1050 0 0 {name=l275 sig_type=std_logic lab=col4}
C {lab_pin.sym} 3980 -1080 0 0 {name=l276 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4120 -1080 0 0 {name=Q12C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4140 -1110 0 0 {name=l277 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4100 -1080 0 0 {name=l278 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 4140 -1050 0 0 {name=l279 sig_type=std_logic lab=col4}
C {lab_pin.sym} 4140 -1080 0 0 {name=l280 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4280 -1080 0 0 {name=Q12D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4300 -1110 0 0 {name=l281 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4260 -1080 0 0 {name=l282 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 4300 -1050 0 0 {name=l283 sig_type=std_logic lab=col4}
C {lab_pin.sym} 4300 -1080 0 0 {name=l284 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4440 -1080 0 0 {name=Q12E model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 4460 -1110 0 0 {name=l285 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4420 -1080 0 0 {name=l286 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 4460 -1050 0 0 {name=l287 sig_type=std_logic lab=col4}
C {lab_pin.sym} 4460 -1080 0 0 {name=l288 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4600 -1080 0 0 {name=Q13A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4620 -1110 0 0 {name=l289 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4580 -1080 0 0 {name=l290 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 4620 -1050 0 0 {name=l291 sig_type=std_logic lab=col5}
C {lab_pin.sym} 4620 -1080 0 0 {name=l292 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4760 -1080 0 0 {name=Q13B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4780 -1110 0 0 {name=l293 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4740 -1080 0 0 {name=l294 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 4780 -1050 0 0 {name=l295 sig_type=std_logic lab=col5}
C {lab_pin.sym} 4780 -1080 0 0 {name=l296 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 4920 -1080 0 0 {name=Q13C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4940 -1110 0 0 {name=l297 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4900 -1080 0 0 {name=l298 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 4940 -1050 0 0 {name=l299 sig_type=std_logic lab=col5}
C {lab_pin.sym} 4940 -1080 0 0 {name=l300 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 5080 -1080 0 0 {name=Q13D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5100 -1110 0 0 {name=l301 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5060 -1080 0 0 {name=l302 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 5100 -1050 0 0 {name=l303 sig_type=std_logic lab=col5}
C {lab_pin.sym} 5100 -1080 0 0 {name=l304 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 5240 -1080 0 0 {name=Q13E model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 5260 -1110 0 0 {name=l305 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5220 -1080 0 0 {name=l306 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 5260 -1050 0 0 {name=l307 sig_type=std_logic lab=col5}
C {lab_pin.sym} 5260 -1080 0 0 {name=l308 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 5400 -1080 0 0 {name=Q14A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5420 -1110 0 0 {name=l309 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5380 -1080 0 0 {name=l310 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 5420 -1050 0 0 {name=l311 sig_type=std_logic lab=col6}
C {lab_pin.sym} 5420 -1080 0 0 {name=l312 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 5560 -1080 0 0 {name=Q14B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5580 -1110 0 0 {name=l313 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5540 -1080 0 0 {name=l314 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 5580 -1050 0 0 {name=l315 sig_type=std_logic lab=col6}
C {lab_pin.sym} 5580 -1080 0 0 {name=l316 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 5720 -1080 0 0 {name=Q14C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5740 -1110 0 0 {name=l317 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5700 -1080 0 0 {name=l318 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 5740 -1050 0 0 {name=l319 sig_type=std_logic lab=col6}
C {lab_pin.sym} 5740 -1080 0 0 {name=l320 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 5880 -1080 0 0 {name=Q14D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5900 -1110 0 0 {name=l321 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5860 -1080 0 0 {name=l322 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 5900 -1050 0 0 {name=l323 sig_type=std_logic lab=col6}
C {lab_pin.sym} 5900 -1080 0 0 {name=l324 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 6040 -1080 0 0 {name=Q14E model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 6060 -1110 0 0 {name=l325 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6020 -1080 0 0 {name=l326 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 6060 -1050 0 0 {name=l327 sig_type=std_logic lab=col6}
C {lab_pin.sym} 6060 -1080 0 0 {name=l328 sig_type=std_logic lab=GND}
T {load 3 x Nx=1, dump 4 x Nx=2 and 1 x Nx=3 a branch: 0.21 load share, a 9.4 to 10.8 dB step with the 2.5 times tail. Each branch is split into instances, so the area draws average and the linearity range's split matches better} 40 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -620 0 0 {name=CCAS model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1600 -650 0 0 {name=l41 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1600 -590 0 0 {name=l42 sig_type=std_logic lab=GND}
T {1.4 pF: cascode bases at RF ground} 1620 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -620 0 0 {name=CDUMP model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 -650 0 0 {name=l43 sig_type=std_logic lab=VB_DUMP}
C {lab_pin.sym} 1800 -590 0 0 {name=l44 sig_type=std_logic lab=GND}

T {RF QUAD (Q3-Q6)} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -420 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 20 -450 0 0 {name=l45 sig_type=std_logic lab=col3}
C {lab_pin.sym} -20 -420 0 0 {name=l46 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 20 -390 0 0 {name=l47 sig_type=std_logic lab=em3}
C {lab_pin.sym} 20 -420 0 0 {name=l48 sig_type=std_logic lab=GND}
T {Nx=16: 0.42 mA per Nx in the linearity range, under the knee where IM3 grows at slow_cold} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -420 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 220 -450 0 0 {name=l49 sig_type=std_logic lab=col4}
C {lab_pin.sym} 180 -420 0 0 {name=l50 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 220 -390 0 0 {name=l51 sig_type=std_logic lab=em4}
C {lab_pin.sym} 220 -420 0 0 {name=l52 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -420 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 420 -450 0 0 {name=l53 sig_type=std_logic lab=col5}
C {lab_pin.sym} 380 -420 0 0 {name=l54 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 420 -390 0 0 {name=l55 sig_type=std_logic lab=em5}
C {lab_pin.sym} 420 -420 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 -420 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 620 -450 0 0 {name=l57 sig_type=std_logic lab=col6}
C {lab_pin.sym} 580 -420 0 0 {name=l58 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 620 -390 0 0 {name=l59 sig_type=std_logic lab=em6}
C {lab_pin.sym} 620 -420 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 800 -420 0 0 {name=RE3 w=4e-6 l=1.0e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -450 0 0 {name=l61 sig_type=std_logic lab=em3}
C {lab_pin.sym} 800 -390 0 0 {name=l62 sig_type=std_logic lab=tail1}
T {R_E 4 ohm: best worst-corner two-tone IIP3, 5 ohm loses 1 dB at slow_cold} 820 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -420 0 0 {name=RE4 w=4e-6 l=1.0e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -450 0 0 {name=l63 sig_type=std_logic lab=em4}
C {lab_pin.sym} 1000 -390 0 0 {name=l64 sig_type=std_logic lab=tail1}
C {sg13g2_pr/rsil.sym} 1200 -420 0 0 {name=RE5 w=4e-6 l=1.0e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -450 0 0 {name=l65 sig_type=std_logic lab=em5}
C {lab_pin.sym} 1200 -390 0 0 {name=l66 sig_type=std_logic lab=tail2}
C {sg13g2_pr/rsil.sym} 1400 -420 0 0 {name=RE6 w=4e-6 l=1.0e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -450 0 0 {name=l67 sig_type=std_logic lab=em6}
C {lab_pin.sym} 1400 -390 0 0 {name=l68 sig_type=std_logic lab=tail2}

T {RF INPUT} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -220 0 0 {name=CRF1 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -250 0 0 {name=l69 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 0 -190 0 0 {name=l70 sig_type=std_logic lab=TRIMP}
T {1 pF: 13 ohm at 12 GHz} 20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -220 0 0 {name=CRF2 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 -250 0 0 {name=l71 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 200 -190 0 0 {name=l72 sig_type=std_logic lab=TRIMN}
C {sg13g2_pr/rsil.sym} 400 -220 0 0 {name=RB1 w=0.5e-6 l=141.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -250 0 0 {name=l73 sig_type=std_logic lab=VB_RF}
C {lab_pin.sym} 400 -190 0 0 {name=l74 sig_type=std_logic lab=TRIMP}
T {R_B 2 kohm: no shunt on the 50 ohm halves, 1.8 mV per DAC LSB for the linearity range null} 420 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -220 0 0 {name=RB2 w=0.5e-6 l=141.57e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -250 0 0 {name=l75 sig_type=std_logic lab=VB_RF}
C {lab_pin.sym} 600 -190 0 0 {name=l76 sig_type=std_logic lab=TRIMN}

T {LO PAIR (Q1, Q2) AND TAIL} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -20 0 0 {name=CLO1 model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -50 0 0 {name=l77 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 10 0 0 {name=l78 sig_type=std_logic lab=lobase1}
T {0.6 pF: LO AC coupling} 20 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -20 0 0 {name=CLO2 model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 -50 0 0 {name=l79 sig_type=std_logic lab=LON}
C {lab_pin.sym} 200 10 0 0 {name=l80 sig_type=std_logic lab=lobase2}
C {sg13g2_pr/rsil.sym} 400 -20 0 0 {name=RBL1 w=0.5e-6 l=141.6e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -50 0 0 {name=l81 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 400 10 0 0 {name=l82 sig_type=std_logic lab=lobase1}
T {2 kohm: isolates the LO from the bias} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -20 0 0 {name=RBL2 w=0.5e-6 l=141.6e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -50 0 0 {name=l83 sig_type=std_logic lab=VB_LO}
C {lab_pin.sym} 600 10 0 0 {name=l84 sig_type=std_logic lab=lobase2}
C {sg13g2_pr/npn13G2.sym} 800 -20 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 -50 0 0 {name=l85 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 780 -20 0 0 {name=l86 sig_type=std_logic lab=lobase1}
C {lab_pin.sym} 820 10 0 0 {name=l87 sig_type=std_logic lab=emlo1}
C {lab_pin.sym} 820 -20 0 0 {name=l88 sig_type=std_logic lab=GND}
T {Nx=8: the 13.5 mA linearity-range tail at the quad density} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -20 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1020 -50 0 0 {name=l89 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 980 -20 0 0 {name=l90 sig_type=std_logic lab=lobase2}
C {lab_pin.sym} 1020 10 0 0 {name=l91 sig_type=std_logic lab=emlo2}
C {lab_pin.sym} 1020 -20 0 0 {name=l92 sig_type=std_logic lab=GND}
C {sg13g2_pr/rsil.sym} 1200 -20 0 0 {name=REL1 w=2e-6 l=1.571e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -50 0 0 {name=l93 sig_type=std_logic lab=emlo1}
C {lab_pin.sym} 1200 10 0 0 {name=l94 sig_type=std_logic lab=lotail}
T {R_EL 10 ohm: balances the pair, 50 mV at full switch in high gain} 1220 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -20 0 0 {name=REL2 w=2e-6 l=1.571e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -50 0 0 {name=l95 sig_type=std_logic lab=emlo2}
C {lab_pin.sym} 1400 10 0 0 {name=l96 sig_type=std_logic lab=lotail}
C {sg13g2_pr/npn13G2.sym} 1600 -20 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 -50 0 0 {name=l101 sig_type=std_logic lab=lotail}
C {lab_pin.sym} 1580 -20 0 0 {name=l102 sig_type=std_logic lab=VB_TAIL}
C {lab_pin.sym} 1620 10 0 0 {name=l103 sig_type=std_logic lab=et1}
C {lab_pin.sym} 1620 -20 0 0 {name=l104 sig_type=std_logic lab=GND}
T {QT1: 5.4 mA tail in both ranges, 0.54 mA per Nx against the master's 0.1} 1640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 -20 0 0 {name=RT1 w=4e-6 l=20.51e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -50 0 0 {name=l105 sig_type=std_logic lab=et1}
C {lab_pin.sym} 1800 10 0 0 {name=l106 sig_type=std_logic lab=GND}
T {38 ohm: 0.21 V, the master's 0.25 V less the density step} 1820 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -20 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=15}
C {lab_pin.sym} 2020 -50 0 0 {name=l107 sig_type=std_logic lab=lotail}
C {lab_pin.sym} 1980 -20 0 0 {name=l108 sig_type=std_logic lab=VB_TAILX}
C {lab_pin.sym} 2020 10 0 0 {name=l109 sig_type=std_logic lab=et2}
C {lab_pin.sym} 2020 -20 0 0 {name=l110 sig_type=std_logic lab=GND}
T {QT2: 8.1 mA more in the linearity range only, same density as QT1} 2040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2200 -20 0 0 {name=RT2 w=4e-6 l=13.25e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -50 0 0 {name=l111 sig_type=std_logic lab=et2}
C {lab_pin.sym} 2200 10 0 0 {name=l112 sig_type=std_logic lab=GND}

T {STABILISING TANK, series C here, L at the top level} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=CS1 model=cap_cmim w=37e-6 l=37e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 150 0 0 {name=l97 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 0 210 0 0 {name=l98 sig_type=std_logic lab=LS1}
T {2.06 pF with 0.75 nH: 4 GHz, between IF and RF (thesis ch. 2 III.4.2)} 20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 180 0 0 {name=CS2 model=cap_cmim w=37e-6 l=37e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 150 0 0 {name=l99 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 200 210 0 0 {name=l100 sig_type=std_logic lab=LS2}
