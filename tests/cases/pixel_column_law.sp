* Logarithmic stand-in for the pixel column
* While its sel is high, row i drives col to 2.9 V less slope_i mV for each decade of its
* photocurrent above 1 pA. The slopes are .param lines of the test.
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
bcol col vss v = (v(sel0) > 1.65 ? 2.9 - slope_0 / 1000 * log10(abs(i(vpd0)) / 1e-12) : 0)
+ + (v(sel1) > 1.65 ? 2.9 - slope_1 / 1000 * log10(abs(i(vpd1)) / 1e-12) : 0)
+ + (v(sel2) > 1.65 ? 2.9 - slope_2 / 1000 * log10(abs(i(vpd2)) / 1e-12) : 0)
+ + (v(sel3) > 1.65 ? 2.9 - slope_3 / 1000 * log10(abs(i(vpd3)) / 1e-12) : 0)
+ + (v(sel4) > 1.65 ? 2.9 - slope_4 / 1000 * log10(abs(i(vpd4)) / 1e-12) : 0)
+ + (v(sel5) > 1.65 ? 2.9 - slope_5 / 1000 * log10(abs(i(vpd5)) / 1e-12) : 0)
+ + (v(sel6) > 1.65 ? 2.9 - slope_6 / 1000 * log10(abs(i(vpd6)) / 1e-12) : 0)
+ + (v(sel7) > 1.65 ? 2.9 - slope_7 / 1000 * log10(abs(i(vpd7)) / 1e-12) : 0)
+ + (v(sel8) > 1.65 ? 2.9 - slope_8 / 1000 * log10(abs(i(vpd8)) / 1e-12) : 0)
+ + (v(sel9) > 1.65 ? 2.9 - slope_9 / 1000 * log10(abs(i(vpd9)) / 1e-12) : 0)
+ + (v(sel10) > 1.65 ? 2.9 - slope_10 / 1000 * log10(abs(i(vpd10)) / 1e-12) : 0)
+ + (v(sel11) > 1.65 ? 2.9 - slope_11 / 1000 * log10(abs(i(vpd11)) / 1e-12) : 0)
+ + (v(sel12) > 1.65 ? 2.9 - slope_12 / 1000 * log10(abs(i(vpd12)) / 1e-12) : 0)
+ + (v(sel13) > 1.65 ? 2.9 - slope_13 / 1000 * log10(abs(i(vpd13)) / 1e-12) : 0)
+ + (v(sel14) > 1.65 ? 2.9 - slope_14 / 1000 * log10(abs(i(vpd14)) / 1e-12) : 0)
+ + (v(sel15) > 1.65 ? 2.9 - slope_15 / 1000 * log10(abs(i(vpd15)) / 1e-12) : 0)
.ends

* kit devices of the bench
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
rchannel d s 100k
.ends
.subckt cap_cmim top bottom w=1u l=1u
cplate top bottom 1p
.ends
