* core: high-gain conversion gain with the mixer core as drawn
.param rangebit=0 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.param prf=-30 plo=0
.include benches/fixture.spice

* 10 ns to settle from the operating point, then four IF periods; steps held to 1.5 ps as in conv
.control
set num_threads=1
save v(ifp) v(ifn)
tran 1p 12.7n 10n 1.5p
write core_r0_c16.raw
.endc
.end
