* Column slice
.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 iref
+ ibias out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hi hi_b sh
+ sh_b park ref_sel0 ref_sel1 xsel col vbn xbus

* pixel array
xarray vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col calline
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1
+ cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 park vbn ref_sel0
+ ref_sel1 ref_line pixel_column

* bias, generator and readout
xbias vdd vss ibias vbn ibuf colload
xgen vdd vss iref calline hi hi_b ref_line xsel xbus calgen
xhold vdd vss col held sh sh_b sample_hold
xbuffer vdd vss held out ibuf buffer

* wire loads
* Row lines cross one 25 um pitch of Metal3 from the drivers, 0.1 fF/um with the gate they drive.
cwsel0 sel0 vss 5f
cwsel1 sel1 vss 5f
cwsel2 sel2 vss 5f
cwsel3 sel3 vss 5f
cwsel4 sel4 vss 5f
cwsel5 sel5 vss 5f
cwsel6 sel6 vss 5f
cwsel7 sel7 vss 5f
cwsel8 sel8 vss 5f
cwsel9 sel9 vss 5f
cwsel10 sel10 vss 5f
cwsel11 sel11 vss 5f
cwsel12 sel12 vss 5f
cwsel13 sel13 vss 5f
cwsel14 sel14 vss 5f
cwsel15 sel15 vss 5f
cwref_sel0 ref_sel0 vss 5f
cwref_sel1 ref_sel1 vss 5f
cwcal0 cal0 vss 5f
cwcal1 cal1 vss 5f
cwcal2 cal2 vss 5f
cwcal3 cal3 vss 5f
cwcal4 cal4 vss 5f
cwcal5 cal5 vss 5f
cwcal6 cal6 vss 5f
cwcal7 cal7 vss 5f
cwcal8 cal8 vss 5f
cwcal9 cal9 vss 5f
cwcal10 cal10 vss 5f
cwcal11 cal11 vss 5f
cwcal12 cal12 vss 5f
cwcal13 cal13 vss 5f
cwcal14 cal14 vss 5f
cwcal15 cal15 vss 5f
* Steering, hold and park lines run about 150 um along the column foot.
cwhi hi vss 15f
cwhi_b hi_b vss 15f
cwsh sh vss 15f
cwsh_b sh_b vss 15f
cwpark park vss 15f
* The 1 nA reference line runs about 50 um from the generator to the foot of the core.
cwref_line ref_line vss 5f
* col runs about 50 um of Metal2 from the core to the sample-and-hold, 0.1 fF/um.
cwcol col vss 5f
* vbn runs the column height, 450 um of Metal2, beside vss.
cwvbn vbn vss 45f
.ends slice
