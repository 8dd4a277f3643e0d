* eismixer in its conversion fixture: IREF, logic pins, RF and LO sources, IF load
* parameters: rangebit, trim0..trim4, prf and plo (dBm available)
.include spice/eismixer.spice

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

* RF and LO from 100 ohm differential sources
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
