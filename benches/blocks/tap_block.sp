* tap block testbench, one tap at scale 1.9

vdd vdd 0 {vdd}

* BIAS LINES
iref vref 0 20u
xref vref vref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* The reference noise would reach isum through a large mirror ratio, so vbp is filtered as the bias generator must do.
rfilter vref vbp 1meg noisy=0
cfilter vbp vdd 1u

* INPUT DRIVE
vinp source_p 0 dc 0.6 ac 0.5
vinn source_n 0 dc 0.6 ac 0.5 180
rinp source_p inp 40 noisy=0
rinn source_n inn 40 noisy=0

* CODE PINS
vsign sign_drive 0 0
vmag0 mag0_drive 0 0
vmag1 mag1_drive 0 0
vmag2 mag2_drive 0 0
vmag3 mag3_drive 0 0
vmag4 mag4_drive 0 0
vmag5 mag5_drive 0 0
rsign sign_drive sign 1k
rmag0 mag0_drive mag0 1k
rmag1 mag1_drive mag1 1k
rmag2 mag2_drive mag2 1k
rmag3 mag3_drive mag3 1k
rmag4 mag4_drive mag4 1k
rmag5 mag5_drive mag5 1k

* SUMMING NODE LOAD
vsense isum load 0
rload load return 50 noisy=0
vreturn return 0 0
cload load 0 100f
* The probe is off except for the output admittance runs.
iprobe 0 isum dc 0 ac 0

* TEMPERATURE READOUT
btemp celsius 0 v=temper
rtemp celsius 0 1meg

x1 vdd 0 inp inn isum vbp sign mag0 mag1 mag2 mag3 mag4 mag5 tap scale=1.9

.control
set num_threads=1
let omega = 2*pi*2e9
let boltzmann = 1.380649e-23

* FULL SCALE, POSITIVE SIGN
op
set home = $curplot
let vhigh = v(vdd)
let kelvin = 273.15 + v(celsius)
alter vmag0 dc = $&vhigh
alter vmag1 dc = $&vhigh
alter vmag2 dc = $&vhigh
alter vmag3 dc = $&vhigh
alter vmag4 dc = $&vhigh
alter vmag5 dc = $&vhigh
op
let supply = -1000*i(vdd)
let level = v(isum)
set work = $curplot
setplot $home
let tap_ma = {$work}.supply
let isum_dc_v = {$work}.level
destroy $work
ac lin 1 2e9 2e9
let gain = i(vsense)/(v(inp) - v(inn))
let input = (v(source_p) - v(inp))/(40*v(inp))
set work = $curplot
setplot $home
let gate_ms_pos = 1000*abs({$work}.gain)
let gate_deg_pos = (180/pi)*cph({$work}.gain)
let cin_ff = 1e15*imag({$work}.input)/omega
destroy $work

* FULL SCALE, NEGATIVE SIGN
alter vsign dc = $&vhigh
ac lin 1 2e9 2e9
let gain = -i(vsense)/(v(inp) - v(inn))
set work = $curplot
setplot $home
let gate_ms_neg = 1000*abs({$work}.gain)
let gate_deg_neg = (180/pi)*cph({$work}.gain)
destroy $work
let gate_ms = gate_ms_pos
if gate_ms_neg < gate_ms_pos
  let gate_ms = gate_ms_neg
end
let cin_ff_per_ms = cin_ff/gate_ms
let ma_per_ms = tap_ma/gate_ms

* COMMON MODE AT FULL SCALE
alter vinn ac = 0.5
alter vinn acphase = 0
ac lin 1 2e9 2e9
let gain = i(vsense)/v(inp)
set work = $curplot
setplot $home
let cm_ms_neg = 1000*abs({$work}.gain)
destroy $work
alter vsign dc = 0
ac lin 1 2e9 2e9
let gain = i(vsense)/v(inp)
set work = $curplot
setplot $home
let cm_ms_pos = 1000*abs({$work}.gain)
destroy $work
let cm_ms = cm_ms_pos
if cm_ms_neg > cm_ms_pos
  let cm_ms = cm_ms_neg
end
alter vinn acphase = 180

* SINGLE-ENDED DRIVE AT FULL SCALE
* inn is held at AC ground as at tap 0, so half of the drive is common mode.
alter vinn ac = 0
alter vsign dc = 0
ac lin 1 2e9 2e9
let current = i(vsense)
set work = $curplot
setplot $home
let single_positive = {$work}.current
destroy $work
alter vsign dc = $&vhigh
ac lin 1 2e9 2e9
let current = i(vsense)
set work = $curplot
setplot $home
let single_negative = {$work}.current
destroy $work
let se_ratio = abs(single_negative)/abs(single_positive)
if se_ratio > 1
  let se_ratio = 1/se_ratio
end
let se_angle_deg = (180/pi)*cph(-single_negative/single_positive)
alter vsign dc = 0
alter vinn ac = 0.5

* NOISE AT FULL SCALE
noise v(load) vinp lin 1 2e9 2e9
let density = onoise_spectrum
set work = $curplot
setplot $home
let noise_pa = 1e12*{$work}.density*sqrt(1 + (omega*50*100e-15)^2)/50
let noise_ratio = (1e-12*noise_pa)^2/(4*boltzmann*kelvin*1e-3*gate_ms_pos)
destroy $work

* OUTPUT ADMITTANCE AT ISUM
* The drive is off and a unit current is forced into isum, so the tap takes what the load does not.
alter vinp ac = 0
alter vinn ac = 0
alter iprobe ac = 1
ac lin 1 2e9 2e9
let output = (1 - i(vsense))/v(isum)
set work = $curplot
setplot $home
let isum_ms_pos = 1000*real({$work}.output)
let isum_ff_pos = 1e15*imag({$work}.output)/omega
destroy $work
alter vsign dc = $&vhigh
ac lin 1 2e9 2e9
let output = (1 - i(vsense))/v(isum)
set work = $curplot
setplot $home
let isum_ms_neg = 1000*real({$work}.output)
let isum_ff_neg = 1e15*imag({$work}.output)/omega
destroy $work
alter vmag0 dc = 0
alter vmag1 dc = 0
alter vmag2 dc = 0
alter vmag3 dc = 0
alter vmag4 dc = 0
alter vmag5 dc = 0
alter vsign dc = 0
ac lin 1 2e9 2e9
let output = (1 - i(vsense))/v(isum)
set work = $curplot
setplot $home
let isum_ms_code0 = 1000*real({$work}.output)
let isum_ff_code0 = 1e15*imag({$work}.output)/omega
destroy $work
let isum_ff_full = isum_ff_pos
if isum_ff_neg > isum_ff_pos
  let isum_ff_full = isum_ff_neg
end
let isum_ms_full = isum_ms_pos
if isum_ms_neg > isum_ms_pos
  let isum_ms_full = isum_ms_neg
end
let isum_ff = isum_ff_full
if isum_ff_code0 > isum_ff_full
  let isum_ff = isum_ff_code0
end
let isum_ms = isum_ms_full
if isum_ms_code0 > isum_ms_full
  let isum_ms = isum_ms_code0
end
alter iprobe ac = 0
alter vinp ac = 0.5
alter vinn ac = 0.5

* HEADROOM WITH ISUM AT 0.34 V
* The return is raised until isum carries the DC of every tap at full scale.
alter vmag0 dc = $&vhigh
alter vmag1 dc = $&vhigh
alter vmag2 dc = $&vhigh
alter vmag3 dc = $&vhigh
alter vmag4 dc = $&vhigh
alter vmag5 dc = $&vhigh
let lift = 0.34 - isum_dc_v
alter vreturn dc = $&lift
op
let level = v(isum)
set work = $curplot
setplot $home
let isum_v = {$work}.level
let pair_margin_mv = 1000*(@n.x1.xmpb5.nsg13_lv_pmos[vds] - @n.x1.xmpb5.nsg13_lv_pmos[vdss])
let dump_margin_mv = 1000*(@n.x1.xmpa5.nsg13_lv_pmos[vds] - @n.x1.xmpa5.nsg13_lv_pmos[vdss])
let cascode_margin_mv = 1000*(@n.x1.xmc5.nsg13_lv_pmos[vds] - @n.x1.xmc5.nsg13_lv_pmos[vdss])
let cascode_unit_margin_mv = 1000*(@n.x1.xmc0.nsg13_lv_pmos[vds] - @n.x1.xmc0.nsg13_lv_pmos[vdss])
destroy $work
alter vreturn dc = 0

echo "gate_ms_pos = $&gate_ms_pos"
echo "gate_ms_neg = $&gate_ms_neg"
echo "gate_deg_pos = $&gate_deg_pos"
echo "gate_deg_neg = $&gate_deg_neg"
echo "cin_ff = $&cin_ff"
echo "cin_ff_per_ms = $&cin_ff_per_ms"
echo "cm_ms = $&cm_ms"
echo "noise_pa = $&noise_pa"
echo "noise_ratio = $&noise_ratio"
echo "tap_ma = $&tap_ma"
echo "ma_per_ms = $&ma_per_ms"
echo "se_ratio = $&se_ratio"
echo "se_angle_deg = $&se_angle_deg"
echo "isum_ms = $&isum_ms"
echo "isum_ff = $&isum_ff"
echo "isum_ff_code0 = $&isum_ff_code0"
echo "isum_ff_full = $&isum_ff_full"
echo "isum_ms_code0 = $&isum_ms_code0"
echo "isum_ms_full = $&isum_ms_full"
echo "isum_v = $&isum_v"
echo "pair_margin_mv = $&pair_margin_mv"
echo "dump_margin_mv = $&dump_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "cascode_unit_margin_mv = $&cascode_unit_margin_mv"

* CODE SWEEP
let yr = vector(128)
let yi = vector(128)
let index = 0
while index < 128
  let code = index - 64*floor(index/64)
  let level = vhigh*floor(index/64)
  alter vsign dc = $&level
  let level = vhigh*(code - 2*floor(code/2))
  alter vmag0 dc = $&level
  let level = vhigh*(floor(code/2) - 2*floor(code/4))
  alter vmag1 dc = $&level
  let level = vhigh*(floor(code/4) - 2*floor(code/8))
  alter vmag2 dc = $&level
  let level = vhigh*(floor(code/8) - 2*floor(code/16))
  alter vmag3 dc = $&level
  let level = vhigh*(floor(code/16) - 2*floor(code/32))
  alter vmag4 dc = $&level
  let level = vhigh*floor(code/32)
  alter vmag5 dc = $&level
  ac lin 1 2e9 2e9
  let admittance = i(vsense)/(v(inp) - v(inn))
  set acplot = $curplot
  setplot $home
  let yr[index] = real({$acplot}.admittance)
  let yi[index] = imag({$acplot}.admittance)
  destroy $acplot
  let index = index + 1
end

* MONOTONICITY
* Each sign is projected on its own full-scale phasor, so a step counts only if it moves along the code axis.
let positive_r = yr[0,63]
let positive_i = yi[0,63]
let negative_r = yr[64,127]
let negative_i = yi[64,127]
let positive_fs = sqrt(positive_r[63]^2 + positive_i[63]^2)
let negative_fs = sqrt(negative_r[63]^2 + negative_i[63]^2)
let project_positive = (positive_r*positive_r[63] + positive_i*positive_i[63])/positive_fs
let project_negative = (negative_r*negative_r[63] + negative_i*negative_i[63])/negative_fs
let step_positive = project_positive[1,63] - project_positive[0,62]
let step_negative = project_negative[1,63] - project_negative[0,62]
let nonmonotonic_steps = 63*mean(step_positive le 0) + 63*mean(step_negative le 0)
let zero_code_ms = 1000*sqrt(positive_r[0]^2 + positive_i[0]^2)
let cross_positive = (positive_i*positive_r[63] - positive_r*positive_i[63])/positive_fs
let cross_negative = (negative_i*negative_r[63] - negative_r*negative_i[63])/negative_fs
let angle_positive = (180/pi)*atan(cross_positive[8,63]/project_positive[8,63])
let angle_negative = (180/pi)*atan(cross_negative[8,63]/project_negative[8,63])
let spread_positive = vecmax(angle_positive) - vecmin(angle_positive)
let spread_negative = vecmax(angle_negative) - vecmin(angle_negative)
let phase_spread_deg = spread_positive
if spread_negative > spread_positive
  let phase_spread_deg = spread_negative
end
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "zero_code_ms = $&zero_code_ms"
echo "phase_spread_deg = $&phase_spread_deg"
.endc
.end
