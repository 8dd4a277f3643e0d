* noise: SSB noise figure of the high-gain range, estimated from .noise at frozen LO phases
.include spice/eismixer.spice

.param prf=-30 plo=0 frozen=0 vbase1=0 vbase2=0
.param vrf={sqrt(800*1e-3*pwr(10,prf/10))/2} vlo={sqrt(800*1e-3*pwr(10,plo/10))/2}

vcc vcc 0 {vdd}

vref ref 0 1.2
vsense ref refr 0
xrref refr 0 0 rsil w=0.5e-6 l=855.57e-6 m=1 b=0
fcopy 0 iref vsense 1
rcopy iref 0 1meg

rrange range 0 1k
vtrim4 t4src 0 {vddd}
rtrim4 t4src t4 1k
rtrim0 t0 0 1k
rtrim1 t1 0 1k
rtrim2 t2 0 1k
rtrim3 t3 0 1k

* the source resistors are the reference noise; the RF source also drives .noise
vrfp rfsp 0 dc 0 ac 1 sin(0 {(1-frozen)*vrf} 12G)
vrfn rfsn 0 dc 0 sin(0 {-(1-frozen)*vrf} 12G)
rrfp rfsp rfp 50
rrfn rfsn rfn 50
vlop losp 0 dc 0 sin(0 {(1-frozen)*vlo} 10.5G)
vlon losn 0 dc 0 sin(0 {-(1-frozen)*vlo} 10.5G)
rlop losp lop 50
rlon losn lon 50

xdut rfp rfn lop lon ifp ifn iref range t0 t1 t2 t3 t4 vcc 0 eismixer

* frozen runs hold the LO pair's bases at one instant of the pumped run: a DC
* source behind 1 H, open at the IF, and 1e12 ohm away while the LO runs
rfreeze1 xdut.xcore.lobase1 freeze1 {1e12*(1-frozen)+1m}
lfreeze1 freeze1 hold1 1
vfreeze1 hold1 0 {vbase1}
rfreeze2 xdut.xcore.lobase2 freeze2 {1e12*(1-frozen)+1m}
lfreeze2 freeze2 hold2 1
vfreeze2 hold2 0 {vbase2}

rload ifp ifn 100
cpadp ifp 0 80f
cpadn ifn 0 80f

.options method=gear reltol=1e-4

* The pumped gain comes from a transient; each frozen phase gives the output noise
* density at the IF through the LO-biased operating point of that instant. The same
* phase then gives every source's noise at the quad's bases and the AC transfers on a
* 1.5 GHz grid to 43.5 GHz, which holds each band k*10.5G +- 1.5G up to k = 4, so that
* the post script can take each band at its own frequency.
.control
set num_threads=1
save v(ifp) v(ifn) v(xdut.xcore.lobase1) v(xdut.xcore.lobase2)
tran 1p 12.7n 10n 1.5p
write noise_gain.raw v(ifp) v(ifn) v(xdut.xcore.lobase1) v(xdut.xcore.lobase2)
set pumped = $curplot

alterparam frozen=1
foreach k 0 1 2 3 4 5 6 7
  setplot $pumped
  let instant = 12n + $k * 95.238095p / 8
  meas tran base1 find v(xdut.xcore.lobase1) at=$&instant
  meas tran base2 find v(xdut.xcore.lobase2) at=$&instant
  alterparam vbase1=$&base1
  alterparam vbase2=$&base2
  reset
  noise v(ifp,ifn) vrfp lin 1 1.5G 1.5G 1
  wrdata noise_phase{$k}.txt onoise_spectrum
  write noise_sources{$k}.raw
  noise v(xdut.trim_p,xdut.trim_n) vrfp lin 29 1.5G 43.5G 1
  * a sweep of several points leaves the integrated noise as the current plot
  setplot previous
  write noise_bases{$k}.raw
  ac lin 29 1.5G 43.5G
  write noise_transfer{$k}.raw v(ifp) v(ifn) v(xdut.trim_p) v(xdut.trim_n)
end
.endc
.end
