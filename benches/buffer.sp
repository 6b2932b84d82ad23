* buffer.sp   output buffer and common-mode loop, closed
* CPU time about 2 s at tt (op, three AC points, 12 ns transient)
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ supplies --
vdd  vdd  0  {vdd}
ibn  0    vbn  dc 10u
xbn  vbn  vbn  0  0  sg13_lv_nmos  w=2u  l=1u  ng=1

* --------------------------------------------------- core outputs, 900 ohm --
vsp  sp   0  dc 0.97  ac  0.5  sin(0.97 0 1g)
vsn  sn   0  dc 0.97  ac -0.5  sin(0.97 0 1g 0 0 180)
rsp  sp   cop  900
rsn  sn   con  900

* ---------------------------------------------------------------- cells --
xbuf    vdd 0 cop con outp outn vcmfb vbn  out_buffer
xsense  vdd 0 outp outn vcm vref           cm_sense
xota    vdd 0 vcm vref vcmfb vbn           cm_ota

* ------------------------------------------------------ mixer input load --
xrlp  outp  0  0  rppd      w=1e-6     l=3.6e-6  m=1  b=0
xrln  outn  0  0  rppd      w=1e-6     l=3.6e-6  m=1  b=0
xclp  outp  0     cap_cmim  w=11.55e-6 l=11.55e-6 m=1
xcln  outn  0     cap_cmim  w=11.55e-6 l=11.55e-6 m=1

* lone copy of the load resistor, read at the operating point
vrchk  rchk  0  dc 1
xrchk  rchk  0  0  rppd  w=1e-6  l=3.6e-6  m=1  b=0

.option method=gear reltol=1e-4

.control
save all
op
let vout_cm  = (v(outp) + v(outn))/2
let ibuf     = -i(vdd)*1e3
let rload    = -1/i(vrchk)
echo "vout_cm_v = $&vout_cm"
echo "vref_v = $&v(vref)"
echo "vcmfb_v = $&v(vcmfb)"
echo "ibuf_ma = $&ibuf"
echo "rload_ohm = $&rload"

* small-signal gain and the core-side load
ac lin 3 0.5g 1.5g
let gain_db = db(v(outp) - v(outn))
let ycore   = (v(sp) - v(cop))/900/v(cop)
let ccore   = imag(ycore)/(2*pi*frequency)*1e15
let g1      = gain_db[1]
let g15     = gain_db[2]
let c1      = ccore[1]
echo "buf_gain_1g_db = $&g1"
echo "buf_gain_1g5_db = $&g15"
echo "cin_core_ff = $&c1"

* third harmonic at 0.3 V peak differential output
let gain_lin = mag(v(outp)[1] - v(outn)[1])
let amp      = 0.3/gain_lin/2
alter @vsp[sin] = [ 0.97 $&amp 1g 0 0 0 ]
alter @vsn[sin] = [ 0.97 $&amp 1g 0 0 180 ]
tran 2p 12n 2n
linearize
let vod    = v(outp) - v(outn)
let window = time ge 7n
let w0     = 2*pi*1e9
let a1s    = mean(vod*sin(w0*time)*window)
let a1c    = mean(vod*cos(w0*time)*window)
let a3s    = mean(vod*sin(3*w0*time)*window)
let a3c    = mean(vod*cos(3*w0*time)*window)
let share  = mean(window)
let h1     = 2*sqrt(a1s^2 + a1c^2)/share
let h3     = 2*sqrt(a3s^2 + a3c^2)/share
let hd3    = 20*log10(h3/h1)
echo "buf_vout_pk_v = $&h1"
echo "buf_hd3_dbc = $&hd3"
.endc
.end
