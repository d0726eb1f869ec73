* Stand-in pixel column with col left undriven
.subckt pixel_column vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col calline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 park vbn
+ ref_sel0 ref_sel1 ref_line
vhold hold vss 2.5
vpd0 hold pd0 0
vpd1 hold pd1 0
vpd2 hold pd2 0
vpd3 hold pd3 0
vpd4 hold pd4 0
vpd5 hold pd5 0
vpd6 hold pd6 0
vpd7 hold pd7 0
vpd8 hold pd8 0
vpd9 hold pd9 0
vpd10 hold pd10 0
vpd11 hold pd11 0
vpd12 hold pd12 0
vpd13 hold pd13 0
vpd14 hold pd14 0
vpd15 hold pd15 0
rcalline calline vss 1meg
.ends

* kit devices of the bench
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
rchannel d s 100k
.ends
.subckt cap_cmim top bottom w=1u l=1u
cplate top bottom 1p
.ends
