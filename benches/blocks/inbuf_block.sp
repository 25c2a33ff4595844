inbuf block testbench: attenuator and phase splitter from a 50 ohm source into the stage 1 and tap 0 inputs

* 0.2 V open-circuit peak is -10 dBm available in 50 ohm
.param tone=0.2

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE, DUT AND LOAD
* Each output carries what stage 1 and tap 0 present at 2 GHz, code 9, tt (2.2 mS and 535 fF), and 20 fF of wire.
* The 100 pF blocks only the DC of the stand-in load.
vsrc src 0 dc 0 ac 1 sin(0 {tone} 1.95g)
vsrc2 src2 src dc 0 sin(0 {tone} 2.05g)
rsrc src2 rfin 50
x1 vdd 0 rfin out outn inbuf
cload out coupled 100p
cloadn outn coupledn 100p
rload coupled 0 450 noisy=0
rloadn coupledn 0 450 noisy=0
cinput coupled 0 535f
cinputn coupledn 0 535f
cwire out 0 20f
cwiren outn 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4

* BIAS
op
let inbuf_ma = -i(vdd) * 1e3
let splitter_vds = v(outn) - v(out)
echo "inbuf_ma = $&inbuf_ma"
echo "splitter_vds = $&splitter_vds"

* GAIN AND MATCH AT 2 GHZ
ac lin 1 2g 2g
let gain = mag(v(out) / v(rfin))
let gain_n = mag(v(outn) / v(rfin))
let gain_diff = mag((v(out) - v(outn)) / v(rfin))
let phase_deg = cph(v(out) / v(rfin)) * 180 / pi
let phase_n_deg = cph(-v(outn) / v(out)) * 180 / pi
let zin = v(rfin) / (v(src2) - v(rfin)) * 50
let input_ms = real(1 / zin) * 1e3
let s11_db = db((zin - 50) / (zin + 50))
echo "gain = $&gain"
echo "gain_n = $&gain_n"
echo "gain_diff = $&gain_diff"
echo "phase_deg = $&phase_deg"
echo "phase_n_deg = $&phase_n_deg"
echo "input_ms = $&input_ms"
echo "s11_db = $&s11_db"

* OUTPUT NOISE AT 2 GHZ
noise v(out, outn) vsrc lin 1 2g 2g
setplot noise1
let noise_out_nv = onoise_spectrum * 1e9
echo "noise_out_nv = $&noise_out_nv"

* TWO TONES AT -10 DBM, 20 NS WINDOW
tran 4p 25n 5n 4p
linearize v(out) v(outn)

* The linearized window holds both end points. Drop the last one, so the
* 20 ns window is exactly periodic and the tones do not leak into IM3.
let points = length(time)
let t = time[0, points - 2]
let vo = v(out)[0, points - 2] - v(outn)[0, points - 2]
let a1 = 2 * sqrt(mean(vo * cos(2 * pi * 1.95e9 * t))^2 + mean(vo * sin(2 * pi * 1.95e9 * t))^2)
let a3 = 2 * sqrt(mean(vo * cos(2 * pi * 1.85e9 * t))^2 + mean(vo * sin(2 * pi * 1.85e9 * t))^2)
let b1 = 2 * sqrt(mean(vo * cos(2 * pi * 2.05e9 * t))^2 + mean(vo * sin(2 * pi * 2.05e9 * t))^2)
let b3 = 2 * sqrt(mean(vo * cos(2 * pi * 2.15e9 * t))^2 + mean(vo * sin(2 * pi * 2.15e9 * t))^2)
let fund = min(a1, b1)
let im3 = max(a3, b3)
let iip3_dbm = -10 + db(fund / im3) / 2
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
