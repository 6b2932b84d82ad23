* trim_search.ctl  nearest trim code to the ITEST target at 27 C

* Include this before any save, because the search reads i(vitest) and v(vdd).
* A deck that sets trim_force first holds that code and skips the search.

* corner and rail as started, at code 8
* The temperature is read from the source resistor Rsp, which has no temp of
* its own, and only after an analysis, because until then it reads 0 K.
op
let tcorner = @rsp[temp]
let trim_vdd = v(vdd)
set tcorner = "$&tcorner"
set trim_rail = "$&trim_vdd"

* nearest code at 27 C
* ITEST moves one way with the code, because trim_dac adds binary legs to its
* base (every step of the trim testbench's 64 sampled dice rises, by 2.5 % of
* the code 8 reading at least). After code 0, a bisection therefore finds in
* four operating points the lowest code whose reading lies across the target
* from code 0's, and of code 0, that code and the one below, the nearest is
* taken, as a sweep of all 16 codes would take it. Results live in shell
* variables, because each op opens a new plot. A later code must be nearer
* by a millionth, so a tie keeps the lower code.
set trim_code = -1
if $?trim_force
  set trim_code = $trim_force
else
  option temp=27
  set trim_set = 0
  .include $ROOT/benches/trim_set.ctl
  op
  set trim_gap = 1
  let trim_now = abs(i(vitest) - itest_target)
  if trim_now < $trim_gap*0.999999
    set trim_gap = "$&trim_now"
    set trim_code = 0
  end
  let trim_side = i(vitest) lt itest_target
  set trim_side0 = "$&trim_side"
  * Without a reading of code 0 the search stops here and takes no code.
  set trim_lo = 1
  set trim_hi = 16
  if $trim_code < 0
    set trim_lo = 16
  end
  set trim_steps = 0
  while $trim_lo < $trim_hi
    * Four steps halve the 15 codes; a fifth means a reading failed.
    let trim_count = $trim_steps + 1
    set trim_steps = "$&trim_count"
    if $trim_steps > 4
      set trim_code = -1
      set trim_lo = 16
      break
    end
    let trim_mid = floor(($trim_lo + $trim_hi)/2)
    set trim_set = "$&trim_mid"
    .include $ROOT/benches/trim_set.ctl
    op
    let trim_side = i(vitest) lt itest_target
    if trim_side = $trim_side0
      let trim_next = $trim_set + 1
      set trim_lo = "$&trim_next"
    else
      set trim_hi = $trim_set
    end
  end
  let trim_below = $trim_lo - 1
  set trim_below = "$&trim_below"
  if $trim_code < 0
    set trim_below = 16
  end
  foreach trim_try $trim_below $trim_lo
    if $trim_try >= 1
      if $trim_try <= 15
        set trim_set = $trim_try
        .include $ROOT/benches/trim_set.ctl
        op
        let trim_now = abs(i(vitest) - itest_target)
        if trim_now < $trim_gap*0.999999
          set trim_gap = "$&trim_now"
          set trim_code = $trim_try
        end
      end
    end
  end
end

* chosen code, back at the corner
option temp=$tcorner
if $trim_code < 0
  echo "Error: the trim search took no ITEST reading"
else
  set trim_set = $trim_code
  .include $ROOT/benches/trim_set.ctl
  echo "trim_code = $trim_code"
end
