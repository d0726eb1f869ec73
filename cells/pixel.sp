* Logarithmic pixel
.subckt pixel vdd vss pd col calline sel cal vbn

* load in deep weak inversion
* W/L 280 keeps the inversion coefficient near 0.005 at 1 uA, so the two-point fit bends by about 1 %
xload vdd vdd pd vss sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u

* follower, biased at all times by its own sink
* 4 um / 1 um keeps Cgs off pd small while gm at 3 uA settles col in tens of ns
xfollow vdd pd src vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* long L for output resistance, so the follower current barely moves with the column level
xsink src vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* row select
* minimum L, carries no DC current, only the charge of col and the hold capacitor
xsel src sel col vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* calibration switch
* small junction on pd, conducts 100 nA with a few mV drop at 1 V of overdrive
xcal pd cal calline vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends pixel
