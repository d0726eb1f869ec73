* Sample-and-hold pedestal at the column's levels
vdd vdd 0 {vdd}

* hold strobe from the level shifters, opening at 100 ns
vsh sh_drive 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vsh_b sh_b_drive 0 pwl(0 0 100n 0 102n {vdd})

* one block at each column level, fed through a selected follower's output resistance
vin1 level1 0 1.3
vin2 level2 0 1.6
vin3 level3 0 1.9
rin1 level1 in1 10k
rin2 level2 in2 10k
rin3 level3 in3 10k
rsh1 sh_drive sh1 2k
rsh2 sh_drive sh2 2k
rsh3 sh_drive sh3 2k
rsh_b1 sh_b_drive sh_b1 2k
rsh_b2 sh_b_drive sh_b2 2k
rsh_b3 sh_b_drive sh_b3 2k
xdut1 vdd 0 in1 out1 sh1 sh_b1 sample_hold
xdut2 vdd 0 in2 out2 sh2 sh_b2 sample_hold
xdut3 vdd 0 in3 out3 sh3 sh_b3 sample_hold

.control
save v(out1) v(out2) v(out3)
tran 0.1n 400n 0 0.5n
let failures = 0
let worst = 0

* held value 300 ns after the switch opens against the tracked value just before
foreach copy 1 2 3
  let tracked = -1e30
  let held = -1e30
  meas tran tracked find v(out$copy) at=99n
  meas tran held find v(out$copy) at=400n
  if tracked < -1e29 or held < -1e29
    let failures = failures + 1
  else
    let pedestal = 1000 * (held - tracked)
    echo "level $copy: tracked $&tracked V, pedestal $&pedestal mV"
    if abs(pedestal) > abs(worst)
      let worst = pedestal
    end
  end
end

if failures = 0
  echo "pedestal_mv = $&worst"
else
  echo "error: $&failures pedestal measurements failed"
  quit 1
end
.endc
.end
