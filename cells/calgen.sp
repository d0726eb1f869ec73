* Calibration current generator
.subckt calgen vdd vss iref calline hi hi_b ref_line xsel xbus

* 1 uA to 100 nA, nMOS cascode mirror
* Unit 2 um / 40 um sits near inversion coefficient 8, where 1 mV of threshold offset moves the
* current by under 1 %. Ten units take the reference, one unit gives each 100 nA branch.
xa_dio ma ma vss vss sg13_hv_nmos w=20u l=40u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xa_cas iref iref ma vss sg13_hv_nmos w=20u l=10u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xa_out1 na1 ma vss vss sg13_hv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xa_oc1 x100 iref na1 vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xa_out2 na2 ma vss vss sg13_hv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xa_oc2 pb iref na2 vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 100 nA turned round, pMOS cascode mirror 1:1
* Unit 4 um / 40 um keeps the pMOS near inversion coefficient 1, two units a side.
xb_dio mb mb vdd vdd sg13_hv_pmos w=16u l=40u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xb_cas pb pb mb vdd sg13_hv_pmos w=16u l=10u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xb_out nb1 mb vdd vdd sg13_hv_pmos w=16u l=40u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xb_oc nc pb nb1 vdd sg13_hv_pmos w=16u l=10u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u

* 100 nA to 1 nA, nMOS cascode mirror of twenty parallel units against five in series
* The diode runs at 100 nA, so its gate settles in about a microsecond although the units are
* large. A stack of five units with one gate carries a fifth of one unit's current in any
* inversion and averages the offsets of its units, so no wide device runs at 1 nA. The inner
* nodes of a stack at 1 nA settle slowly, which is why it is five units and not ten.
xc_dio mc mc vss vss sg13_hv_nmos w=80u l=28u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
xc_cas nc nc mc vss sg13_hv_nmos w=80u l=7u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
* The top unit is 1.9 um longer, which takes back the 1.3 % that drain-induced barrier lowering
* in the top unit adds to the stack.
xc_out0 nc1 mc cs0 vss sg13_hv_nmos w=4u l=29.9u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc_out1 cs0 mc cs1 vss sg13_hv_nmos w=4u l=28u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc_out2 cs1 mc cs2 vss sg13_hv_nmos w=4u l=28u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc_out3 cs2 mc cs3 vss sg13_hv_nmos w=4u l=28u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc_out4 cs3 mc vss vss sg13_hv_nmos w=4u l=28u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* One cascode unit tops the stack. It runs at a fifth of the diode side's current density, so
* the stack's drain sits about 50 mV above the diode's, which only the trim above sees.
xc_oc x1 nc nc1 vss sg13_hv_nmos w=4u l=7u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output steering
* Both outputs always flow, into calline or into a pixel-like load with its calibration switch,
* so neither mirror starts from cut-off. Each load holds the idle output at the level that
* calline takes when that output is switched to it, so steering moves no charge onto the pixel
* and no step onto the 1 nA cascode stack, whose inner nodes settle slowly at 1 nA. The idle
* 1 nA goes out on ref_line to the core's 1 nA reference row.
xs_hi_cal calline hi x100 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs_hi_dump dump100 hi_b x100 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs_lo_cal calline hi_b x1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs_lo_dump ref_line hi x1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Cross switch from calline to the shared reference pixel of an array on xbus. The size of a
* steering switch is enough, because it drops under 20 mV at either output current and the
* cascoded outputs do not follow it.
xs_cross xbus xsel calline vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica of a pixel, its own load and calibration switch
xrep_load100 vdd vdd rep100 vss sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
xrep_switch100 rep100 vdd dump100 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends calgen
