* allpass block bench: three stages in a chain with the bias generator and first-cut tap loads

* SUPPLIES AND BIAS
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vddb vddb 0 {vdd}
vddt vddt 0 {vdd}
iref 0 iref dc 50u
xbias vddb 0 iref vbn vbf vbb vbg vcm vbp vbt rp rp biasgen
xwvbn vbn 0 cparasitic c=20f
xwvbf vbf 0 cparasitic c=20f
xwvbb vbb 0 cparasitic c=20f
xwvbp vbp 0 cparasitic c=30f
xwvbt vbt 0 cparasitic c=20f

* TUNE CODE
* Every stage runs on the same code, driven through 1 kohm as the canceller's pins are.
.param code=0
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}
ra10 t0 a10 1k
ra11 t1 a11 1k
ra12 t2 a12 1k
ra13 t3 a13 1k
ra20 t0 a20 1k
ra21 t1 a21 1k
ra22 t2 a22 1k
ra23 t3 a23 1k
ra30 t0 a30 1k
ra31 t1 a31 1k
ra32 t2 a32 1k
ra33 t3 a33 1k

* INPUT FOLLOWER STAND-IN
vin src 0 dc 0.6 ac 1
rin src in1 40

* LINE
x1 vdd1 0 in1 0 o1p o1n vbn vbf vbb vbg vcm c1 c1 a10 a11 a12 a13 allpass
x2 vdd2 0 o1p o1n o2p o2n vbn vbf vbb vbg vcm c2o c2g a20 a21 a22 a23 allpass
x3 vdd3 0 l2p l2n o3p o3n vbn vbf vbb vbg vcm c3 c3 a30 a31 a32 a33 allpass
xw1p o1p 0 cparasitic c=15f
xw1n o1n 0 cparasitic c=15f
xw2p l2p 0 cparasitic c=15f
xw2n l2n 0 cparasitic c=15f
xw3p o3p 0 cparasitic c=15f
xw3n o3n 0 cparasitic c=15f

* LOAD AMMETERS ON STAGE 2
vlp o2p l2p 0
vln o2n l2n 0
vtp o2p t2p 0
vtn o2n t2n 0

* CMFB PROBE ON STAGE 2
vprobe c2o c2g dc 0 ac 0
iprobe 0 c2o dc 0 ac 0

* DRAIN INJECTION ON STAGE 2
iinjp 0 x2.dp dc 0 ac 0
iinjn x2.dn 0 dc 0 ac 0

* TAP LOADS AT CODE ZERO
xt1 vddt 0 o1p o1n s1 vbp 0 0 0 0 0 0 0 tap scale=0.86
xt2 vddt 0 t2p t2n s2 vbp 0 0 0 0 0 0 0 tap scale=1.51
xt3 vddt 0 o3p o3n s3 vbp 0 0 0 0 0 0 0 tap scale=2.65
rs1 s1 0 50
rs2 s2 0 50
rs3 s3 0 50

.control
set num_threads=1
option method=gear reltol=1e-4

* OPERATING POINT
op
let stage_ma = -i(vdd2)*1e3
let cm_error_mv = ((v(x2.dp)+v(x2.dn))/2 - v(vcm))*1e3
let cmfb_ua = (@n.x2.xmct.nsg13_lv_nmos[ids] + @n.x2.xmot.nsg13_lv_nmos[ids])*1e6
let follower_ua = @n.x2.xmsp.nsg13_lv_nmos[ids]*1e6
echo "stage_ma = $&stage_ma"
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_ua = $&cmfb_ua"
echo "follower_ua = $&follower_ua"

* CODE SEARCH
* Points every 10 MHz from 1.75 to 2.25 GHz: 0 is 1.75 GHz, 25 is 2 GHz, 40 is 2.15 GHz, 50 is 2.25 GHz.
setplot new
set keep = $curplot
let tuned = 0
let tuned_err = 1000
let low_err = 1000
let low_code = 0
let high_err = 1000
let high_code = 0
let wt_code0 = 0
let wt_code15 = 0
let all_ps = vector(16)*0
let all_gain = vector(16)*0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 51 1.75e9 2.25e9
  let core = (v(x2.dp)-v(x2.dn))/(v(x2.gp)-v(x2.gn))
  let stage = (v(x3.gp)-v(x3.gn))/(v(x2.gp)-v(x2.gn))
  let core_deg = cph(core)*180/pi
  let stage_rad = cph(stage)
  let code_ps = -(stage_rad[26]-stage_rad[24])/(2*pi*20e6)*1e12
  let code_gain = mag(stage[25])
  let {$keep}.all_ps[$code] = code_ps
  let {$keep}.all_gain[$code] = code_gain
  let err = abs(core_deg[25]-90)
  let better = err lt {$keep}.tuned_err
  let {$keep}.tuned = better*$code + (1-better)*{$keep}.tuned
  let {$keep}.tuned_err = better*err + (1-better)*{$keep}.tuned_err
  let err = abs(core_deg[0]-90)
  let better = err lt {$keep}.low_err
  let {$keep}.low_code = better*$code + (1-better)*{$keep}.low_code
  let {$keep}.low_err = better*err + (1-better)*{$keep}.low_err
  let err = abs(core_deg[40]-90)
  let better = err lt {$keep}.high_err
  let {$keep}.high_code = better*$code + (1-better)*{$keep}.high_code
  let {$keep}.high_err = better*err + (1-better)*{$keep}.high_err
  let wt = tan((pi - cph(core[25]))/2)
  if $code eq 0
    let {$keep}.wt_code0 = wt
  end
  if $code eq 15
    let {$keep}.wt_code15 = wt
  end
end

setplot $keep
let index = 0
while index lt 16
  set code = "$&index"
  let code_ps = all_ps[index]
  let code_gain = all_gain[index]
  echo "code{$code}_ps = $&code_ps"
  echo "code{$code}_gain = $&code_gain"
  let index = index + 1
end
let tuned_code = tuned
let phase_err_low_deg = low_err
let phase_err_high_deg = high_err
let phase_code_low = low_code
let phase_code_high = high_code
echo "tuned_code = $&tuned_code"
echo "wt_code0 = $&wt_code0"
echo "wt_code15 = $&wt_code15"
echo "phase_err_low_deg = $&phase_err_low_deg"
echo "phase_code_low = $&phase_code_low"
echo "phase_err_high_deg = $&phase_err_high_deg"
echo "phase_code_high = $&phase_code_high"
set tuned = "$&tuned_code"

* TUNED STATE
alterparam code=$tuned
reset
ac lin 51 1.75e9 2.25e9
set drive_run = $curplot
let core = (v(x2.dp)-v(x2.dn))/(v(x2.gp)-v(x2.gn))
let buffer = (v(o2p)-v(o2n))/(v(x2.dp)-v(x2.dn))
let stage = (v(x3.gp)-v(x3.gn))/(v(x2.gp)-v(x2.gn))
let coupling = (v(x3.gp)-v(x3.gn))/(v(o2p)-v(o2n))
let buffer_rad = cph(buffer)
let stage_rad = cph(stage)
let core_phase_deg = cph(core[25])*180/pi
let core_gain = mag(core[25])
let buffer_gain = mag(buffer[25])
let buffer_delay_ps = -(buffer_rad[26]-buffer_rad[24])/(2*pi*20e6)*1e12
let stage_gain = mag(stage[25])
let coupling_gain = mag(coupling[25])
let core_rad = cph(core)
let core_ps = -(core_rad[26]-core_rad[24])/(2*pi*20e6)*1e12
let stage_ps = -(stage_rad[26]-stage_rad[24])/(2*pi*20e6)*1e12
let gain_low_db = db(mag(stage[0])/stage_gain)
let gain_high_db = db(mag(stage[50])/stage_gain)

* Buffer load is what the ammeters see (next stage, tap, line wire) plus the cell's own output wire and well estimates.
let load = (i(vlp)+i(vtp)-i(vln)-i(vtn))/(v(o2p)-v(o2n))
let own_ff = (@c.x2.xcpop.c1[capacitance] + @c.x2.xcpwp.c1[capacitance])*1e15
let buffer_load_ms = real(load[25])*1e3
let buffer_load_ff = imag(load[25])/(2*pi*2e9)*1e15 + own_ff
echo "core_phase_deg = $&core_phase_deg"
echo "core_gain = $&core_gain"
echo "core_ps = $&core_ps"
echo "buffer_gain = $&buffer_gain"
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "buffer_load_ms = $&buffer_load_ms"
echo "buffer_load_ff = $&buffer_load_ff"
echo "stage_gain = $&stage_gain"
echo "coupling_gain = $&coupling_gain"
set gain_text = "$&stage_gain"
echo "stage_ps = $&stage_ps"
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"

* DRAIN ADMITTANCES
* A second run drives 1 A into dp and out of dn with the line input silent. Each side then obeys
* Ydd*vd + Ydg*vg = i in both runs, which gives Ydd = G + jw(C_F + C_p) and Ydg = g - jwC_F.
alter vin acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac lin 51 1.75e9 2.25e9
let vda = ({$drive_run}.v(x2.dp)[25]-{$drive_run}.v(x2.dn)[25])/2
let vga = ({$drive_run}.v(x2.gp)[25]-{$drive_run}.v(x2.gn)[25])/2
let vdb = (v(x2.dp)[25]-v(x2.dn)[25])/2
let vgb = (v(x2.gp)[25]-v(x2.gn)[25])/2
let ydd = 1/(vdb - vgb*vda/vga)
let ydg = -ydd*vda/vga
let cf_ff = -imag(ydg)/(2*pi*2e9)*1e15
let cp_ff = imag(ydd)/(2*pi*2e9)*1e15 - cf_ff
let core_g_ms = real(ydg)*1e3
let drain_g_ms = real(ydd)*1e3
echo "cf_ff = $&cf_ff"
echo "cp_ff = $&cp_ff"
echo "core_g_ms = $&core_g_ms"
echo "drain_g_ms = $&drain_g_ms"
alter iinjp acmag=0
alter iinjn acmag=0
alter vin acmag=1

* STAGE NOISE
* Stage 2's own noise is what reaches the stage 3 gate beyond the upstream noise at the stage 2 gate
* carried through the stage gain, referred back through that gain.
noise v(x2.gp,x2.gn) vin lin 1 2e9 2e9
let spot = mean(onoise_spectrum)
set noise_up = "$&spot"
noise v(x3.gp,x3.gn) vin lin 1 2e9 2e9
let spot = mean(onoise_spectrum)
set noise_down = "$&spot"
setplot const
let noise_in_nv = sqrt($noise_down^2 - ($noise_up*$gain_text)^2)/$gain_text*1e9
echo "noise_in_nv = $&noise_in_nv"

* TRIM NOISE
* Noise power of both trims against both R_L at the differential drains of stage 2.
set sqrnoise
noise v(x2.dp,x2.dn) vin lin 1 2e9 2e9 1
let load_noise = "onoise_n.x2.xrlp.nr1" + "onoise_n.x2.xrln.nr1"
let trim_noise = "onoise_n.x2.xmcp.nsg13_lv_pmos" + "onoise_n.x2.xmcn.nsg13_lv_pmos"
let trim_noise_ratio = trim_noise/load_noise
echo "trim_noise_ratio = $&trim_noise_ratio"
unset sqrnoise

* CMFB LOOP GAIN
* Double injection at the cmo to cmg joint of stage 2, with the line input silent.
alter vin acmag=0
alter vprobe acmag=1
ac dec 20 1e3 1e10
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1e3 1e10
let loop = -1/(1-1/(2*({$voltage_run}.i(vprobe)*v(c2o)-{$voltage_run}.v(c2o)*i(vprobe))+{$voltage_run}.v(c2o)+i(vprobe)))
let loop_db = db(loop)
let margin = 180 + cph(loop)*180/pi
let cmfb_loop_db = loop_db[0]
echo "cmfb_loop_db = $&cmfb_loop_db"
meas ac cmfb_cross_hz when loop_db=0 fall=1
meas ac cmfb_pm_deg find margin when loop_db=0 fall=1
.endc
.end
