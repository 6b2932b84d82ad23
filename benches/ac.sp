* ac.sp  nyala_front gain and input match over the band
* CPU time at tt: 20 s with trim search, low-gain run, code 8 run and the band records to 1.7 GHz, lna_core, lna_xcap and cm_sense extracted (one ngspice thread, signoff sim)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     dc 0 ac 1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.control
.include $ROOT/benches/trim_search.ctl

save inp inn outp outn
ac dec 50 10meg 3g

* gain over Vs/2 and S11 against 100 ohm
let gain = db((v(outp)-v(outn))/0.5)
let s11 = db(2*(v(inp)-v(inn))-1)

* window edges fall between sweep points, so they are read separately
meas ac gain_inside min gain from=54e6 to=1.5e9
meas ac gain_54m find gain at=54e6
meas ac gain_1g5 find gain at=1.5e9
meas ac s11_inside max s11 from=54e6 to=1.5e9
meas ac s11_54m find s11 at=54e6
meas ac s11_1g5 find s11 at=1.5e9
meas ac gain_1g_db find gain at=1e9
let gain_min_db = min(min(gain_inside, gain_54m), gain_1g5)
let s11_max_db = max(max(s11_inside, s11_54m), s11_1g5)
echo "gain_min_db = $&gain_min_db"
echo "s11_max_db = $&s11_max_db"

* records over the band to 1.7 GHz, no limit
meas ac gain_1g7_db find gain at=1.7e9
meas ac gain_inside_1g7 min gain from=54e6 to=1.7e9
meas ac s11_inside_1g7 max s11 from=54e6 to=1.7e9
meas ac s11_1g7 find s11 at=1.7e9
let gain_54m_db = gain_54m
let gain_1g5_db = gain_1g5
let tilt_db = gain_54m - gain_1g5
let gain_min_1g7_db = min(min(gain_inside_1g7, gain_54m), gain_1g7_db)
let s11_max_1g7_db = max(max(s11_inside_1g7, s11_54m), s11_1g7)
echo "gain_54m_db = $&gain_54m_db"
echo "gain_1g5_db = $&gain_1g5_db"
echo "tilt_db = $&tilt_db"
echo "gain_min_1g7_db = $&gain_min_1g7_db"
echo "s11_max_1g7_db = $&s11_max_1g7_db"

* trimmed curves for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata ac_curves.dat gain s11
set high_plot = $curplot

* low-gain mode, same code
alter vcodeg dc = $trim_rail
ac dec 50 10meg 3g
let gain = db((v(outp)-v(outn))/0.5)
let s11 = db(2*(v(inp)-v(inn))-1)
let step = {$high_plot}.gain - gain
meas ac gain_lg_1g find gain at=1e9
meas ac step_1g find step at=1e9
meas ac step_54m find step at=54e6
meas ac step_1g7 find step at=1.7e9
meas ac step_top max step from=54e6 to=1.7e9
meas ac step_bottom min step from=54e6 to=1.7e9
meas ac s11_inside_lg max s11 from=54e6 to=1.7e9
meas ac s11_54m_lg find s11 at=54e6
meas ac s11_1g7_lg find s11 at=1.7e9
let step_top_all = max(max(step_top, step_54m), step_1g7)
let step_bottom_all = min(min(step_bottom, step_54m), step_1g7)
let gain_lg_1g_db = gain_lg_1g
let step_1g_db = step_1g
let step_flat_db = max(step_top_all - step_1g, step_1g - step_bottom_all)
let s11_max_lg_db = max(max(s11_inside_lg, s11_54m_lg), s11_1g7_lg)
echo "gain_lg_1g_db = $&gain_lg_1g_db"
echo "step_1g_db = $&step_1g_db"
echo "step_flat_db = $&step_flat_db"
echo "s11_max_lg_db = $&s11_max_lg_db"
wrdata ac_curves_lg.dat gain s11 step
alter vcodeg dc = 0

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
ac dec 50 10meg 3g
let gain = db((v(outp)-v(outn))/0.5)
let s11 = db(2*(v(inp)-v(inn))-1)
meas ac gain_inside_code8 min gain from=54e6 to=1.5e9
meas ac gain_54m_code8 find gain at=54e6
meas ac gain_1g5_code8 find gain at=1.5e9
meas ac s11_inside_code8 max s11 from=54e6 to=1.5e9
meas ac s11_54m_code8 find s11 at=54e6
meas ac s11_1g5_code8 find s11 at=1.5e9
meas ac gain_1g_code8_db find gain at=1e9
let gain_min_code8_db = min(min(gain_inside_code8, gain_54m_code8), gain_1g5_code8)
let s11_max_code8_db = max(max(s11_inside_code8, s11_54m_code8), s11_1g5_code8)
echo "gain_min_code8_db = $&gain_min_code8_db"
echo "s11_max_code8_db = $&s11_max_code8_db"
.endc
.end
