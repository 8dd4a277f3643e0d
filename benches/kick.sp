* kick: the pumped core settles after a current kick on its emitter nodes
.include spice/eismixer.spice

.param rangebit=0 plo=0 kick=0
.param vlo={sqrt(800*1e-3*pwr(10,plo/10))/2}

vcc vcc 0 {vdd}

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

rload ifp ifn 100
cpadp ifp 0 80f
cpadn ifn 0 80f

* KICK
* 20 mA for 0.3 ps with 0.2 ps edges into two emitter nodes at 7 ns, 73 LO periods from the op
* (the residual is a difference of two runs, so the slow self-heating drift cancels): its spectrum reaches past 1 THz,
* and its 6 fC lift the response well over the 0.1 mV that two runs differ by after their steps part
ikick1 0 xdut.xcore.tail1 pulse(0 {kick} 7n 0.2p 0.2p 0.3p 1)
ikick2 0 xdut.xcore.col3 pulse(0 {kick} 7n 0.2p 0.2p 0.3p 1)

* FINE WINDOW
* A free-standing pulse train puts a breakpoint every 100 fs for 100 ps from the kick, so the
* steps there resolve ringing up to about 1 THz (the check's least distance lies near 500 GHz).
* The rest of the run keeps a 1 ps limit, 95 steps an LO period. 0.5 ps gave the same
* residuals at tt for 1.6 times the CPU time; at fast_cold in the linearity range its quiet
* and kicked runs parted by 0.2 mV after 10 ns (residual 0.021), where 1 ps stays under 5 uV.
vtick tick 0 pulse(0 1 7n 100f 100f 100f 400f 250)
rtick tick 0 1k

.options method=gear reltol=1e-4

* reset drops the save list, so it is given again after each one
.control
set num_threads=1

foreach rbit 0 1
  alterparam rangebit=$rbit
  alterparam kick=0
  reset
  save v(xdut.xcore.tail1) v(xdut.xcore.tail2) v(xdut.xcore.col3) v(xdut.xcore.col5)
  tran 1p 12n 6n 1p
  write kick_r{$rbit}_quiet.raw
  alterparam kick=20m
  reset
  save v(xdut.xcore.tail1) v(xdut.xcore.tail2) v(xdut.xcore.col3) v(xdut.xcore.col5)
  tran 1p 12n 6n 1p
  write kick_r{$rbit}_kicked.raw
end
rusage time
.endc
.end
