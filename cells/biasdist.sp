* Array bias distribution
.subckt biasdist vdd vss iref_a ibias_a iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3

* iref copies, pMOS cascode mirror 1:1 into each slice's generator
* Unit 10 um / 4 um (40 um2) runs in moderate inversion at 1 uA, where the kit's 4.5 mV um of
* threshold spread gives about 0.8 % between copies, which the cross correction removes. The
* stacked diodes leave the outputs saturated up to about 1.9 V at ss_cold, above the generator's
* 1.81 V input there.
xr_dio gref gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_cas iref_a iref_a gref vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_out0 nref0 gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_oc0 iref0 iref_a nref0 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_out1 nref1 gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_oc1 iref1 iref_a nref1 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_out2 nref2 gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_oc2 iref2 iref_a nref2 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_out3 nref3 gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_oc3 iref3 iref_a nref3 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ibias copies, the same mirror into each slice's column load
* Their spread moves only each slice's follower and buffer bias, which every pixel's own fit
* removes, so they share the iref unit.
xb_dio gbias gbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_cas ibias_a ibias_a gbias vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_out0 nbias0 gbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_oc0 ibias0 ibias_a nbias0 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_out1 nbias1 gbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_oc1 ibias1 ibias_a nbias1 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_out2 nbias2 gbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_oc2 ibias2 ibias_a nbias2 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_out3 nbias3 gbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xb_oc3 ibias3 ibias_a nbias3 vdd sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends biasdist
