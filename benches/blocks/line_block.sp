* line block bench: the drawn delay line alone, driven differentially, every output loaded with 150 fF

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref 0 iref dc 50u
xbias vddb 0 iref vbn vbf vbb vbg vcm vbp vbt rp rp biasgen

* TUNE CODE
* All stages run on the same code, driven through 1 kohm as the canceller's pins are.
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

* DIFFERENTIAL SOURCE
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
rinp srcp inp 40
rinn srcn inn 40

* LINE
xline vdd 0 inp inn o1p o1n o2p o2n o3p o3n vbn vbf vbb vbg vcm c1 c1 c2 c2 c3 c3
+ a10 a11 a12 a13 a20 a21 a22 a23 a30 a31 a32 a33 delay_line

* TAP LOADS
c1p o1p 0 150f
c1n o1n 0 150f
c2p o2p 0 150f
c2n o2n 0 150f
c3p o3p 0 150f
c3n o3n 0 150f

.control
set num_threads=1
option method=gear reltol=1e-4

* CODE SEARCH
* Stage 2 is taken port to port, from o1 to o2, at 1.99, 2.00 and 2.01 GHz. The best code is the one nearest 80 ps.
setplot new
set keep = $curplot
let best_code = 0
let best_ps = 0
let best_gain = 0
let best_err = 1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 3 1.99e9 2.01e9
  let stage = (v(o2p)-v(o2n))/(v(o1p)-v(o1n))
  let stage_rad = cph(stage)
  let code_ps = -(stage_rad[2]-stage_rad[0])/(2*pi*20e6)*1e12
  let code_gain = mag(stage[1])
  echo "code{$code}_ps = $&code_ps"
  let err = abs(code_ps - 80)
  let better = err lt {$keep}.best_err
  let {$keep}.best_code = better*$code + (1-better)*{$keep}.best_code
  let {$keep}.best_ps = better*code_ps + (1-better)*{$keep}.best_ps
  let {$keep}.best_gain = better*code_gain + (1-better)*{$keep}.best_gain
  let {$keep}.best_err = better*err + (1-better)*{$keep}.best_err
end

setplot $keep
echo "best_code = $&best_code"
echo "stage_gain = $&best_gain"
echo "stage_ps = $&best_ps"
.endc
.end
