# eismixer

eismixer is a double-balanced, emitter-injected downconversion mixer IP for the Ku-band
receive chain of a satellite-terminal radio on IHP SG13G2. It converts 12 GHz RF to a
1.5 GHz IF with a 0 dBm, 10.5 GHz LO, from and into 100 ohm differential ports, on a
3.0 to 3.6 V supply from -40 to 85 C. A RANGE pin selects high gain or high linearity,
and a five-bit TRIM word nulls the LO leakage at the IF output.

Each LO transistor drives the joined emitters of one RF pair, the arrangement of the
source-injected cell of *Contribution to the design of frequency converters*
(doctoral thesis, Toulouse, 2001), chapter 2 §I.1.2, built here with HBTs. The LO pair
is a limiting differential pair on a tail current mirrored from IREF, so each RF pair
carries the whole tail for half of every LO period and the pumping depth follows IREF,
not the LO swing or VBE. A series L-C on each of the RF pairs' emitter nodes, resonant
at 4 GHz between the IF and the RF, keeps the pumped cell stable (same thesis, chapter 2
§III.4). A cascode row over the RF quad holds every HBT under 1.5 V collector to emitter
and splits each collector current between a load device and a dump device, which is the
range switch: in the linearity range a second tail device raises the tail 2.5 times and
the dump cascodes take three quarters of each quad current to VCC.

```
 LOP/LON ─► [lo_balun] ─► LO pair Q1,Q2 ─► emitters of RF pairs ─► RF quad Q3..Q6 ─► cascode row ─► R_L ─► [if_buffer] ─► IFP/IFN
            limiting pair,  R_EL = 10 ohm    │                      bases RFP/RFN      load Q7..Q10 (3 x Nx=1 each)
            mirrored sink,  to a common      ▼                      (R_B = 2 kohm)     dump Q11..Q14 (4 x Nx=2 + Nx=1 each) ─► VCC
            R_mc 60 ohm     tail QT1 (+QT2 in the linearity range)
                                   series C (core) + 0.75 nH, Q = 10 (top level) to GND
 IREF ─► [bias] ─► VB_MIRROR (every current sink), VB_TAILX (linearity range), VB_LO, VB_RF, VB_CAS, VB_DUMP, VB_BAL, VB_DAC
 RANGE ─►┘
 TRIM[4:0] ─► [trim_dac] ─► RF base bias nodes (offset between RFP and RFN)
```

## Ports

| pin | direction | level | function |
|---|---|---|---|
| RFP, RFN | in | AC-coupled | RF input, 12 GHz, 100 ohm differential source |
| LOP, LON | in | AC-coupled, 100 ohm terminated | LO input, 10.5 GHz, 0 dBm |
| IFP, IFN | out | DC 1.35 to 1.95 V in high gain, 0.3 V higher in the linearity range | IF output, 1.5 GHz, into 100 ohm differential |
| IREF | in | pin near 1.85 V at tt (a cascoded master under a beta helper) | 100 uA at tt, a 1.2 V reference across a kit rsil of 12 kohm; every block current is a copy of it |
| RANGE | in | 1.2 V CMOS (vddd 1.08 to 1.32 V) | 0: high gain, 1: linearity range |
| TRIM0..TRIM4 | in | 1.2 V CMOS | LO-leakage trim code, TRIM4 the MSB, 10000b balanced |
| VCC | supply | 3.0 to 3.6 V | |
| GND | supply | | |

## Results

Every figure below comes from the schematic netlists (no layout exists yet) in the
run named, at the corner given. The sign-off corners are tt (3.3 V, 27 C), slow_cold
(ss, 3.0 V, -40 C), slow_hot (ss, 3.0 V, 85 C) and fast_cold (ff, 3.6 V, -40 C).
The noise figure is an estimate from `.noise` at eight frozen LO phases, because
ngspice has no periodic noise analysis.

Run: `signoff run signoff/eismixer.toml` on the schematic netlists; the IIP3 line is
`make iip3 CORNER=fast_cold`. Figures are per corner in the order tt, slow_cold, slow_hot,
fast_cold where four are given.

| figure | limit | result (schematic) | met |
|---|---|---|---|
| conversion gain, high-gain range (conv) | >= 6 dB | 13.0, 12.7, 6.6, 16.3 dB | yes, on the schematic |
| gain step between ranges (conv) | 8 to 12 dB | 10.5, 10.6, 7.9, 11.5 dB | no, slow_hot |
| conversion gain, linearity range (conv) | >= -6 dB | 2.5, 2.1, -1.3, 4.9 dB | yes |
| largest V_CE of any HBT, both ranges, TRIM 00000/10000/11111 (conv) | <= 1.5 V | 1.43, 1.42, 1.33, 1.56 V | no, fast_cold |
| RF input return loss, 12 GHz, LO on (conv) | >= 10 dB (own row) | 0.8 to 1.0 dB | no |
| IF output return loss, 1.5 GHz, LO off (power) | >= 10 dB (own row) | 23.9, 21.1, 18.8, 11.7 dB | yes |
| supply power, high gain / linearity, tt (power) | <= 100 mW | 66.0 / 77.9 mW | yes |
| start-up after a 100 ns supply ramp (power) | <= 1000 ns | 34, 34, 52, 18 ns | yes |
| kicked transient residual, high gain (kick) | <= 0.1 | 0.003, 0.002, 0.011, 0.010 | yes |
| kicked transient residual, linearity (kick) | <= 0.1 | 0.004, 0.003, 0.014, 0.076 | yes |
| SSB noise figure, high gain, tt, estimate from `.noise` (noise) | <= 12 dB | 10.0 dB | yes |
| LO leakage after trim, 20 seeds at tt, worse range (trim) | <= -35 dBm | -58.2 to -42.2 dBm | yes |
| LO leakage untrimmed (code 10000b), 20 seeds, worse range (trim) | printed | -51.8 to -28.5 dBm | |
| Nyquist distance, high gain (stab) | >= 0.2 | -0.011, -0.007, -0.020, -0.008 | no (see below) |
| Nyquist distance, linearity (stab) | >= 0.2 | 0.002, 0.001, -0.004, -0.001 | no (see below) |
| IIP3, linearity range, fast_cold, two tones on the transistors (make iip3) | >= -5 dBm (the row is on the model) | -2.7 dBm at -25 dBm a tone, -4.9 at -20 | not judged |

The Nyquist figures are set near 570 GHz, above the HBTs' fmax, where the frozen device
models are extrapolated. Below 200 GHz the locus stays 70 or more from the origin, and the
kicked transients decay at every corner. `signoff/pending` keeps the open rows with their
reasons, and `doc/design_notes.rst` the failures met on the way.

The gain row of the specification is on the extracted core. No layout exists yet, so
the figures above are the schematic's.

## Setting up and running

Two commands set up a fresh machine of this kind and run the work:

```
make typ          # netlists, then both ranges' conversion gain at tt from a transient FFT
make check        # installs pytest, runs the tests, then signoff run signoff/eismixer.toml
```

CI runs `.ci/run`, which checks the machine's tools and the kit, prints
`signoff/pending`, calls `make check` and prints its wall time. On a clean clone on an
8-core machine of this kind two runs took 14 min 01 s and 17 min 03 s and ended with
SIGNOFF OPEN, within the 30 minutes aimed at. The trim bench's 20 mismatch samples take the largest share.
Other targets: `make stab MODE=hg|lin` sweeps the pumped-stability check over LO drive
from -6 to +6 dBm, and `make trim SEED=7` trims one mismatch sample in both ranges.

The project needs the sign-off command `signoff`, which is installed on this kind of
machine, together with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff` judges the benches against the specification's locked limits
(`signoff/eismixer.limits.toml`, an equal copy of the locked file). Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows are open it ends with
SIGNOFF OPEN, and `signoff/pending` says why each one is open.

## Layout of the sources

| path | content |
|---|---|
| `xschem/*.sch` | the five leaf blocks (`lo_balun`, `mixer_core`, `if_buffer`, `bias`, `trim_dac`); `trim_dac.sch` is generated by `xschem/trim_dac_gen.py` |
| `spice/eismixer.spice` | the hand-written top level, with `ind_q10.spice` (the stabilising inductors) and `wire_loads.spice` (estimated wire loads) |
| `benches/` | ngspice decks `conv`, `power`, `kick`, `noise` with their post scripts, and the command benches `stab.py` and `trim.py` |
| `eismixer/` | measurement code: tone phasors, supply figures, kick decay, noise figure, trim solve, the pumped-stability check |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design notes and the design review table |

## Known misses of our own tests

- `tests/test_pumped.py::test_capacitor_less_stable_signed` is expected to fail. The
  whole-locus figure of the small test circuit is set near 1 THz, where the frozen
  device models are extrapolated, and it ranks the plain capacitor as the more stable
  variant. The same comparison below 200 GHz passes.
