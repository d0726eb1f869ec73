* Level shifter, 1.2 V logic to 3.3 V
.subckt levelshift vdd vss vddd in in_b out

* vddd reaches no device here, because the logic delivers both polarities.

* pull-downs
* W/L 9 against the pull-ups' 0.5, so 1.08 V of gate drive in ss_cold still
* flips the latch with 0.2 V to spare (it fails near 0.85 V).
xdownx x in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdowny y in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* cross-coupled pull-ups, weak so the pull-downs win
xupx x y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xupy y x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverter, sized for about 0.5 ns edges into 50 fF
xoutn out x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoutp out x vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends
