* Row and control level shifters

* Lines shared by every slice of an array
.subckt row_drivers vdd vss vddd sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7
+ sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2
+ sel_inb3 sel_inb4 sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12
+ sel_inb13 sel_inb14 sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7
+ cal_in8 cal_in9 cal_in10 cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2
+ cal_inb3 cal_inb4 cal_inb5 cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12
+ cal_inb13 cal_inb14 cal_inb15 sh_in sh_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 sel0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2
+ cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 sh sh_b ref_sel0 ref_sel1

* row select
xsel0 vdd vss vddd sel_in0 sel_inb0 sel0 levelshift
xsel1 vdd vss vddd sel_in1 sel_inb1 sel1 levelshift
xsel2 vdd vss vddd sel_in2 sel_inb2 sel2 levelshift
xsel3 vdd vss vddd sel_in3 sel_inb3 sel3 levelshift
xsel4 vdd vss vddd sel_in4 sel_inb4 sel4 levelshift
xsel5 vdd vss vddd sel_in5 sel_inb5 sel5 levelshift
xsel6 vdd vss vddd sel_in6 sel_inb6 sel6 levelshift
xsel7 vdd vss vddd sel_in7 sel_inb7 sel7 levelshift
xsel8 vdd vss vddd sel_in8 sel_inb8 sel8 levelshift
xsel9 vdd vss vddd sel_in9 sel_inb9 sel9 levelshift
xsel10 vdd vss vddd sel_in10 sel_inb10 sel10 levelshift
xsel11 vdd vss vddd sel_in11 sel_inb11 sel11 levelshift
xsel12 vdd vss vddd sel_in12 sel_inb12 sel12 levelshift
xsel13 vdd vss vddd sel_in13 sel_inb13 sel13 levelshift
xsel14 vdd vss vddd sel_in14 sel_inb14 sel14 levelshift
xsel15 vdd vss vddd sel_in15 sel_inb15 sel15 levelshift

* calibration switches
xcal0 vdd vss vddd cal_in0 cal_inb0 cal0 levelshift
xcal1 vdd vss vddd cal_in1 cal_inb1 cal1 levelshift
xcal2 vdd vss vddd cal_in2 cal_inb2 cal2 levelshift
xcal3 vdd vss vddd cal_in3 cal_inb3 cal3 levelshift
xcal4 vdd vss vddd cal_in4 cal_inb4 cal4 levelshift
xcal5 vdd vss vddd cal_in5 cal_inb5 cal5 levelshift
xcal6 vdd vss vddd cal_in6 cal_inb6 cal6 levelshift
xcal7 vdd vss vddd cal_in7 cal_inb7 cal7 levelshift
xcal8 vdd vss vddd cal_in8 cal_inb8 cal8 levelshift
xcal9 vdd vss vddd cal_in9 cal_inb9 cal9 levelshift
xcal10 vdd vss vddd cal_in10 cal_inb10 cal10 levelshift
xcal11 vdd vss vddd cal_in11 cal_inb11 cal11 levelshift
xcal12 vdd vss vddd cal_in12 cal_inb12 cal12 levelshift
xcal13 vdd vss vddd cal_in13 cal_inb13 cal13 levelshift
xcal14 vdd vss vddd cal_in14 cal_inb14 cal14 levelshift
xcal15 vdd vss vddd cal_in15 cal_inb15 cal15 levelshift

* sample strobe and its complement
xsh vdd vss vddd sh_in sh_inb sh sh_b hold_driver

* reference row select
xref_sel0 vdd vss vddd ref_sel_in0 ref_sel_inb0 ref_sel0 levelshift
xref_sel1 vdd vss vddd ref_sel_in1 ref_sel_inb1 ref_sel1 levelshift

.ends row_drivers

* Sample strobe and its complement
.subckt hold_driver vdd vss vddd sh_in sh_inb sh sh_b

* sh passes an always-on transmission gate sized to delay it as much as
* the inverter delays sh_b, so the dummy switch turns with the main switch.
xshift vdd vss vddd sh_in sh_inb shifted levelshift
xpassn shifted vdd sh vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpassp shifted vss sh vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn sh_b shifted vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp sh_b shifted vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends hold_driver

* Steering and park lines, one set a slice
.subckt slice_drivers vdd vss vddd hi_in hi_inb park_in park_inb hi hi_b park

* generator steering and its complement
xhi vdd vss vddd hi_in hi_inb hi levelshift
xhi_bn hi_b hi vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhi_bp hi_b hi vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* calibration line park
xpark vdd vss vddd park_in park_inb park levelshift

.ends slice_drivers

* One column's drivers
.subckt drivers vdd vss vddd sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8
+ sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3
+ sel_inb4 sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13
+ sel_inb14 sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8
+ cal_in9 cal_in10 cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3
+ cal_inb4 cal_inb5 cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13
+ cal_inb14 cal_inb15 hi_in hi_inb sh_in sh_inb park_in park_inb sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8
+ cal9 cal10 cal11 cal12 cal13 cal14 cal15 hi hi_b sh sh_b park ref_sel_in0 ref_sel_in1
+ ref_sel_inb0 ref_sel_inb1 ref_sel0 ref_sel1

xrow vdd vss vddd sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9
+ sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4
+ sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14
+ sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10
+ cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5
+ cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15
+ sh_in sh_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8
+ cal9 cal10 cal11 cal12 cal13 cal14 cal15 sh sh_b ref_sel0 ref_sel1 row_drivers
xslice vdd vss vddd hi_in hi_inb park_in park_inb hi hi_b park slice_drivers
.ends drivers
