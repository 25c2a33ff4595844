inbuf block bench: attenuator and PMOS follower from a 50 ohm source, 300 fF load

* 0.2 V open-circuit peak is -10 dBm available in 50 ohm
.param tone=0.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xref vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
iref vbp 0 20u

* SOURCE, DUT AND LOAD
vsrc src 0 dc 0 ac 1 sin(0 {tone} 1.95g)
vsrc2 src2 src dc 0 sin(0 {tone} 2.05g)
rsrc src2 rfin 50
x1 vdd 0 rfin out vbp inbuf
cload out 0 300f

.control
set num_threads=1
option method=gear reltol=1e-4

* BIAS
op
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"

* GAIN AND MATCH AT 2 GHZ
ac lin 1 2g 2g
let gain_source = mag(v(out))
let gain_rfin = mag(v(out) / v(rfin))
let zin = v(rfin) / (v(src2) - v(rfin)) * 50
let rin_ohm = real(zin)
let s11_db = db((zin - 50) / (zin + 50))
echo "gain_source = $&gain_source"
echo "gain_rfin = $&gain_rfin"
echo "rin_ohm = $&rin_ohm"
echo "s11_db = $&s11_db"

* OUTPUT NOISE AT 2 GHZ
noise v(out) vsrc lin 1 2g 2g
setplot noise1
let noise_out_nv = onoise_spectrum * 1e9
echo "noise_out_nv = $&noise_out_nv"

* TWO TONES AT -10 DBM, 20 NS WINDOW
tran 1p 27n 7n 1p
linearize v(out)

* The linearized window holds both end points. Drop the last one, so the
* 20 ns window is exactly periodic and the tones do not leak into IM3.
let points = length(time)
let t = time[0, points - 2]
let vo = v(out)[0, points - 2]
let f1 = 1.95e9
let f3 = 1.85e9
let a1 = 2 * sqrt(mean(vo * cos(2 * pi * f1 * t))^2 + mean(vo * sin(2 * pi * f1 * t))^2)
let a3 = 2 * sqrt(mean(vo * cos(2 * pi * f3 * t))^2 + mean(vo * sin(2 * pi * f3 * t))^2)
let f2 = 2.05e9
let f4 = 2.15e9
let b1 = 2 * sqrt(mean(vo * cos(2 * pi * f2 * t))^2 + mean(vo * sin(2 * pi * f2 * t))^2)
let b3 = 2 * sqrt(mean(vo * cos(2 * pi * f4 * t))^2 + mean(vo * sin(2 * pi * f4 * t))^2)
let fund = min(vecmin(a1), vecmin(b1))
let im3 = max(vecmax(a3), vecmax(b3))
let iip3_dbm = -10 + db(fund / im3) / 2
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
