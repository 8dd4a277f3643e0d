# eismixer

eismixer is a double-balanced, emitter-injected downconversion mixer IP for the Ku-band
receive chain of a satellite-terminal radio on IHP SG13G2. It converts 12 GHz RF to a
1.5 GHz IF with a 0 dBm, 10.5 GHz LO, from and into 100 ohm differential ports, on a
3.0 to 3.6 V supply from -40 to 85 C. A RANGE pin selects high gain or high linearity,
and a five-bit TRIM word nulls the LO leakage at the IF output. A control register
(`rtl/eismixer_ctrl.sv`, SG13G2 standard cells at 1.2 V) holds RANGE and one TRIM word
for each range and changes the six pins together on one clock edge
(`doc/control_logic.rst`). The datasheet is `doc/datasheet.rst`.

Each LO transistor drives the joined emitters of one RF pair, the arrangement of the
source-injected cell of *Contribution to the design of frequency converters*
(doctoral thesis, Toulouse, 2001), chapter 2 §I.1.2, built here with HBTs. The LO pair
is a limiting differential pair on a tail current mirrored from IREF, so each RF pair
carries the whole tail for half of every LO period and the pumping depth follows IREF,
not the LO swing or VBE. A series L-C on each of the RF pairs' emitter nodes, resonant
at 4 GHz between the IF and the RF, keeps the pumped cell stable (same thesis, chapter 2
§III.4). A cascode row over the RF quad splits each collector current between a load
device and a dump device, which is the range switch: in the linearity range a second
tail device raises the tail 2.5 times and the dump cascodes take eleven fourteenths of
each quad current to VCC. That row, and a cascode over each current sink of the IF
buffer and each bit of the trim DAC, hold every HBT under 1.5 V collector to emitter
at 3.0 to 3.6 V and -40 to 85 C, LO on and off and through a range change (the four
sign-off corners, 3.6 V at 85 C with typical, slow and fast transistors, and the
supply and temperature grid of `doc/crossings.rst`).

The RF pins reach the core through a reactive match at the top level, outside the drawn
core: a 218 fF cmim in each line, a centre-tapped shunt inductor of 0.98 nH (Q = 10)
across the core's RF pins with its tap to ground through 300 ohm, and 400 ohm of rsil (at tt)
from each core pin to ground. The padding lowers the loaded Q, so the return loss holds
over the core's spread (102 to 126 fF over corner, range and LO drive), the cmim's 10 % and
the inductor's 5 % (`doc/design_notes.rst`, "Matched RF input" and "Linearity-range
intercept at slow_cold").

```
 LOP/LON ─► [lo_balun] ─► LO pair Q1,Q2 ─► emitters of RF pairs ─► RF quad Q3..Q6 ─► cascode row ─► R_L ─► [if_buffer] ─► IFP/IFN
            limiting pair,  Nx=8, R_EL 10 ohm │                     Nx=16, R_E 4 ohm   load Q7..Q10 (3 x Nx=1 each)
            mirrored sink,  to a common      ▼                      (R_B = 2 kohm)     dump Q11..Q14 (4 x Nx=2 + Nx=3 each) ─► VCC
            R_mc 60 ohm     tail QT1 (+QT2 in the linearity range)
                                   series C (core) + 0.75 nH, Q = 10 (top level) to GND
 RFP/RFN ─► RF match (top level): series cmim 218 fF a line, shunt 0.98 nH centre-tapped (tap 300 ohm to GND), rsil 400 ohm a line to GND ─► core RF pins
 IREF ─► [bias] ─► VB_MIRROR (every current sink), VB_TAILX (linearity range), VB_LO, VB_RF, VB_CAS, VB_DUMP, VB_BAL, VB_DAC
 RANGE ─►┘
 TRIM[4:0] ─► [trim_dac] ─► RF base bias nodes (offset between RFP and RFN)
```

## Ports

| pin | direction | level | function |
|---|---|---|---|
| RFP, RFN | in | matched to 100 ohm differential, AC-coupled by the match's cmims | RF input, 12 GHz, 100 ohm differential source |
| LOP, LON | in | AC-coupled, 100 ohm terminated | LO input, 10.5 GHz, 0 dBm |
| IFP, IFN | out | DC 1.34 to 1.82 V in high gain and 1.68 to 2.39 V in the linearity range (the four corners and 3.6 V at 85 C) | IF output, 1.5 GHz, into 100 ohm differential |
| IREF | in | pin near 1.85 V at tt (a cascoded master under a beta helper) | 100 uA at tt, a 1.2 V reference across a kit rsil of 12 kohm; every block current is a copy of it |
| RANGE | in | 1.2 V levels (vddd 1.08 to 1.32 V); low sources 0.16 to 0.34 mA out of the pin (held at 0 V through 1 kohm), so the gain step holds only with a driver that keeps it near 0 V, as the benches' ideal 0 V through 1 kohm does; with the register's sg13g2_buf_1 on vddd anywhere from 1.08 to 1.32 V the pin sits well above 0 V and the step misses its row with fast transistors at 3.6 V and 85 C (open, see below) | 0: high gain, 1: linearity range |
| TRIM0..TRIM4 | in | 1.2 V CMOS | LO-leakage trim code, TRIM4 the MSB, 10000b balanced |
| VCC | supply | 3.0 to 3.6 V | |
| GND | supply | | |

## Results

The sign-off corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C), slow_hot
(ss, 3.0 V, 85 C) and fast_cold (ff, 3.6 V, -40 C). Figures are given per corner in
that order where four are given. The mixer core is drawn (see below), and every figure
marked extracted comes from `signoff run signoff/eismixer.toml`, which simulates the
capacitance-extracted core with the other four blocks as schematics. The schematic
column comes from `signoff sim signoff/eismixer.toml conv --schematic`. The noise
figure is the larger of two estimates from `.noise` at eight frozen LO phases, because
ngspice has no periodic noise analysis: one with every band that the LO folds to the IF
taken at 1.5 GHz, and one with each band at its own frequency (`doc/model.rst`).

| figure | limit | schematic | extracted core | met |
|---|---|---|---|---|
| conversion gain, high-gain range (conv) | >= 6 dB | 16.15, 16.98, 12.63, 18.98 dB | 16.57, 17.16, 12.95, 19.48 dB | yes, stretch 9 dB too |
| gain step between ranges (conv) | 8 to 12 dB | 9.21, 9.60, 8.35, 10.57 dB | 9.61, 9.91, 9.25, 10.71 dB | yes |
| conversion gain, linearity range (conv) | >= -6 dB | 6.95, 7.38, 4.28, 8.40 dB | 6.95, 7.25, 3.69, 8.78 dB | yes |
| largest V_CE of any HBT, LO on, both ranges, TRIM 00000/10000/11111, at the corner's supply and temperature (conv) | <= 1.5 V | 1.344, 1.391, 1.291, 1.411 V | 1.344, 1.391, 1.289, 1.418 V | yes |
| largest V_CE of any HBT, LO off, the same four operating points, at the corner's supply and temperature (conv) | <= 1.5 V (own row) | 1.276, 1.317, 1.224, 1.344 V | 1.276, 1.317, 1.224, 1.344 V | yes |
| largest V_CE of any HBT at 3.6 V and 85 C, LO on, tt, ss and ff transistors with their own passives (conv) | <= 1.5 V (own row) | | 1.413, 1.370, 1.457 V | yes |
| largest V_CE of any HBT at 3.6 V and 85 C, LO off, tt, ss and ff (conv) | <= 1.5 V (own row) | | 1.333, 1.299, 1.361 V | yes |
| high-gain gain of the core bench (core, `signoff run signoff/mixer_core.toml`) | >= 6 dB | | 16.57, 17.16, 12.95, 19.48 dB | yes |
| RF input return loss, 12 GHz, LO on, high gain (conv) | >= 10 dB (own row) | 18.60, 24.14, 19.93, 13.55 dB | 25.42, 16.04, 16.87, 20.77 dB | yes |
| RF input return loss, 12 GHz, LO on, linearity range (conv) | >= 10 dB (own row) | 14.64, 18.80, 15.88, 11.16 dB | 22.09, 17.47, 14.99, 17.81 dB | yes |
| RF input, 12 GHz, LO on, high gain, differential R in parallel with C, negative C inductive (conv, `rin_rf_ohm`, `cin_rf_ff`) | printed | | 105.1, 136.4, 125.7, 94.7 ohm with -12.3, -7.9, -21.0, 23.9 fF | |
| LO input return loss, 10.5 GHz, LO on, worse range (power) | >= 10 dB (own row) | | 25.22, 19.82, 18.93, 13.22 dB | yes |
| IF output return loss, 1.5 GHz, LO off (power) | >= 10 dB (own row) | | 24.99, 20.53, 19.20, 12.07 dB | yes |
| supply power, high gain / linearity, tt (power) | <= 100 mW | | 59.27 / 84.10 mW | yes |
| start-up after a 100 ns supply ramp (power) | <= 1000 ns | | 0, 0, 0.18, 7.58 ns | yes |
| kicked transient residual, high gain (kick) | <= 0.1 | | 0.0002, 0.0305, 0.0010, 0.0440 | yes |
| kicked transient residual, linearity (kick) | <= 0.1 | | 0.0076, 0.0302, 0.0007, 0.0320 | yes |
| SSB noise figure, high gain, tt, estimate from `.noise`, the larger of the two (noise) | <= 12 dB | | 7.15 dB | yes |
| SSB noise figure, high gain, tt, the frozen-phase estimate with every band at 1.5 GHz (noise, `nf_ssb_frozen_db`) | printed | | 5.09 dB | |
| LO leakage after trim, 20 seeds at tt, worse range (trim) | <= -35 dBm | | -52.4 to -36.0 dBm | yes |
| LO leakage untrimmed (code 10000b), 20 seeds, worse range (trim) | printed | | -47.9 to -26.8 dBm | |
| model gain against the transistors, worse range (model) | <= 1 dB | | 0.25, 0.14, 0.51, 0.17 dB | yes |
| SSB noise figure, high gain, the model's own estimate, each band at its own frequency (model, `nf_ssb_db`) | printed | | 5.95, 6.23, 7.09, 5.26 dB | |
| IIP3, linearity range, small-signal intercept of the model fitted to a compression run on the transistors (model) | >= -5 dBm | | -1.42, 4.55, -2.93, 1.57 dBm | yes, stretch 0 dBm no |
| IIP3, linearity range, two tones 250 MHz apart at -35 dBm a tone (`make iip3`, products' slope 2.93, 2.70, 3.03, 2.49 dB/dB) | printed | | -1.39, -2.16, -2.38, 2.43 dBm | |
| RF pairs' transconductance difference, LO off (pairs) | <= 2 % | | 0 % at every corner | yes |
| gain step with RANGE and TRIM from sg13g2_buf_1 cells on vddd (20 fF a pin), fast transistors at 3.6 V and 85 C, vddd 1.08 and 1.2 V (drive, `signoff sim` on 8c9ec82) | 8 to 12 dB (own row) | | 6.04, 7.43 dB | no, open in `signoff/pending` |
| range change: IF within 1 dB of the new gain after the clock edge (mode, register through d_cosim) | <= 5 ns (own row) | | 3.83, 3.58, 4.92, 2.58 ns | yes |
| range change: largest V_CE while RANGE and TRIM change, at the corner's supply and temperature (mode) | <= 1.5 V (own row) | | 1.361, 1.378, 1.293, 1.434 V | yes |
| range change: largest V_CE at 3.6 V and 85 C, tt, ss and ff (mode) | <= 1.5 V (own row) | | 1.408, 1.405, 1.449 V | yes |
| control register: testbench failures, unknown outputs after reset (ctrl) | 0, 0 | | 0, 0 | yes |
| control register routed: setup slack slow, hold slack fast (5 % derate), violations (flow) | >= 0, >= 0, 0 | | 13.35 ns, 0.201 ns, 0 | yes |
| stability margin, least characteristic value of the pumped check, high gain (stab) | >= 0.2 (own row) | | 0.351, 0.351, 0.403, 0.351 | yes |
| stability margin, linearity (stab) | >= 0.2 (own row) | | 0.368, 0.378, 0.432, 0.359 | yes |
| Nyquist distance of the whole determinant ratio, both ranges, LO 0 dBm (stab) | >= 0.2 | | 9e-13 to 2.8e-9, no turn at any corner | no, out of reach as defined (see below) |

The extracted and model figures come from the CI run of commit 3d97af3 (`.ci/run` on a
clean clone with an empty HOME), the schematic column from the `conv` runs that `make
datasheet` made from that run, which also generated the datasheet, and the two-tone row
from `make iip3` on the same commit. The tool judged every row. No sign-off corner
joins 3.6 V with 85 C, where the IF level and the DAC's steering nodes stand highest,
so the project's own configuration also judges the largest V_CE there, with the LO on
and off and through a range change (rows `vce_max_hot_high_supply`,
`vce_lo_off_hot_high_supply`, `range_change_vce_hot_high_supply`). The RF input is matched
at the top level by a series cmim in each line, a centre-tapped shunt inductor whose tap
goes to ground through rsil, and rsil padding from each core pin to ground
(`doc/design_notes.rst`, "Matched RF input"). The match is centred on the extracted
core, whose input carries its wiring capacitance. The linearity range's intercept was
mended by halving the current density of the LO pair and the RF quad and by R_E of
4 ohm (`doc/design_notes.rst`, "Linearity-range intercept at slow_cold"). Two rows
hold little margin: the range change settles in 4.92 ns at slow_hot against 5 ns, and
the model's small-signal intercept reads -2.93 dBm at slow_hot.

The match was centred again on the core with the larger quad (`make rfport-bare` and
`make rfbudget --sweep` on the extracted core). Its lumped budget keeps at least 12.5 dB
at 12 GHz over corner, range, LO drive and the inductor at ±5 %. `make rfport`, which
sweeps the band to 12.75 GHz, was not run again on this design. The two tones and the
model agree within 0.6 dB at tt and slow_hot and within 0.9 dB at fast_cold, where the
model reads low because the products rise only 2.49 dB/dB. At slow_cold the model reads
6.7 dB high, because the products there show memory that a single tone cannot see
(`doc/model.rst`, "Two tones on the extracted core").

The kick residuals at slow_cold and fast_cold (0.030 to 0.044) lie at the size that an
earlier design's runs traced to their numerical floor: the quiet and kicked runs part by
0.2 to 0.45 mV once their steps differ (`doc/design_notes.rst`, "Kick runs parting at
0.5 ps steps"). They were not traced again on this design. The rows are met.

The datasheet, `doc/datasheet.rst` with its plots in `doc/datasheet/`, is generated by
`make datasheet` from the last sign-off run. It gives every row at the four corners from
the schematic, the extracted core and the model side by side, with the ports, the
register map, the supply current, the leakage trim, the noise shares and the open rows.

The gain hardly follows the LO drive: at -6, 0 and +6 dBm it is 16.14, 16.15 and
16.17 dB at tt and 12.51, 12.63 and 12.78 dB at slow_hot (`make lodrive`, schematic,
run on 3d97af3 for the datasheet).
The linearity-range tail current is 13.320 mA at tt with vddd at 1.08 V and at 1.32 V
(`make crossings`, schematic). RANGE's low level is not a CMOS input: it sets the current
of the bias block's translators, and with the register's output cells (`sg13g2_buf_1` on
vddd, 20 fF a pin) the gain step with fast transistors at 3.6 V and 85 C reads 6.04 and
7.43 dB at vddd 1.08 and 1.2 V against 8 to 12 dB (bench `drive`, `signoff sim` on
8c9ec82, extracted core). That row is open in `signoff/pending`, and the attempts at a
CMOS input are in `doc/design_notes.rst`, "RANGE driven by a standard cell". The crossings beyond the four
corners are in `doc/crossings.rst`.

Before the match, the noise bench was run on the schematic at tt with R_E of 4, 8 and 12 ohm and the
quad (Q3 to Q6) at Nx of 4, 8 and 12, every other size kept (`make noise-sweep`, table in
`doc/noise_sweep.rst`). The estimated SSB noise figure spans 9.56 to 11.49 dB, under
the 12 dB limit for every variant. The design point gives 10.07 dB with 13.36 dB of
high-gain gain on the schematic (the extracted core then read 9.5 dB). At Nx = 4
the figure rises by 1.0 dB, because the quad's ohmic noise (its base and emitter resistances) becomes the largest
source, and Nx = 12 lowers it by only 0.1 dB. Each 4 ohm step of R_E moves the figure by
about 0.45 dB and the gain by 1.4 to 1.8 dB. The nine runs took 4 min 36 s of wall time
on 2 cores. Only the noise bench was run on the variants, so their IIP3, V_CE,
stability and trim were not checked.

On the design before the intercept change, on 20 mismatch seeds that the trim bench
never uses (101 to 120, `make trim-spread`, schematic), the solved trim code spreads with a standard deviation of 0.99 codes in
high gain and 3.71 codes in the linearity range (10.1 to 25.9), no null falls outside
0 to 31, and the worst trimmed leakage is -39.5 dBm.

The stability check (`eismixer/stability.py`, bench `stab`) freezes every HBT along one
LO period of an LO-only transient and compares the pumped conversion matrix Y with a
reference Y0 that is passive by construction (every HBT with its transconductance off,
averaged over the LO period). Any clockwise turn of det(Y)/det(Y0) about the origin is
an unstable mode. The turns are counted from the phase rate at every frequency, so
that no whole turn can fall between two grid points, and the contour is closed at
both ends (1 Hz to 10 THz, nine sidebands). The figure of the own rows `stab_margin_hg`
and `stab_margin_lin` is the least modulus, over frequency, of the characteristic
values of Y0^-1 Y, negative whenever the ratio turns. It is a common-scale margin: at
the critical phase, raising every active term of the circuit together by 1/(1 - m)
brings a characteristic value to the origin. For one loop it equals the least
|1 + T|, and on a ring of n sources it reads 1 - |T|^(1/n), so it errs safe on long
loops. Beside it the bench prints Bode's return difference of the three weakest
sources where the margin is least, instances on the same collector, base and emitter
merged into one source.

No corner turns in either range. The four turns that the earlier check counted at
slow_hot in high gain were aliased: between 47 and 53 GHz the whole ratio's phase
stepped by more than a turn between two points of its grid (`doc/design_notes.rst`,
"Encirclement at slow_hot", review row G5). The weakest source at every corner in
both ranges is the bias block's beta helper QH on IREF. Its loop lies between 1.1 and
3.3 GHz (seen on the sideband that carries it), but at fast_cold in the linearity range
the least value falls at 23.8 GHz, a check point above fLO/2. Before the LO pair went
to Nx=8, the weakest loop in the linearity range at fast_cold was the LO pair near
74 MHz. The whole ratio's least distance, the locked Nyquist figure, is the product of
about 850 characteristic values and reads 9e-13 to 2.8e-9 whatever the margin of each,
so the two Nyquist rows stay open as out of reach. On 81dbc86, before the cascodes
added eight HBTs, it read 6e-11 to 1.1e-7, and the margins were within 0.02 of these.
A kicked transient at slow_hot in high gain with steps under 10 fs agrees: kicked into
the core's emitter nodes or into IREF, every node decays in both bands, at 0.8 to
1.7/ns over 8 ns in 1 ns windows (`make kick-fine`, extracted core and schematic;
`doc/design_notes.rst`, "Fine-step kick at slow_hot").

| stab, LO 0 dBm, extracted core | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| margin, high gain | 0.351 (1.87 GHz) | 0.351 (2.01 GHz) | 0.403 (1.24 GHz) | 0.351 (3.32 GHz) |
| margin, linearity | 0.368 (1.61 GHz) | 0.378 (1.85 GHz) | 0.432 (1.10 GHz) | 0.359 (23.8 GHz) |
| clockwise turns, both ranges | 0 | 0 | 0 | 0 |
| whole-ratio distance, high gain / linearity | 1.6e-10 / 2.2e-11 | 3.2e-11 / 3.1e-12 | 2.8e-9 / 2.6e-10 | 4.5e-12 / 9.3e-13 |

These figures come from the stab bench at the four corners on the extracted core,
matched RF input, in the CI run of commit 3d97af3. The margin's grid and refinement
cover 1 Hz to fLO/2, where the characteristic values repeat with the LO, with a sparse
check above (`doc/design_notes.rst`, "Run cost of the sign-off"). The LO drive sweeps
(`make stab`, schematic, before the match and before that change) gave:

| `make stab`, schematic | LO -6 dBm | -3 dBm | 0 dBm | +3 dBm | +6 dBm |
|---|---|---|---|---|---|
| margin, high gain, tt | 0.362 | 0.362 | 0.362 | 0.362 | 0.362 |
| margin, high gain, slow_hot | 0.421 | 0.421 | 0.420 | 0.420 | 0.418 |
| margin, linearity, tt | 0.380 | 0.379 | 0.379 | 0.379 | 0.378 |
| margin, linearity, slow_hot | 0.448 | 0.447 | 0.447 | 0.446 | 0.444 |

No entry of the sweeps turns. At every entry the weakest source is QH, with a return
difference of 0.43 at tt and 0.51 to 0.52 at slow_hot, and the margin lies at 1.1 to
1.9 GHz from the nearest LO harmonic. The gain of that loop does not follow the LO
drive. Each sweep entry took 250 to 305 s of CPU time, with other runs on the machine.

The model (`doc/model.rst`) gives both ranges' gain from block runs, the
linearity range's IIP3 from a polynomial fitted to a compression staircase on the
transistors, and its own SSB noise figure of the high-gain range with each source
group's share: 8.34 dB at tt (schematic) and 9.41 dB at slow_hot (extracted core), each
band that the LO folds to the IF taken at its own frequency. Held at the noise bench's
eight frozen LO phases, the same equations give 9.82 and 10.40 dB against the noise
bench's 10.07 and 10.78 dB (its frozen figure). The noise bench's banded figure, which
also takes each band at its own frequency, gives 8.54 dB on the schematic and 8.49 dB on
the extracted core at tt, 0.19 and 0.33 dB above the model's 8.35 and 8.17 dB of the same
netlists. On reactive match C the frozen figure reads 4.18 dB and the banded one 6.47 dB,
so the row takes 6.47 dB there (`doc/design_notes.rst`, RF input match).
`signoff/pending` keeps every open row with its reason, and `doc/design_notes.rst` the
failures met on the way.

## Setting up and running

Two commands set up a fresh machine of this kind and run the work:

```
make typ          # netlists, then both ranges' conversion gain at tt from a transient FFT (41 s, the two runs side by side)
make check        # installs pytest, runs the tests, draws the core, then signoff run on both configurations
```

CI runs `.ci/run`, which checks the machine's tools and the kit, prints
`signoff/pending`, calls `make check` and prints what the runs leave on disk, its wall
time and its CPU time (user plus system). The run on commit 3d97af3 (clean clone,
empty HOME, 8 cores, nothing else running) ended green: 248 tests passed,
`signoff/mixer_core.toml` SIGNOFF PASS, `signoff/eismixer.toml` SIGNOFF OPEN with every
row judged by the tool, only the two Nyquist rows unmet (each noted as recorded out of
reach) and the three planted faults caught by its faults check. It took 21 min 15 s of
wall time and 127 min 53 s of CPU time, and left 4.2 GB under `build/signoff`. That is
under the 150 minutes of the CI limit aimed at, but over the 90 minutes aimed at before
more blocks are drawn: the rows at 3.6 V and 85 C add three `conv` and three `mode` runs,
and the cascodes add eight HBTs to every run. A second clean-clone run on 0a7e359,
whose changes after 3d97af3 touch only the datasheet generator and its reader of the
run (`eismixer/runs.py`), the crossings script, a test and the documents, gave the same values row for row, 249 tests passed, 17 min 51 s of
wall time and 105 min 11 s of CPU time, also with nothing else running. Before the
cascodes, clean-clone runs on 81dbc86 and 5b4b4a2 took 98 min 44 s and 102 min 13 s.
The CPU time moved by about 10 % between runs of the same code on this machine in the
past. The cuts are in `doc/design_notes.rst`, "Run
cost of the sign-off". Of the disk, the `conv` and `mode` decks still keep every node,
because their V_CE figures read every HBT, and the stability check keeps its frozen-device
AC records.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the mixer core into `build/layout/mixer_core.gds` |
| `make stab MODE=hg\|lin STAB_CORNER=tt\|slow_hot\|...` | the pumped-stability check over LO drive from -6 to +6 dBm on the schematic: margin, weakest sources and turns |
| `make lodrive` | high-gain gain at -6, 0 and +6 dBm LO at tt and slow_hot |
| `make kick-fine` | kicked transients at slow_hot, high gain, steps under 10 fs for 1.2 ns, into the core's emitter nodes and into IREF (the weakest loop); the decay in 1-100 GHz and 200-1000 GHz (`KICK_CORE=schematic` for the schematic core; about 56 CPU min) |
| `make datasheet` | `doc/datasheet.rst` and its plots from `build/signoff/eismixer` and `build/signoff/mixer_core`, after `signoff run` on both (`make signoff` is run first when there is no report); runs `conv` on the schematics at the four corners (kept in `build/datasheet/`) and `make lodrive` when its table is missing |
| `make crossings` | `conv` at the crossings beyond the sign-off corners, and the linearity-range tail current at both ends of vddd |
| `make crossings-grid JOBS=4` | `conv` on the schematics at 3.0, 3.3 and 3.6 V and -40, 27 and 85 C with tt, ss and ff transistors (each with its own passives): gains, step and the largest V_CE with the LO on and off (27 runs, about 50 CPU min) |
| `make noise-sweep` | the noise bench at tt on the schematic over R_E of 4, 8 and 12 ohm and quad Nx of 4, 8 and 12, and its table `doc/noise_sweep.rst` |
| `make trim SEED=7` | trims one mismatch sample in both ranges |
| `make trim-spread SEEDS=101-120` | each range's solved-code spread over a set of seeds the trim bench never uses |
| `make iip3` | two tones 250 MHz apart in the linearity range on the extracted core at the four corners, -35 and -30 dBm a tone, with the products' slope between the two levels and a warning outside 2.8 to 3.2 dB/dB (`POWERS="-35 -30 -25"` for other levels, `IIP3_CORE=schematic` for the schematic, `benches/iip3.py --spacing` for another spacing; table in `build/iip3/`) |
| `make ctrl` | the control register's self-checking Icarus testbench and its reset test |
| `make flow` | the control register through the kit's OpenROAD flow, routed, timed at the slow and fast corners with a 5 % derate, and checked by KLayout DRC |
| `make model JOBS=4` | the model bench at the four sign-off corners, one process a corner, and its table |
| `make rfmatch ATTEMPT=a_shunt_termination` | applies one earlier RF input match of `doc/rf_match/` to a copy under `build/rf_match/` with the RF MATCH block taken out, and runs conv (tt, slow_hot), noise, power and the two-tone test on it (`baseline` runs the voltage-driven input, `matched` the copy as it stands) |
| `make rfport` | the RF port's return loss at 11.7, 12 and 12.75 GHz with the LO at -6, 0 and +6 dBm and the matching inductor at -5 %, 0 and +5 %, extracted core, every corner in both ranges (`benches/rf_port.py`, 40 runs, about 50 CPU min, table in `build/rf_port/`) |
| `make rfport-bare` | the same runs with the core on the pins and no match, over LO drive: the impedance the match is centred on (`build/rf_port_bare/`) |
| `make rfbudget` | the match's spread budget from the bare-core table: return loss and 10 dB window per corner and range with the parts at their corner values, loaded Q, step-up and a noise figure estimate (`--sweep` for the padding sweep) |

The project needs the sign-off command `signoff`, which is installed on this kind of
machine, together with ngspice, xschem, KLayout and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff` judges the benches against the specification's locked limits
(`signoff/eismixer.limits.toml` and `signoff/mixer_core.limits.toml`, equal copies of
the locked files). Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows are open it ends with SIGNOFF OPEN, and `signoff/pending` says why each one
is open.

`signoff run signoff/eismixer.toml` judges every row, the faults check included.
The two Nyquist rows stand in `signoff/pending`, recorded out of reach in the locked
limits file with three attempts each (`signoff/out_of_reach/`), so the mixer's verdict
is SIGNOFF OPEN. The drawn core's own configuration (`signoff/mixer_core.toml`) ends with
SIGNOFF PASS: DRC clean, LVS matched (64 devices, 18 ports), 630 fF of extracted wiring,
and its planted layout fault caught by LVS.

## The drawn core

`layout/mixer_core.py` places the kit's PCells one at a time from the core's netlist
in rows that are symmetric about the cell's axis: the RF quad as a cross-quad with each
pair on a diagonal, the cascode rows interleaved and mirrored, the LO pair, R_E, R_EL
and R_L mirrored, and the two tail devices on the axis. Straight Metal2 stubs reach
Metal3 tracks, joined by Metal4 trunks. The cell is 135.3 by 319.5 um. The stabilising
inductors stay lumped outside the cell, at LS1 and LS2.

![mixer core layout](doc/mixer_core_layout.png)

## Layout of the sources

| path | content |
|---|---|
| `xschem/*.sch` | the five leaf blocks (`lo_balun`, `mixer_core`, `if_buffer`, `bias`, `trim_dac`) |
| `spice/eismixer.spice` | the hand-written top level, with `ind_q10.spice` (the stabilising inductors) and `wire_loads.spice` (estimated wire loads between the blocks) |
| `layout/mixer_core.py` | the core's layout script |
| `rtl/eismixer_ctrl.sv` | the control register |
| `benches/` | ngspice decks `conv`, `core`, `power`, `kick`, `noise` with their post scripts and their shared fixture, the command benches `stab.py`, `trim.py`, `model.py`, `pairs.py`, `drive.py` (the ranges with the register's output cells on the logic pins), `mode.py` (the register in Icarus through d_cosim, `mode_ctrl.sv`), `ctrl.py` and `flow.py` (with `ctrl/` and `flow/`), and the scripts behind the make targets |
| `eismixer/` | measurement code: tone phasors, supply figures, kick decay, noise figure and its source shares, settling after a clock edge, trim solve, the netlist reader, the pumped-stability check, the model, and the readers of the flow's and the sign-off run's reports |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits copies and the pending list |
| `.ci/` | the CI script `run` |
| `doc/` | the datasheet and its generator (`datasheet.py`), the model and control-logic notes, design notes, the design review tables, the crossings, the noise sweep, the RF match attempts (`rf_match/`) and the layout picture |

No test case of our own is a listed miss at present.

Findings in tools the project cannot change:

- The sign-off command reads a row's `out_of_reach` entries as paths of record files,
  and stops its whole spec check with an uncaught OSError when an entry is longer than
  a file name may be, instead of failing that row with a message. The locked limits
  file once gave the Nyquist rows' records as text and met this; it now names record
  files (`signoff/out_of_reach/`), so the spec check runs whole.

- ngspice's VBIC noise code places the thermal noise of rbp (the parasitic transistor's
  base resistance) across the nodes of r_e. In `.noise` of one npn13G2 it acts like
  about 4.5 ohm more in the emitter loop, which puts 0.26 to 0.33 dB into the noise
  bench's figure, all of it in the quad's ohmic share (`doc/model.rst`, noise
  section). The noise bench's figure is left as ngspice gives it, so it errs high.
