* power: supply power in both ranges with the LO on, and start-up after a supply ramp
.include spice/eismixer.spice

.param rangebit=0 plo=0 loon=1 ramp=0
.param vlo={loon*sqrt(800*1e-3*pwr(10,plo/10))/2}

vcc vcc 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})

vref ref 0 1.2
vsense ref refr 0
xrref refr 0 0 rsil w=0.5e-6 l=855.57e-6 m=1 b=0
fcopy 0 iref vsense 1
rcopy iref 0 1meg

vrange rangesrc 0 {vddd*rangebit}
rrange rangesrc range 1k
vtrim4 t4src 0 {vddd}
rtrim4 t4src t4 1k
rtrim0 t0 0 1k
rtrim1 t1 0 1k
rtrim2 t2 0 1k
rtrim3 t3 0 1k

rrfp rfp 0 50
rrfn rfn 0 50
vlop losp 0 dc 0 sin(0 {vlo} 10.5G)
vlon losn 0 dc 0 sin(0 {-vlo} 10.5G)
rlop losp lop 50
rlon losn lon 50

xdut rfp rfn lop lon ifp ifn iref range t0 t1 t2 t3 t4 vcc 0 eismixer

* 100 ohm load, split so that it can also drive the port for its return loss
rloadp ifp portp 50
rloadn ifn portn 50
vport portp portn dc 0 ac 1
cpadp ifp 0 80f
cpadn ifn 0 80f

.options method=gear reltol=1e-4

* Power with the LO on: 8 ns, averaged over the last 2 ns (21 LO periods), steps held to 1.5 ps.
* Start-up: LO off, coarse steps, 100 ns ramp then 900 ns.
* IF return loss: small signal at 1.5 GHz with the LO off.
* LO return loss: the LO port's phasors at 10.5 GHz over the same 2 ns.
* reset drops the save list, so it is given again after each one.
.control
set num_threads=1
save i(vcc) v(lop) v(lon) i(vlop) i(vlon)

tran 1p 8n 6n 1.5p
write power_r0.raw

alterparam rangebit=1
reset
save i(vcc) v(lop) v(lon) i(vlop) i(vlon)
tran 1p 8n 6n 1.5p
write power_r1.raw

alterparam rangebit=0
alterparam loon=0
alterparam ramp=1
reset
save i(vcc)
tran 50p 1000n 0 50p
write power_ramp.raw

alterparam ramp=0
reset
save v(ifp) v(ifn) v(portp) v(portn)
ac lin 1 1.5G 1.5G
write power_port.raw
.endc
.end
