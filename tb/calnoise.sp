* Calibration-point noise, run after the sweep in the same deck
* The model bench appends this control block to the sweep, so that the noise sees the sweep's own
* mismatch draw. Setting the point counter to a calibration point selects that row with its
* calibration switch, park off and the sample-and-hold tracking. The input named in the noise
* analysis only sets the input-referred figure, which is not used.
.control
shell rm -f calnoise_*.txt

* Switch the sweep's KLU back to Sparse, because KLU runs no noise analysis.
option sparse

* the rows that the model reads, NOISE_ROWS in mullion_bench/model_params.py
foreach r 0 8 15
  * spectrum at out with 100 nA in the row
  let high_point = 310 + 21 * $r
  alter vpoint dc = $&high_point
  noise v(out) vpoint dec 20 1k 1g
  setplot previous
  set spectrum = calnoise_{$r}_high.txt
  wrdata $spectrum onoise_spectrum
  setplot const

  * spectrum at out with 1 nA in the row
  let low_point = 941 - 21 * $r
  alter vpoint dc = $&low_point
  noise v(out) vpoint dec 20 1k 1g
  setplot previous
  set spectrum = calnoise_{$r}_low.txt
  wrdata $spectrum onoise_spectrum
  setplot const
end
.endc
