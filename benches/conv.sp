* conv: conversion gain in both ranges and the collector-emitter voltage of every HBT
.include spice/eismixer.spice

.param rangebit=0 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.param prf=-30 plo=0
.param vrf={sqrt(800*1e-3*pwr(10,prf/10))/2} vlo={sqrt(800*1e-3*pwr(10,plo/10))/2}

vcc vcc 0 {vdd}

* IREF: 1.2 V across a kit rsil, copied into the pin through 1 Mohm
vref ref 0 1.2
vsense ref refr 0
xrref refr 0 0 rsil w=0.5e-6 l=855.57e-6 m=1 b=0
fcopy 0 iref vsense 1
rcopy iref 0 1meg

* logic pins at vddd levels through 1 kohm
vrange rangesrc 0 {vddd*rangebit}
rrange rangesrc range 1k
vtrim0 t0src 0 {vddd*trim0}
rtrim0 t0src t0 1k
vtrim1 t1src 0 {vddd*trim1}
rtrim1 t1src t1 1k
vtrim2 t2src 0 {vddd*trim2}
rtrim2 t2src t2 1k
vtrim3 t3src 0 {vddd*trim3}
rtrim3 t3src t3 1k
vtrim4 t4src 0 {vddd*trim4}
rtrim4 t4src t4 1k

* RF and LO from 100 ohm differential sources, available powers prf and plo
vrfp rfsp 0 dc 0 sin(0 {vrf} 12G)
vrfn rfsn 0 dc 0 sin(0 {-vrf} 12G)
rrfp rfsp rfp 50
rrfn rfsn rfn 50
vlop losp 0 dc 0 sin(0 {vlo} 10.5G)
vlon losn 0 dc 0 sin(0 {-vlo} 10.5G)
rlop losp lop 50
rlon losn lon 50

xdut rfp rfn lop lon ifp ifn iref range t0 t1 t2 t3 t4 vcc 0 eismixer

* IF: 100 ohm differential load and the pads
rload ifp ifn 100
cpadp ifp 0 80f
cpadn ifn 0 80f

.options method=gear reltol=1e-4

* Each case settles 10 ns (the op already holds the self-heating) and keeps the last
* four IF periods, a whole number of periods of every tone on the 1.5 GHz grid.
.control
set num_threads=1
save all

alterparam rangebit=0
reset
tran 0.5p 12.7n 10n 0.5p
write conv_r0_c16.raw

alterparam rangebit=1
reset
tran 0.5p 12.7n 10n 0.5p
write conv_r1_c16.raw

alterparam trim4=0
reset
tran 0.5p 12.7n 10n 0.5p
write conv_r1_c0.raw

alterparam rangebit=0
reset
tran 0.5p 12.7n 10n 0.5p
write conv_r0_c0.raw

alterparam trim0=1
alterparam trim1=1
alterparam trim2=1
alterparam trim3=1
alterparam trim4=1
reset
tran 0.5p 12.7n 10n 0.5p
write conv_r0_c31.raw

alterparam rangebit=1
reset
tran 0.5p 12.7n 10n 0.5p
write conv_r1_c31.raw
.endc
.end
