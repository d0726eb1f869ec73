* Column load bias
.subckt colload vdd vss ibias vbn ibuf

* bench bias diode, the pixel sink's geometry so that every copy in the block is one unit
xdiode ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Filter the diode's noise before it is copied five times into the buffer's
* bias, where it was the largest output noise term.
* 40 um by 40 um of MIM, drawn as four 20 um units because the kit's generator stops at 30 um
xquiet0 ibias vss cap_cmim w=20u l=20u
xquiet1 ibias vss cap_cmim w=20u l=20u
xquiet2 ibias vss cap_cmim w=20u l=20u
xquiet3 ibias vss cap_cmim w=20u l=20u

* copy 1 uA to the pMOS mirror
xcopy ref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pMOS mirror 1:3, L 4u for matching and output resistance, 1.9 V of drain room in ss_cold
xpdiode ref ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Each unit is drawn apart from its neighbours, so no junction is shared.
xpsource vbn ref vdd vdd sg13_hv_pmos w=12u l=4u ng=3 ad=4.08p as=4.08p pd=26.04u ps=26.04u

* vbn diode, exactly the pixel sink (w 2u, l 4u) at its 3 uA
xvbn vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Decouple vbn because the line is shared by sixteen sinks whose drains move
* with the column, and the diode alone holds it only through about 30 kOhm.
* 40 um by 40 um of MIM in four 20 um units, as on ibias
xdecouple0 vbn vss cap_cmim w=20u l=20u
xdecouple1 vbn vss cap_cmim w=20u l=20u
xdecouple2 vbn vss cap_cmim w=20u l=20u
xdecouple3 vbn vss cap_cmim w=20u l=20u

* buffer bias sink, 5 uA, five units of the bench diode, drawn apart like the pMOS units
xsink ibuf ibias vss vss sg13_hv_nmos w=10u l=4u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u

.ends
