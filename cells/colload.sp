* Column load bias
.subckt colload vdd vss ibias vbn ibuf

* bench bias diode, the pixel sink's geometry so that every copy in the block is one unit
xdiode ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Filter the diode's noise before it is copied five times into the buffer's
* bias, where it was the largest output noise term.
xquiet ibias vss cap_cmim w=40u l=40u

* copy 1 uA to the pMOS mirror
xcopy ref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pMOS mirror 1:3, L 4u for matching and output resistance, 1.9 V of drain room in ss_cold
xpdiode ref ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpsource vbn ref vdd vdd sg13_hv_pmos w=12u l=4u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

* vbn diode, exactly the pixel sink (w 2u, l 4u) at its 3 uA
xvbn vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Decouple vbn because the line is shared by sixteen sinks whose drains move
* with the column, and the diode alone holds it only through about 30 kOhm.
xdecouple vbn vss cap_cmim w=40u l=40u

* buffer bias sink, 5 uA, five units of the bench diode
xsink ibuf ibias vss vss sg13_hv_nmos w=10u l=4u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u

.ends
