* Calibration current generator
.subckt calgen vdd vss iref calline hi hi_b

* 1 uA to 100 nA, nMOS cascode mirror
* Unit 2 um / 40 um sits near inversion coefficient 8, where 1 mV of threshold offset moves the
* current by under 1 %. Ten units take the reference, one unit gives each 100 nA branch.
xa_dio ma ma vss vss sg13_hv_nmos w=20u l=40u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xa_cas iref iref ma vss sg13_hv_nmos w=20u l=10u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xa_out1 na1 ma vss vss sg13_hv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xa_oc1 x100 iref na1 vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xa_out2 na2 ma vss vss sg13_hv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xa_oc2 pb iref na2 vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 100 nA to 10 nA, pMOS cascode mirror
* Unit 4 um / 40 um keeps the pMOS near inversion coefficient 1 at 10 nA.
xb_dio mb mb vdd vdd sg13_hv_pmos w=40u l=40u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xb_cas pb pb mb vdd sg13_hv_pmos w=40u l=10u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xb_out nb1 mb vdd vdd sg13_hv_pmos w=4u l=40u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb_oc nc pb nb1 vdd sg13_hv_pmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 10 nA to 1 nA, nMOS cascode mirror
* Weak inversion cannot be avoided at 1 nA, so the unit is large (10 um / 40 um) to hold the
* threshold offset of the pair near 0.37 mV, about 1 % of current.
xc_dio mc mc vss vss sg13_hv_nmos w=100u l=40u ng=10 ad=19p as=22p pd=104u ps=124u
xc_cas nc nc mc vss sg13_hv_nmos w=100u l=10u ng=10 ad=19p as=22p pd=104u ps=124u
xc_out nc1 mc vss vss sg13_hv_nmos w=10u l=40u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xc_oc x1 nc nc1 vss sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* output steering
* Both outputs always flow, into calline or into a replica of the pixel load, so neither mirror
* starts from cut-off. Each replica holds the idle output at the level that calline will take
* when that output is switched to it, so steering dumps no charge onto the pixel.
xs_hi_cal calline hi x100 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs_hi_dump dump100 hi_b x100 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs_lo_cal calline hi_b x1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs_lo_dump dump1 hi x1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica pixel loads, the pixel's own device
xdump100 vdd vdd dump100 vss sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
xdump1 vdd vdd dump1 vss sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
.ends calgen
