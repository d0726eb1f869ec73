* Stand-in column load with a set vbn
* vbn sits at vbn_volts and ibuf sinks ibuf_amps. The kit's nMOS stands in as a sink of
* 1 uA per volt of gate drive plus drain_slope amperes per volt of drain above 1.3 V, and the
* pMOS as 100 kOhm. The values are .param lines of the test.
.subckt colload vdd vss ibias vbn ibuf
ribias ibias vss 1k
vvbn vbn vss {vbn_volts}
isink ibuf vss {ibuf_amps}
.ends

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
bsink d s i = 1e-6 * v(g, s) + drain_slope * (v(d, s) - 1.3)
.ends

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
rchannel s d 100k
.ends
