drive block testbench: inbuf into stage 1 and tap 0, stage 2 and tap 1 as loads

* 0.2 V open-circuit peak is -10 dBm available in 50 ohm
.param tone=0.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref vdd iref 50u
xbias vdd 0 iref vbn vbf vbb vbg vcm vbp vbt rp rp biasgen

* SOURCE
vsrc src 0 dc 0 ac 1 sin(0 {tone} 1.95g)
vsrc2 src2 src dc 0 sin(0 {tone} 2.05g)
rsrc src2 rfin 50

* INPUT BUFFER AND STAGES
* Stage 2 shares the tune pins and runs on the code found for stage 1.
xin vdd 0 rfin buf bufn inbuf
x1 vdd 0 buf bufn o1p o1n vbn vbf vbb vbg vcm cm1 cm1 tu0 tu1 tu2 tu3 allpass
x2 vdd 0 o1p o1n o2p o2n vbn vbf vbb vbg vcm cm2 cm2 tu0 tu1 tu2 tu3 allpass

* TAPS
xtap0 vdd 0 buf bufn isum vbp s0 m00 m01 m02 m03 m04 m05 tap scale=0.56 degen=3
xtap1 vdd 0 o1p o1n isum vbp s1 m10 m11 m12 m13 m14 m15 tap scale=0.86
xtap2 vdd 0 o2p o2n isum vbp 0 0 0 0 0 0 0 tap scale=1.51

* WIRE LOADS
xwbuf buf 0 cparasitic c=20f
xwbufn bufn 0 cparasitic c=20f
xw1p o1p 0 cparasitic c=15f
xw1n o1n 0 cparasitic c=15f
xw2p o2p 0 cparasitic c=15f
xw2n o2n 0 cparasitic c=15f
xwsum isum 0 cparasitic c=60f

* SUMMING NODE LOAD
vsense isum isum_load 0
rload isum_load 0 50
cload isum_load 0 100f

* CODE PINS
vtune0 t0 0 0
vtune1 t1 0 0
vtune2 t2 0 0
vtune3 t3 0 0
rtu0 t0 tu0 1k
rtu1 t1 tu1 1k
rtu2 t2 tu2 1k
rtu3 t3 tu3 1k
vtap0 c0 0 {vdd}
vtap1 c1 0 0
vsign0 cs0 0 0
vsign1 cs1 0 0
rs0 cs0 s0 1k
rm00 c0 m00 1k
rm01 c0 m01 1k
rm02 c0 m02 1k
rm03 c0 m03 1k
rm04 c0 m04 1k
rm05 c0 m05 1k
rs1 cs1 s1 1k
rm10 c1 m10 1k
rm11 c1 m11 1k
rm12 c1 m12 1k
rm13 c1 m13 1k
rm14 c1 m14 1k
rm15 c1 m15 1k

.control
set num_threads=1
option method=gear reltol=1e-4

* BIAS
op
let vhigh = v(vdd)
let idd_ma = -i(vdd) * 1e3
let inbuf_ma = (@n.xin.xm1.nsg13_lv_nmos[ids] + @n.xin.xm2.nsg13_lv_nmos[ids]) * 1e3
set supply = "$&vhigh"
echo "idd_ma = $&idd_ma"
echo "inbuf_ma = $&inbuf_ma"

* TUNED STATE
* Stage 1 takes the code whose core phase, gate to own drain, is nearest 90 degrees at 2 GHz.
setplot new
set keep = $curplot
let tune = 0
let miss = 180
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $supply * ($code - 2 * floor($code / 2))
  alter vtune0 dc = $&level
  let level = $supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vtune1 dc = $&level
  let level = $supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vtune2 dc = $&level
  let level = $supply * floor($code / 8)
  alter vtune3 dc = $&level
  ac lin 1 2g 2g
  let core = (v(x1.dp) - v(x1.dn)) / (v(x1.gp) - v(x1.gn))
  let error = abs(cph(core) * 180 / pi - 90)
  let better = error lt {$keep}.miss
  let {$keep}.tune = better * $code + (1 - better) * {$keep}.tune
  let {$keep}.miss = better * error + (1 - better) * {$keep}.miss
end
setplot $keep
let code = tune
echo "tune_code = $&code"
let level = $supply * (code - 2 * floor(code / 2))
alter vtune0 dc = $&level
let level = $supply * (floor(code / 2) - 2 * floor(code / 4))
alter vtune1 dc = $&level
let level = $supply * (floor(code / 4) - 2 * floor(code / 8))
alter vtune2 dc = $&level
let level = $supply * floor(code / 8)
alter vtune3 dc = $&level

* SMALL SIGNAL AT 2 GHZ, TAP 0 AT +63 AND -63
ac lin 1 2g 2g
let gain = mag(v(buf) / v(rfin))
let gain_n = mag(v(bufn) / v(rfin))
let gain_diff = mag((v(buf)-v(bufn)) / v(rfin))
let phase_n_deg = cph(-v(bufn) / v(buf)) * 180 / pi
echo "gain_n = $&gain_n"
echo "gain_diff = $&gain_diff"
echo "phase_n_deg = $&phase_n_deg"
let phase_deg = cph(v(buf) / v(rfin)) * 180 / pi
let zin = v(rfin) / (v(src2) - v(rfin)) * 50
let s11_db = db((zin - 50) / (zin + 50))
let tap0_pos_ms = mag(i(vsense) / v(rfin)) * 1e3
set positive = $curplot
let stage1_gain = mag((v(o1p) - v(o1n)) / (v(buf) - v(bufn)))
let stage1_cm = mag((v(o1p) + v(o1n)) / 2 / (v(o1p) - v(o1n)))
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
echo "s11_db = $&s11_db"
echo "stage1_gain = $&stage1_gain"
echo "stage1_cm = $&stage1_cm"
echo "tap0_pos_ms = $&tap0_pos_ms"
alter vsign0 dc = $supply
ac lin 1 2g 2g
let tap0_neg_ms = mag(i(vsense) / v(rfin)) * 1e3
let tap0_sign_deg = cph(-i(vsense) / {$positive}.i(vsense)) * 180 / pi
echo "tap0_neg_ms = $&tap0_neg_ms"
echo "tap0_sign_deg = $&tap0_sign_deg"
alter vsign0 dc = 0

* TWO TONES, TAP 0 AT +63
save i(vsense) v(buf) v(bufn) v(o1p) v(o1n)
+ @n.xin.xm1.nsg13_lv_nmos[vds] @n.xin.xm1.nsg13_lv_nmos[vdss]
+ @n.x1.xmp.nsg13_lv_nmos[vds] @n.x1.xmp.nsg13_lv_nmos[vdss]
+ @n.x1.xmtp.nsg13_lv_nmos[vds] @n.x1.xmtp.nsg13_lv_nmos[vdss]
+ @n.x1.xmfp.nsg13_lv_nmos[vds] @n.x1.xmfp.nsg13_lv_nmos[vdss]
+ @n.x1.xmsp.nsg13_lv_nmos[vds] @n.x1.xmsp.nsg13_lv_nmos[vdss]
+ @n.x1.xmn.nsg13_lv_nmos[vds] @n.x1.xmn.nsg13_lv_nmos[vdss]
+ @n.x1.xmtn.nsg13_lv_nmos[vds] @n.x1.xmtn.nsg13_lv_nmos[vdss]
+ @n.x1.xmfn.nsg13_lv_nmos[vds] @n.x1.xmfn.nsg13_lv_nmos[vdss]
+ @n.x1.xmsn.nsg13_lv_nmos[vds] @n.x1.xmsn.nsg13_lv_nmos[vdss]
tran 4p 25n 5n 4p
let inbuf_margin_v = vecmin(@n.xin.xm1.nsg13_lv_nmos[vds] - @n.xin.xm1.nsg13_lv_nmos[vdss])
let stage1_margin_v = vecmin(@n.x1.xmp.nsg13_lv_nmos[vds] - @n.x1.xmp.nsg13_lv_nmos[vdss])
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmn.nsg13_lv_nmos[vds] - @n.x1.xmn.nsg13_lv_nmos[vdss]))
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmtp.nsg13_lv_nmos[vds] - @n.x1.xmtp.nsg13_lv_nmos[vdss]))
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmtn.nsg13_lv_nmos[vds] - @n.x1.xmtn.nsg13_lv_nmos[vdss]))
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmfp.nsg13_lv_nmos[vds] - @n.x1.xmfp.nsg13_lv_nmos[vdss]))
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmfn.nsg13_lv_nmos[vds] - @n.x1.xmfn.nsg13_lv_nmos[vdss]))
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmsp.nsg13_lv_nmos[vds] - @n.x1.xmsp.nsg13_lv_nmos[vdss]))
let stage1_margin_v = min(stage1_margin_v, vecmin(@n.x1.xmsn.nsg13_lv_nmos[vds] - @n.x1.xmsn.nsg13_lv_nmos[vdss]))
echo "inbuf_margin_v = $&inbuf_margin_v"
echo "stage1_margin_v = $&stage1_margin_v"
linearize i(vsense) v(buf) v(bufn) v(o1p) v(o1n)

* The linearized window holds both end points. Drop the last one, so the
* 20 ns window is exactly periodic and the tones do not leak into IM3.
let points = length(time)
let t = time[0, points - 2]
let y = i(vsense)[0, points - 2]
let cl = cos(2 * pi * 1.95e9 * t)
let sl = sin(2 * pi * 1.95e9 * t)
let ch = cos(2 * pi * 2.05e9 * t)
let sh = sin(2 * pi * 2.05e9 * t)
let cd = cos(2 * pi * 1.85e9 * t)
let sd = sin(2 * pi * 1.85e9 * t)
let cu = cos(2 * pi * 2.15e9 * t)
let su = sin(2 * pi * 2.15e9 * t)
let low = 2 * sqrt(mean(y * cl)^2 + mean(y * sl)^2)
let high = 2 * sqrt(mean(y * ch)^2 + mean(y * sh)^2)
let below = 2 * sqrt(mean(y * cd)^2 + mean(y * sd)^2)
let above = 2 * sqrt(mean(y * cu)^2 + mean(y * su)^2)
let fundamental_ua = min(low, high) * 1e6
let im3_ua = max(below, above) * 1e6
let iip3_dbm = -10 + db(fundamental_ua / im3_ua) / 2
echo "fundamental_ua = $&fundamental_ua"
echo "im3_ua = $&im3_ua"
echo "iip3_dbm = $&iip3_dbm"

* Equivalent IIP3 of the buffer output and of stage 1, as if the rest were linear
let y = v(buf)[0, points - 2] - v(bufn)[0, points - 2]
let low = 2 * sqrt(mean(y * cl)^2 + mean(y * sl)^2)
let high = 2 * sqrt(mean(y * ch)^2 + mean(y * sh)^2)
let below = 2 * sqrt(mean(y * cd)^2 + mean(y * sd)^2)
let above = 2 * sqrt(mean(y * cu)^2 + mean(y * su)^2)
let buf_iip3_dbm = -10 + db(min(low, high) / max(below, above)) / 2
echo "buf_iip3_dbm = $&buf_iip3_dbm"
let y = v(o1p)[0, points - 2] - v(o1n)[0, points - 2]
let low = 2 * sqrt(mean(y * cl)^2 + mean(y * sl)^2)
let high = 2 * sqrt(mean(y * ch)^2 + mean(y * sh)^2)
let below = 2 * sqrt(mean(y * cd)^2 + mean(y * sd)^2)
let above = 2 * sqrt(mean(y * cu)^2 + mean(y * su)^2)
let o1_iip3_dbm = -10 + db(min(low, high) / max(below, above)) / 2
echo "o1_iip3_dbm = $&o1_iip3_dbm"

* TWO TONES, TAP 1 AT +63
alter vtap0 dc = 0
alter vtap1 dc = $supply
tran 4p 25n 5n 4p
linearize i(vsense)
let points = length(time)
let t = time[0, points - 2]
let y = i(vsense)[0, points - 2]
let cl = cos(2 * pi * 1.95e9 * t)
let sl = sin(2 * pi * 1.95e9 * t)
let ch = cos(2 * pi * 2.05e9 * t)
let sh = sin(2 * pi * 2.05e9 * t)
let cd = cos(2 * pi * 1.85e9 * t)
let sd = sin(2 * pi * 1.85e9 * t)
let cu = cos(2 * pi * 2.15e9 * t)
let su = sin(2 * pi * 2.15e9 * t)
let low = 2 * sqrt(mean(y * cl)^2 + mean(y * sl)^2)
let high = 2 * sqrt(mean(y * ch)^2 + mean(y * sh)^2)
let below = 2 * sqrt(mean(y * cd)^2 + mean(y * sd)^2)
let above = 2 * sqrt(mean(y * cu)^2 + mean(y * su)^2)
let stage1_fundamental_ua = min(low, high) * 1e6
let stage1_im3_ua = max(below, above) * 1e6
let stage1_iip3_dbm = -10 + db(stage1_fundamental_ua / stage1_im3_ua) / 2
echo "stage1_fundamental_ua = $&stage1_fundamental_ua"
echo "stage1_im3_ua = $&stage1_im3_ua"
echo "stage1_iip3_dbm = $&stage1_iip3_dbm"
.endc
.end
