* cmblock.sp   common-mode loop gain through a Tian probe at VCMFB
* CPU time under 1 s at tt (op and two AC sweeps)
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ supplies --
vdd  vdd  0  {vdd}
ibn  0    vbn  dc 10u
xbn  vbn  vbn  0  0  sg13_lv_nmos  w=2u  l=1u  ng=1

* --------------------------------------------------- core outputs, 900 ohm --
vsp  sp   0  dc 0.97
vsn  sn   0  dc 0.97
rsp  sp   cop  900
rsn  sn   con  900

* ---------------------------------------------------------------- cells --
xbuf    vdd 0 cop con outp outn vcmfbi vbn  out_buffer
xsense  vdd 0 outp outn vcm vref            cm_sense
xota    vdd 0 vcm vref vcmfbo vbn           cm_ota

* ------------------------------------------------------ mixer input load --
xrlp  outp  0  0  rppd      w=1e-6     l=3.6e-6  m=1  b=0
xrln  outn  0  0  rppd      w=1e-6     l=3.6e-6  m=1  b=0
xclp  outp  0     cap_cmim  w=11.55e-6 l=11.55e-6 m=1
xcln  outn  0     cap_cmim  w=11.55e-6 l=11.55e-6 m=1

* ----------------------------------------------------------- Tian probe --
* vprobe runs from the OTA output (vcmfbo) to the follower bias (vcmfbi),
* and iprobe injects into vcmfbi. Each AC run drives one of them.
vprobe  vcmfbi  vcmfbo  dc 0  ac 1
iprobe  0       vcmfbi  dc 0  ac 0

.option method=gear reltol=1e-4

.control
save all
op
echo "cm_vcmfb_v = $&v(vcmfbo)"

* voltage injection
ac dec 40 10 1g
let tv = -v(vcmfbo)/v(vcmfbi)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ir = i(vprobe)
let ti = ir/(1 - ir)

* return ratio from both runs
* Middlebrook's combination 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) keeps the loading of
* both sides. Ti is the current into the OTA side over the current into the buffer.
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag  = mag(tloop)
let tdb   = db(tloop)
let tph   = 180/pi*cph(tloop)
let dc_db = tdb[0]
meas ac cm_ugf_hz when tmag=1 fall=1
meas ac cm_phase_ugf_deg find tph at=cm_ugf_hz
let pm      = 180 + cm_phase_ugf_deg
let ugf_mhz = cm_ugf_hz/1e6
echo "cm_dc_gain_db = $&dc_db"
echo "cm_ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&pm"
.endc
.end
