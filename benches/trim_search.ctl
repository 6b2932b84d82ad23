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

* ITEST at every code, 27 C
* Results live in shell variables, because each op opens a new plot. A later
* code must be nearer by a millionth, so a tie keeps the lower code.
set trim_code = -1
if $?trim_force
  set trim_code = $trim_force
else
  option temp=27
  set trim_gap = 1
  foreach trim_try 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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

* chosen code, back at the corner
option temp=$tcorner
if $trim_code < 0
  echo "Error: the trim search took no ITEST reading"
else
  set trim_set = $trim_code
  .include $ROOT/benches/trim_set.ctl
  echo "trim_code = $trim_code"
end
