* conv: conversion gain in both ranges and the collector-emitter voltage of every HBT
.param rangebit=0 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.param prf=-30 plo=0
.include benches/fixture.spice

* Each case settles 10 ns (the op already holds the self-heating) and keeps the last
* four IF periods, a whole number of periods of every tone on the 1.5 GHz grid.
* TRIM 00000 runs in high gain and 11111 in the linearity range: each DAC bit is seen in
* both states, and the DAC's devices do not depend on the range. These two runs only give
* V_CE, so they keep 6 to 8.7 ns. Steps are held to 1.5 ps, 63 an LO period, where the truncation
* error already holds most of them; the design notes compare 1 ps at every corner.
* Each case also writes its operating point, where the sine sources stand at 0 V: V_CE with the
* LO off.
.control
set num_threads=1
save all

alterparam rangebit=0
reset
op
write op_r0_c16.raw
tran 1p 12.7n 10n 1.5p
write conv_r0_c16.raw

alterparam rangebit=1
reset
op
write op_r1_c16.raw
tran 1p 12.7n 10n 1.5p
write conv_r1_c16.raw

alterparam trim0=1
alterparam trim1=1
alterparam trim2=1
alterparam trim3=1
alterparam trim4=1
reset
op
write op_r1_c31.raw
tran 1p 8.7n 6n 1.5p
write conv_r1_c31.raw

alterparam rangebit=0
alterparam trim0=0
alterparam trim1=0
alterparam trim2=0
alterparam trim3=0
alterparam trim4=0
reset
op
write op_r0_c0.raw
tran 1p 8.7n 6n 1.5p
write conv_r0_c0.raw
.endc
.end
