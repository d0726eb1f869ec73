* Stand-in column load that leaves vbn open
* vbn has no DC path, so no operating point exists, and ibuf sinks ibuf_amps. The kit's nMOS stands in as a sink of
* 1 uA per volt of gate drive plus drain_slope amperes per volt of drain above 1.3 V, and the
* pMOS as 100 kOhm. The values are .param lines of the test.
.subckt colload vdd vss ibias vbn ibuf
ribias ibias vss 1k
isink ibuf vss {ibuf_amps}
.ends

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
bsink d s i = 1e-6 * v(g, s) + drain_slope * (v(d, s) - 1.3)
.ends

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
rchannel s d 100k
.ends
