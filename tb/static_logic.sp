* Static logic drive
* Every logic input is a source named after its signal (vsel3, vselb3, vsh, ...), behind 2 kOhm.
* A bench sets its dc value for operating points or its pwl for transients. Both start idle with
* rows and reference rows deselected, no calibration, park on, 100 nA steered and the
* sample-and-hold tracking.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

vsel0 sel0_drive 0 dc 0 pwl(0 0)
rsel0 sel0_drive sel_in0 2k
vselb0 selb0_drive 0 dc {vddd} pwl(0 {vddd})
rselb0 selb0_drive sel_inb0 2k
vsel1 sel1_drive 0 dc 0 pwl(0 0)
rsel1 sel1_drive sel_in1 2k
vselb1 selb1_drive 0 dc {vddd} pwl(0 {vddd})
rselb1 selb1_drive sel_inb1 2k
vsel2 sel2_drive 0 dc 0 pwl(0 0)
rsel2 sel2_drive sel_in2 2k
vselb2 selb2_drive 0 dc {vddd} pwl(0 {vddd})
rselb2 selb2_drive sel_inb2 2k
vsel3 sel3_drive 0 dc 0 pwl(0 0)
rsel3 sel3_drive sel_in3 2k
vselb3 selb3_drive 0 dc {vddd} pwl(0 {vddd})
rselb3 selb3_drive sel_inb3 2k
vsel4 sel4_drive 0 dc 0 pwl(0 0)
rsel4 sel4_drive sel_in4 2k
vselb4 selb4_drive 0 dc {vddd} pwl(0 {vddd})
rselb4 selb4_drive sel_inb4 2k
vsel5 sel5_drive 0 dc 0 pwl(0 0)
rsel5 sel5_drive sel_in5 2k
vselb5 selb5_drive 0 dc {vddd} pwl(0 {vddd})
rselb5 selb5_drive sel_inb5 2k
vsel6 sel6_drive 0 dc 0 pwl(0 0)
rsel6 sel6_drive sel_in6 2k
vselb6 selb6_drive 0 dc {vddd} pwl(0 {vddd})
rselb6 selb6_drive sel_inb6 2k
vsel7 sel7_drive 0 dc 0 pwl(0 0)
rsel7 sel7_drive sel_in7 2k
vselb7 selb7_drive 0 dc {vddd} pwl(0 {vddd})
rselb7 selb7_drive sel_inb7 2k
vsel8 sel8_drive 0 dc 0 pwl(0 0)
rsel8 sel8_drive sel_in8 2k
vselb8 selb8_drive 0 dc {vddd} pwl(0 {vddd})
rselb8 selb8_drive sel_inb8 2k
vsel9 sel9_drive 0 dc 0 pwl(0 0)
rsel9 sel9_drive sel_in9 2k
vselb9 selb9_drive 0 dc {vddd} pwl(0 {vddd})
rselb9 selb9_drive sel_inb9 2k
vsel10 sel10_drive 0 dc 0 pwl(0 0)
rsel10 sel10_drive sel_in10 2k
vselb10 selb10_drive 0 dc {vddd} pwl(0 {vddd})
rselb10 selb10_drive sel_inb10 2k
vsel11 sel11_drive 0 dc 0 pwl(0 0)
rsel11 sel11_drive sel_in11 2k
vselb11 selb11_drive 0 dc {vddd} pwl(0 {vddd})
rselb11 selb11_drive sel_inb11 2k
vsel12 sel12_drive 0 dc 0 pwl(0 0)
rsel12 sel12_drive sel_in12 2k
vselb12 selb12_drive 0 dc {vddd} pwl(0 {vddd})
rselb12 selb12_drive sel_inb12 2k
vsel13 sel13_drive 0 dc 0 pwl(0 0)
rsel13 sel13_drive sel_in13 2k
vselb13 selb13_drive 0 dc {vddd} pwl(0 {vddd})
rselb13 selb13_drive sel_inb13 2k
vsel14 sel14_drive 0 dc 0 pwl(0 0)
rsel14 sel14_drive sel_in14 2k
vselb14 selb14_drive 0 dc {vddd} pwl(0 {vddd})
rselb14 selb14_drive sel_inb14 2k
vsel15 sel15_drive 0 dc 0 pwl(0 0)
rsel15 sel15_drive sel_in15 2k
vselb15 selb15_drive 0 dc {vddd} pwl(0 {vddd})
rselb15 selb15_drive sel_inb15 2k
vcal0 cal0_drive 0 dc 0 pwl(0 0)
rcal0 cal0_drive cal_in0 2k
vcalb0 calb0_drive 0 dc {vddd} pwl(0 {vddd})
rcalb0 calb0_drive cal_inb0 2k
vcal1 cal1_drive 0 dc 0 pwl(0 0)
rcal1 cal1_drive cal_in1 2k
vcalb1 calb1_drive 0 dc {vddd} pwl(0 {vddd})
rcalb1 calb1_drive cal_inb1 2k
vcal2 cal2_drive 0 dc 0 pwl(0 0)
rcal2 cal2_drive cal_in2 2k
vcalb2 calb2_drive 0 dc {vddd} pwl(0 {vddd})
rcalb2 calb2_drive cal_inb2 2k
vcal3 cal3_drive 0 dc 0 pwl(0 0)
rcal3 cal3_drive cal_in3 2k
vcalb3 calb3_drive 0 dc {vddd} pwl(0 {vddd})
rcalb3 calb3_drive cal_inb3 2k
vcal4 cal4_drive 0 dc 0 pwl(0 0)
rcal4 cal4_drive cal_in4 2k
vcalb4 calb4_drive 0 dc {vddd} pwl(0 {vddd})
rcalb4 calb4_drive cal_inb4 2k
vcal5 cal5_drive 0 dc 0 pwl(0 0)
rcal5 cal5_drive cal_in5 2k
vcalb5 calb5_drive 0 dc {vddd} pwl(0 {vddd})
rcalb5 calb5_drive cal_inb5 2k
vcal6 cal6_drive 0 dc 0 pwl(0 0)
rcal6 cal6_drive cal_in6 2k
vcalb6 calb6_drive 0 dc {vddd} pwl(0 {vddd})
rcalb6 calb6_drive cal_inb6 2k
vcal7 cal7_drive 0 dc 0 pwl(0 0)
rcal7 cal7_drive cal_in7 2k
vcalb7 calb7_drive 0 dc {vddd} pwl(0 {vddd})
rcalb7 calb7_drive cal_inb7 2k
vcal8 cal8_drive 0 dc 0 pwl(0 0)
rcal8 cal8_drive cal_in8 2k
vcalb8 calb8_drive 0 dc {vddd} pwl(0 {vddd})
rcalb8 calb8_drive cal_inb8 2k
vcal9 cal9_drive 0 dc 0 pwl(0 0)
rcal9 cal9_drive cal_in9 2k
vcalb9 calb9_drive 0 dc {vddd} pwl(0 {vddd})
rcalb9 calb9_drive cal_inb9 2k
vcal10 cal10_drive 0 dc 0 pwl(0 0)
rcal10 cal10_drive cal_in10 2k
vcalb10 calb10_drive 0 dc {vddd} pwl(0 {vddd})
rcalb10 calb10_drive cal_inb10 2k
vcal11 cal11_drive 0 dc 0 pwl(0 0)
rcal11 cal11_drive cal_in11 2k
vcalb11 calb11_drive 0 dc {vddd} pwl(0 {vddd})
rcalb11 calb11_drive cal_inb11 2k
vcal12 cal12_drive 0 dc 0 pwl(0 0)
rcal12 cal12_drive cal_in12 2k
vcalb12 calb12_drive 0 dc {vddd} pwl(0 {vddd})
rcalb12 calb12_drive cal_inb12 2k
vcal13 cal13_drive 0 dc 0 pwl(0 0)
rcal13 cal13_drive cal_in13 2k
vcalb13 calb13_drive 0 dc {vddd} pwl(0 {vddd})
rcalb13 calb13_drive cal_inb13 2k
vcal14 cal14_drive 0 dc 0 pwl(0 0)
rcal14 cal14_drive cal_in14 2k
vcalb14 calb14_drive 0 dc {vddd} pwl(0 {vddd})
rcalb14 calb14_drive cal_inb14 2k
vcal15 cal15_drive 0 dc 0 pwl(0 0)
rcal15 cal15_drive cal_in15 2k
vcalb15 calb15_drive 0 dc {vddd} pwl(0 {vddd})
rcalb15 calb15_drive cal_inb15 2k
vhi hi_drive 0 dc {vddd} pwl(0 {vddd})
rhi hi_drive hi_in 2k
vhib hib_drive 0 dc 0 pwl(0 0)
rhib hib_drive hi_inb 2k
vsh sh_drive 0 dc {vddd} pwl(0 {vddd})
rsh sh_drive sh_in 2k
vshb shb_drive 0 dc 0 pwl(0 0)
rshb shb_drive sh_inb 2k
vpark park_drive 0 dc {vddd} pwl(0 {vddd})
rpark park_drive park_in 2k
vparkb parkb_drive 0 dc 0 pwl(0 0)
rparkb parkb_drive park_inb 2k
vref_sel0 ref_sel0_drive 0 dc 0 pwl(0 0)
rref_sel0 ref_sel0_drive ref_sel_in0 2k
vref_selb0 ref_selb0_drive 0 dc {vddd} pwl(0 {vddd})
rref_selb0 ref_selb0_drive ref_sel_inb0 2k
vref_sel1 ref_sel1_drive 0 dc 0 pwl(0 0)
rref_sel1 ref_sel1_drive ref_sel_in1 2k
vref_selb1 ref_selb1_drive 0 dc {vddd} pwl(0 {vddd})
rref_selb1 ref_selb1_drive ref_sel_inb1 2k
