* Sixteen-pixel column
.subckt pixel_column vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col calline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 park vbn
+ ref_sel0 ref_sel1 ref_line

* pixels
xpix0 vdd vss pd0 col calline sel0 cal0 vbn pixel
xpix1 vdd vss pd1 col calline sel1 cal1 vbn pixel
xpix2 vdd vss pd2 col calline sel2 cal2 vbn pixel
xpix3 vdd vss pd3 col calline sel3 cal3 vbn pixel
xpix4 vdd vss pd4 col calline sel4 cal4 vbn pixel
xpix5 vdd vss pd5 col calline sel5 cal5 vbn pixel
xpix6 vdd vss pd6 col calline sel6 cal6 vbn pixel
xpix7 vdd vss pd7 col calline sel7 cal7 vbn pixel
xpix8 vdd vss pd8 col calline sel8 cal8 vbn pixel
xpix9 vdd vss pd9 col calline sel9 cal9 vbn pixel
xpix10 vdd vss pd10 col calline sel10 cal10 vbn pixel
xpix11 vdd vss pd11 col calline sel11 cal11 vbn pixel
xpix12 vdd vss pd12 col calline sel12 cal12 vbn pixel
xpix13 vdd vss pd13 col calline sel13 cal13 vbn pixel
xpix14 vdd vss pd14 col calline sel14 cal14 vbn pixel
xpix15 vdd vss pd15 col calline sel15 cal15 vbn pixel

* dummy pixels at the ends
* Their switches are held off and their sinks unbiased, so they only add the edge geometry and the
* junctions that a drawn pixel puts on col and calline.
xdummy_top vdd vss pd_dummy_top col calline vss vss vss pixel
xdummy_bottom vdd vss pd_dummy_bottom col calline vss vss vss pixel

* reference rows
* Each is a pixel without a photodiode, read like a pixel row, so every frame sees the column's
* common drift with temperature and supply. The 100 nA row is the park load: park closes its
* switch onto calline whenever no row calibrates, and calline then carries the 100 nA output.
* The 1 nA row takes the generator's 1 nA output on its own line, with its switch always on.
xref100 vdd vss ref100 col calline ref_sel0 park vbn pixel
xref1 vdd vss ref1 col ref_line ref_sel1 vdd vbn pixel
.ends pixel_column
