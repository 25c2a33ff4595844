biasgen block bench: 50 uA reference, replica loop closed at rpo and rpg, full-size core on the lines

.param late=0

* SUPPLY AND REFERENCE
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iin 0 iref dc 50u pwl(0 0 {late * 1u + 1n} 0 {late * 1u + 1u} 50u)

* DUT, LOOP PROBE AND LINE LOADS
x1 vdd 0 iref vbn vbf vbb vbg vcm vbp vbt rpo rpg biasgen
vprobe rpo rpg dc 0 ac 0
iprobe 0 rpg dc 0 ac 0
cvbn vbn 0 3p
cvbf vbf vdd 2p
cvbb vbb 0 1p
cvbg vbg 0 1p
cvcm vcm 0 1p
cvbp vbp vdd 3p
cvbt vbt 0 1p

* ALL-PASS CORE AND CMFB AT FULL SIZE
* DC devices of one stage, gates driven from vbg. It has its own supply, so supply_ua is the cell's alone.
vcore vddc 0 {vdd}
xrlp vddc cdp 0 rppd w=2u l=2.508u
xrln vddc cdn 0 rppd w=2u l=2.508u
xmlp cdp ccg vddc vddc sg13_lv_pmos w=8u l=0.5u ng=2
xmln cdn ccg vddc vddc sg13_lv_pmos w=8u l=0.5u ng=2
xrsp cdp ccm 0 rhigh w=0.5u l=6.656u
xrsn cdn ccm 0 rhigh w=0.5u l=6.656u
xmcp cdp cgp csp 0 sg13_lv_nmos w=20u l=0.35u ng=4
xmcn cdn cgn csn 0 sg13_lv_nmos w=20u l=0.35u ng=4
xrcs csp csn 0 rppd w=2u l=2.04u
xmtp csp vbn ctp 0 sg13_lv_nmos w=80u l=0.5u ng=40
xmtn csn vbn 0 0 sg13_lv_nmos w=80u l=0.5u ng=40
vtail ctp 0 0
xma cca ccm cct 0 sg13_lv_nmos w=10u l=0.5u ng=2
xmb ccg vcm cct 0 sg13_lv_nmos w=10u l=0.5u ng=2
xmct cct vbn 0 0 sg13_lv_nmos w=14u l=0.5u ng=7
xmla cca cca vddc vddc sg13_lv_pmos w=10u l=0.5u ng=2
xmlb ccg cca vddc vddc sg13_lv_pmos w=10u l=0.5u ng=2
xccm vddc ccg cap_cmim w=18.26u l=18.26u
vcgp cgp vbg dc 0 ac 0.5
vcgn cgn vbg dc 0 ac -0.5

.control
set num_threads=1
option method=gear reltol=1e-4

* OPERATING POINT, CHECKED AGAINST THE RAMPS BELOW
op
set op_vbn = "$&v(vbn)"
set op_vbf = "$&v(vbf)"
set op_vbb = "$&v(vbb)"
set op_vbg = "$&v(vbg)"
set op_vcm = "$&v(vcm)"
set op_vbp = "$&v(vbp)"
set op_vbt = "$&v(vbt)"

* SUPPLY RAMP, REFERENCE ON TIME
tran 10n 10u
let last = length(time) - 1
let vbn = v(vbn)[last]
let vbf = v(vbf)[last]
let vbb = v(vbb)[last]
let vbg = v(vbg)[last]
let vcm = v(vcm)[last]
let vbp = v(vbp)[last]
let vbt = v(vbt)[last]
let supply_ua = (50u - i(vdd)[last]) * 1e6
let tail_ua = i(vtail)[last] * 1e6
echo "vbn = $&vbn"
echo "vbf = $&vbf"
echo "vbb = $&vbb"
echo "vbg = $&vbg"
echo "vcm = $&vcm"
echo "vbp = $&vbp"
echo "vbt = $&vbt"
echo "supply_ua = $&supply_ua"
echo "tail_ua = $&tail_ua"
let error_on_time = 0
let error_on_time = max(error_on_time, 100 * abs(vbn / $op_vbn - 1))
let error_on_time = max(error_on_time, 100 * abs(vbf / $op_vbf - 1))
let error_on_time = max(error_on_time, 100 * abs(vbb / $op_vbb - 1))
let error_on_time = max(error_on_time, 100 * abs(vbg / $op_vbg - 1))
let error_on_time = max(error_on_time, 100 * abs(vcm / $op_vcm - 1))
let error_on_time = max(error_on_time, 100 * abs(vbp / $op_vbp - 1))
let error_on_time = max(error_on_time, 100 * abs(vbt / $op_vbt - 1))
set error_on_time = "$&error_on_time"

* SUPPLY RAMP, REFERENCE 1 US LATE
alterparam late=1
reset
tran 10n 10u
let last = length(time) - 1
let error_late = 0
let error_late = max(error_late, 100 * abs(v(vbn)[last] / $op_vbn - 1))
let error_late = max(error_late, 100 * abs(v(vbf)[last] / $op_vbf - 1))
let error_late = max(error_late, 100 * abs(v(vbb)[last] / $op_vbb - 1))
let error_late = max(error_late, 100 * abs(v(vbg)[last] / $op_vbg - 1))
let error_late = max(error_late, 100 * abs(v(vcm)[last] / $op_vcm - 1))
let error_late = max(error_late, 100 * abs(v(vbp)[last] / $op_vbp - 1))
let error_late = max(error_late, 100 * abs(v(vbt)[last] / $op_vbt - 1))
let startup_error_pct = max($error_on_time, error_late)
echo "startup_error_pct = $&startup_error_pct"

* HELD RATIO
* The replica's own DC gain at the operating point, which the loop holds at the stage's all-pass ratio.
op
let replica_ratio = (v(x1.dn) - v(x1.dp)) / (v(x1.gp) - v(x1.gn))
echo "replica_ratio = $&replica_ratio"

* CORE GAIN ON THESE LINES
ac lin 1 10k 10k
let grl_core = mag(v(cdn) - v(cdp))
let grl_replica = mag(v(x1.dn) - v(x1.dp)) / mag(v(x1.gp) - v(x1.gn))
echo "grl_core = $&grl_core"

* LOOP GAIN, TIAN PROBE BETWEEN RPO AND RPG
alter vcgp acmag = 0
alter vcgn acmag = 0
alter vprobe acmag = 1
ac dec 20 1k 10g
let loop_va = v(rpo)
let loop_vb = v(rpg)
set loop_plot = $curplot

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let tv = -{$loop_plot}.loop_va / {$loop_plot}.loop_vb
let ti = -i(vprobe) / (1 + i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let margin = 180 + 180 / pi * cph(loop)
let loop_dc_db = loop_db[0]
echo "loop_dc_db = $&loop_dc_db"
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_margin_deg find margin when loop_db=0 fall=1
.endc
.end
