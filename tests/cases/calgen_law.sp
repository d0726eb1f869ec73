* Stand-in generator with set output errors
* calline sinks 100 nA plus error_100 % while hi is above hi_b, and 1 nA plus error_1 % otherwise.
* The errors are .param lines of the test.
.subckt calgen vdd vss iref calline hi hi_b ref_line xsel xbus
riref iref vss 1k
rref ref_line vss 1g
bgen calline vss i = v(hi) > v(hi_b) ? 100e-9 * (1 + error_100 / 100) : 1e-9 * (1 + error_1 / 100)
.ends

* kit devices of the bench, as resistors between drain and source
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1meg
.ends
