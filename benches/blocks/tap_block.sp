* tap block testbench, one tap at scale 1.9
.param drop = 0.31

vdd vdd 0 {vdd}

* BIAS LINES
iref vref 0 20u
xref vref vref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* The reference noise would reach isum through a 95x mirror, so vbp is filtered as the bias generator must do.
rfilter vref vbp 1meg noisy=0
cfilter vbp vdd 1u
* vbg stands in for the vbt line: vdd - 0.31 V - Vsg of a pair replica at 20 uA
vdrop vdd replica_source {drop}
xreplica vbg vbg replica_source replica_source sg13_lv_pmos w=2u l=0.13u ng=2
ireplica vbg 0 20u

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

x1 vdd 0 inp inn isum vbp vbg sign mag0 mag1 mag2 mag3 mag4 mag5 tap scale=1.9

.control
set num_threads=1
op
let vhigh = v(vdd)
let idd_ma = -1000*i(vdd)
let vbg_v = v(vbg)
let yr = vector(128)
let yi = vector(128)

* CODE SWEEP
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
  let input = (v(source_p) - v(inp))/(40*v(inp))
  let input_n = (v(source_n) - v(inn))/(40*v(inn))
  set acplot = $curplot
  setplot op1
  let yr[index] = real({$acplot}.admittance)
  let yi[index] = imag({$acplot}.admittance)
  if index = 63
    let cin_ff = 1e15*imag({$acplot}.input)/(2*pi*2e9)
    let cin_inn_ff = 1e15*imag({$acplot}.input_n)/(2*pi*2e9)
  end
  destroy $acplot
  let index = index + 1
end

* FULL SCALE AND MONOTONICITY
let positive_r = yr[0,63]
let positive_i = yi[0,63]
let negative_r = yr[64,127]
let negative_i = yi[64,127]
let positive_fs = sqrt(positive_r[63]^2 + positive_i[63]^2)
let negative_fs = sqrt(negative_r[63]^2 + negative_i[63]^2)
let full_positive_ms = 1000*positive_fs
let full_negative_ms = 1000*negative_fs
let zero_code_ms = 1000*sqrt(positive_r[0]^2 + positive_i[0]^2)
let project_positive = (positive_r*positive_r[63] + positive_i*positive_i[63])/positive_fs
let project_negative = (negative_r*negative_r[63] + negative_i*negative_i[63])/negative_fs
let step_positive = project_positive[1,63] - project_positive[0,62]
let step_negative = project_negative[1,63] - project_negative[0,62]
let nonmonotonic_steps = 63*mean(step_positive le 0) + 63*mean(step_negative le 0)

* PHASE SPREAD OVER CODES 8 TO 63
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
echo "full_positive_ms = $&full_positive_ms"
echo "full_negative_ms = $&full_negative_ms"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "zero_code_ms = $&zero_code_ms"
echo "phase_spread_deg = $&phase_spread_deg"
echo "cin_ff = $&cin_ff"
echo "cin_inn_ff = $&cin_inn_ff"
echo "idd_ma = $&idd_ma"
echo "vbg_v = $&vbg_v"

* SINGLE-ENDED DRIVE AT +63 AND -63
* inn sits at AC ground as at tap 0, so half of the drive is common mode.
alter vinn ac = 0
alter vsign dc = 0
alter vmag0 dc = $&vhigh
alter vmag1 dc = $&vhigh
alter vmag2 dc = $&vhigh
alter vmag3 dc = $&vhigh
alter vmag4 dc = $&vhigh
alter vmag5 dc = $&vhigh
ac lin 1 2e9 2e9
let current = i(vsense)
let input = (v(source_p) - v(inp))/(40*v(inp))
set positive_plot = $curplot
setplot op1
alter vsign dc = $&vhigh
ac lin 1 2e9 2e9
let current = i(vsense)
set negative_plot = $curplot
setplot op1
let se_ratio = abs({$positive_plot}.current)/abs({$negative_plot}.current)
let se_angle_deg = (180/pi)*ph(-{$positive_plot}.current/{$negative_plot}.current)
let cin_single_ff = 1e15*imag({$positive_plot}.input)/(2*pi*2e9)
echo "cin_single_ff = $&cin_single_ff"
echo "se_ratio = $&se_ratio"
echo "se_angle_deg = $&se_angle_deg"
destroy $positive_plot $negative_plot

* NOISE AT +63
alter vsign dc = 0
noise v(load) vinp lin 1 2e9 2e9
let noise_pa = 1e12*onoise_spectrum*sqrt(1 + (2*pi*2e9*50*100e-15)^2)/50
echo "noise_pa = $&noise_pa"

* HEADROOM WITH ISUM NEAR 0.3 V
alter vreturn dc = 0.21
op
let pair_margin_mv = 1000*(@n.x1.xmpb5.nsg13_lv_pmos[vds] - @n.x1.xmpb5.nsg13_lv_pmos[vdss])
let tail_margin_mv = 1000*(@n.x1.xmtb5.nsg13_lv_pmos[vds] - @n.x1.xmtb5.nsg13_lv_pmos[vdss])
let isum_v = v(isum)
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "isum_v = $&isum_v"
.endc
.end
