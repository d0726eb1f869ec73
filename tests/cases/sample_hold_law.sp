* Stand-in sample-and-hold with a set pedestal at each column level
* out tracks in while sh is high and steps by pedestal_13, pedestal_16 or pedestal_19 mV (for in
* near 1.3, 1.6 or 1.9 V) once sh falls. The pedestals are .param lines of the test.
.subckt sample_hold vdd vss in out sh sh_b
bout out vss v = v(in) + (v(sh) < 1.65 ? 1e-3 * (v(in) < 1.45 ? pedestal_13 : (v(in) < 1.75 ? pedestal_16 : pedestal_19)) : 0)
.ends
