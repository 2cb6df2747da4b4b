* Drive plateaus held until settled

* Step the drive through drive_levels from drive_start, where the transient must be paused, and hold
* each plateau until the envelope has settled, judged every 10 ns and at most 80 times, which the
* transient's stop time must allow for. The deck also sets drive_hold_last, the extra time of the
* last plateau, and the bias nodes drive_bline and drive_vb2.
.control
let drive_gap = 180e-9
let drive_window = 4.1e-9
let drive_grid = 100e-12
let drive_chunk = 10e-9
let drive_now = drive_start

* Pause at the first step past drive_gate, a vector that each check moves on. A stop at an exact
* time was once passed over, and the run went on to its end.
let drive_gate = drive_start
stop when time ge drive_gate

let drive_index = 0
while drive_index < length(drive_levels)

  * step the drive
  if length(drive_levels) > 1
    let drive_level = drive_levels[drive_index]
  else
    let drive_level = drive_levels
  end
  alter vamp dc = $&drive_level
  let drive_step_time = drive_now
  let drive_gate = drive_now + drive_gap + drive_window + drive_grid
  let drive_checks = 0
  while drive_checks < 80
    resume
    let drive_now = time[length(time) - 1]

    * Compare two windows 180 ns apart, three loop time constants of the slowest corner, within half
    * the tolerances of the settled-envelope rule. The gap must be the rule's own, since the supply
    * currents ring at fast_hot and windows 200 ns apart missed it. The times passed to meas keep six
    * digits, so the windows end on a 100 ps grid and last 4.1 ns, the nearest to 10 periods. Means
    * come from integ, since avg wandered by 0.1 % from one window to the next.
    let drive_late_to = drive_grid*floor(drive_now/drive_grid)
    let drive_late_from = drive_late_to - drive_window
    let drive_early_to = drive_late_to - drive_gap
    let drive_early_from = drive_early_to - drive_window
    meas tran drive_out_late rms v(rfout) from=$&drive_late_from to=$&drive_late_to > /dev/null
    meas tran drive_out_early rms v(rfout) from=$&drive_early_from to=$&drive_early_to > /dev/null
    let drive_moved = abs(db(drive_out_late/drive_out_early)) gt 0.025
    foreach drive_node $drive_bline $drive_vb2
      meas tran drive_bias_late integ v($drive_node) from=$&drive_late_from to=$&drive_late_to > /dev/null
      meas tran drive_bias_early integ v($drive_node) from=$&drive_early_from to=$&drive_early_to > /dev/null
      let drive_moved = drive_moved + (abs(drive_bias_late - drive_bias_early) gt 0.25e-3*drive_window)
    end

    * The sum with 0.5 nA stands in for the rule's floor of 1 uA, and is never looser than half the rule.
    foreach drive_supply vcc vdd vddl
      meas tran drive_supply_late integ i($drive_supply) from=$&drive_late_from to=$&drive_late_to > /dev/null
      meas tran drive_supply_early integ i($drive_supply) from=$&drive_early_from to=$&drive_early_to > /dev/null
      let drive_tolerance = 0.5e-3*abs(drive_supply_late) + 0.5e-9*drive_window
      let drive_moved = drive_moved + (abs(drive_supply_late - drive_supply_early) gt drive_tolerance)
    end
    if drive_moved = 0
      break
    end
    let drive_gate = drive_now + drive_chunk
    let drive_checks = drive_checks + 1
  end
  let drive_held = 1e9*(drive_now - drive_step_time)
  echo "drive plateau $&drive_index held for $&drive_held ns"
  let drive_index = drive_index + 1
end

* hold the last plateau longer where the deck asks
if drive_hold_last > 0
  let drive_gate = drive_now + drive_hold_last
  resume
end
.endc
