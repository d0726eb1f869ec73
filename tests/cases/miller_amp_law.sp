* Stand-in two-pole amplifier with a set second pole
* The inputs carry 0.2 pF of gate capacitance. Stage one is gm1 into r1 and c1, stage two gm2 into
* r2 and c2 on out. extra_high adds capacitance on out while inp is above 1.5 V, and extra_low
* while inp is below 0.75 V. The values are .param lines of the test.
.subckt miller_amp vdd vss inp inn out ibuf
rbias ibuf vdd 100k
gfirst vss first inp inn {gm1}
cinp inp vss 0.2p
cinn inn vss 0.2p
rfirst first vss {r1}
cfirst first vss {c1}
gsecond vss out first vss {gm2}
rsecond out vss {r2}
csecond out vss {c2}
* Join each extra capacitor through 1 Ohm or 1e15 Ohm, a conductance that AC keeps from the
* operating point, where a switch element would stay open
bhigh out extra_high_node i = v(out, extra_high_node) * (v(inp) > 1.5 ? 1 : 1e-15)
cextra_high extra_high_node vss {extra_high}
blow out extra_low_node i = v(out, extra_low_node) * (v(inp) < 0.75 ? 1 : 1e-15)
cextra_low extra_low_node vss {extra_low}
.ends

* kit capacitor of the bench, at the kit's 1.5 fF/um2
.subckt cap_cmim top bottom w=1u l=1u
ccap top bottom {1.5e-3 * w * l}
.ends
