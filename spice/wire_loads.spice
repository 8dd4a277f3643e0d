* estimated wire loads of the runs between the blocks; wiring inside the drawn core comes from its extraction
* LO and IF runs: about 150 um of Metal5 each at 0.12 fF/um plus vias
* RF runs are short, pad-side only; tank runs carry the inductor's pad
.subckt wire_loads rfp rfn lo_p lo_n if_p if_n out_p out_n ls1 ls2 trim_p trim_n gnd
crfp rfp gnd 10f
crfn rfn gnd 10f
clop lo_p gnd 20f
clon lo_n gnd 20f
cifp if_p gnd 15f
cifn if_n gnd 15f
coutp out_p gnd 15f
coutn out_n gnd 15f
cls1 ls1 gnd 30f
cls2 ls2 gnd 30f
ctrimp trim_p gnd 5f
ctrimn trim_n gnd 5f
.ends

* RF match beside the core: cmim bottom plate, the run to the core's RF pin and the inductor's taps
.subckt match_wires rf_bp rf_bn gnd
cnodep rf_bp gnd 10f
cnoden rf_bn gnd 10f
.ends
