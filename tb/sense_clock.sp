* Sense clock
* The sequencer's 4 MHz clock as event-driven logic that only the co-simulated sequencer sees: a
* digital oscillator whose periods pass while the bench's run input is above 0.5 V. Every edge falls
* on the 250 ns grid, rising at 126.1 ns + k * 250 ns and falling 125 ns later (the oscillator's
* event at 125 ns + k * 250 ns, its 100 ps output delay and the gate's 1 ns).
* run must change while the clock is low, from 65 ns before a rising edge, so that the gate passes
* whole periods.
* Each edge also starts a 125 ns ramp on a node that only a resistor loads, so that the solver has
* a time point on every edge. d_cosim runs the logic only up to accepted time points and cannot run
* it back: a step that spans an edge is cut back to the edge, and where that shorter step failed in
* turn, the logic was already past the solver's time ("time reversal in Icarus Shim VPI" at the
* ends of the frames in calrow). The ramp's far end falls on the next edge, so an edge costs one
* breakpoint, and a period with no output moving about nine time points.
.subckt sense_clock run clk
vrate rate 0 dc 0
aoscillator rate free sense_clock_oscillator
.model sense_clock_oscillator d_osc cntl_array=[0 1] freq_array=[4e6 4e6] duty_cycle=0.5
+ init_phase=0 rise_delay=100p fall_delay=100p
arun [run] [running] sense_clock_run
.model sense_clock_run adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p
agate [free running] clk sense_clock_gate
.model sense_clock_gate d_and rise_delay=1n fall_delay=1n
amark [clk] [mark] sense_clock_mark
.model sense_clock_mark dac_bridge out_low=0 out_high=1 t_rise=125n t_fall=125n
rmark mark 0 1meg
.ends sense_clock
