* allpass block bench: three stages in a chain

* SUPPLIES AND BIAS LINES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vddb vddb 0 {vdd}
vddt vddt 0 {vdd}

* The tail lines are made by a kit reference device at its contract current, so that
* they move with the corner as the bias generator's mirrors will.
ibn vddb vbn 20u
xrefn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
ibs vddb vbs 20u
xrefs vbs vbs 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
ibs3 vddb vbs3 12u
xrefs3 vbs3 vbs3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vbg vbg 0 0.85
vcm vcm 0 {vdd-0.25}
iref_tap vbp 0 20u
xrefp vbp vbp vddt vddt sg13_lv_pmos w=4u l=0.5u ng=1
vbg_tap vbg_tap 0 0.36

* TUNE CODE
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
x1 vdd1 0 in1 0 o1p o1n vbn vbs vbg vcm c1 c1 a10 a11 a12 a13 allpass
x2 vdd2 0 o1p o1n o2p o2n vbn vbs vbg vcm c2o c2g a20 a21 a22 a23 allpass
x3 vdd3 0 o2p o2n o3p o3n vbn vbs3 vbg vcm c3 c3 a30 a31 a32 a33 allpass

* CMFB PROBE ON STAGE 2
vprobe c2o c2g dc 0 ac 0
iprobe 0 c2o dc 0 ac 0

* TAP LOADS AT CODE ZERO
xt1 vddt 0 o1p o1n s1 vbp vbg_tap 0 0 0 0 0 0 0 tap scale=1.4
xt2 vddt 0 o2p o2n s2 vbp vbg_tap 0 0 0 0 0 0 0 tap scale=1.6
xt3 vddt 0 o3p o3n s3 vbp vbg_tap 0 0 0 0 0 0 0 tap scale=1.9
rs1 s1 0 50
rs2 s2 0 50
rs3 s3 0 50

.control
set num_threads=1

* OPERATING POINT
op
let stage_ma = -i(vdd2)*1e3
let cm_error_mv = ((v(x2.dp)+v(x2.dn))/2 - v(vcm))*1e3
let cmfb_ua = (@n.x2.xmct.nsg13_lv_nmos[ids] + @n.x2.xmot.nsg13_lv_nmos[ids])*1e6
echo "stage_ma = $&stage_ma"
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_ua = $&cmfb_ua"

* CODE SEARCH
setplot new
set keep = $curplot
let best1 = 0
let best2 = 0
let best3 = 0
let gain = 0
let wt_code0 = 0
let wt_code15 = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 3 1.995e9 2.005e9
  let h1 = (v(o1p)-v(o1n))/v(in1)
  let h2 = (v(o2p)-v(o2n))/(v(o1p)-v(o1n))
  let h3 = (v(o3p)-v(o3n))/(v(o2p)-v(o2n))
  let gd1 = -cph(h1[2]/h1[0])/(2*pi*10e6)*1e12
  let gd2 = -cph(h2[2]/h2[0])/(2*pi*10e6)*1e12
  let gd3 = -cph(h3[2]/h3[0])/(2*pi*10e6)*1e12
  let gg = mag((v(x3.gp)[1]-v(x3.gn)[1])/(v(x2.gp)[1]-v(x2.gn)[1]))
  let wt = tan((pi - cph(h2[1]))/2)
  let better = gd2 gt {$keep}.best2
  let {$keep}.gain = better*gg + (1-better)*{$keep}.gain
  let {$keep}.best1 = (gd1 gt {$keep}.best1)*gd1 + (gd1 le {$keep}.best1)*{$keep}.best1
  let {$keep}.best2 = better*gd2 + (1-better)*{$keep}.best2
  let {$keep}.best3 = (gd3 gt {$keep}.best3)*gd3 + (gd3 le {$keep}.best3)*{$keep}.best3
  if $code eq 0
    let {$keep}.wt_code0 = wt
  end
  if $code eq 15
    let {$keep}.wt_code15 = wt
  end
end

* FIGURES
setplot $keep
let stage1_gd_ps = best1
let stage2_gd_ps = best2
let stage3_gd_ps = best3
let gain_gate = gain
echo "stage1_gd_ps = $&stage1_gd_ps"
echo "stage2_gd_ps = $&stage2_gd_ps"
echo "stage3_gd_ps = $&stage3_gd_ps"
echo "wt_code0 = $&wt_code0"
echo "wt_code15 = $&wt_code15"
echo "gain_gate = $&gain_gate"

* CMFB LOOP GAIN
* Tian's double injection at the cmo to cmg joint of stage 2, with the line input silent.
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

* TRIM NOISE
* Noise power of both trims against both R_L at the differential drains of stage 2.
set sqrnoise
noise v(x2.dp,x2.dn) vin lin 1 2e9 2e9 1
let load_noise = "onoise_n.x2.xrlp.nr1" + "onoise_n.x2.xrln.nr1"
let trim_noise = "onoise_n.x2.xmcp.nsg13_lv_pmos" + "onoise_n.x2.xmcn.nsg13_lv_pmos"
let trim_noise_ratio = trim_noise/load_noise
echo "trim_noise_ratio = $&trim_noise_ratio"
.endc
.end
