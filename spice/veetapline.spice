* veetapline: the whole canceller
* delay_line comes from the sign-off netlist, as the schematic or the extracted layout.

* OPEN LOOPS
* The three CMFB loops and the replica loop are closed by veetapline below. The stability bench breaks them here.
.subckt veetapline_open vdd vss rfin isum iref
+ tap0_sign tap0_mag0 tap0_mag1 tap0_mag2 tap0_mag3 tap0_mag4 tap0_mag5
+ tap1_sign tap1_mag0 tap1_mag1 tap1_mag2 tap1_mag3 tap1_mag4 tap1_mag5
+ tap2_sign tap2_mag0 tap2_mag1 tap2_mag2 tap2_mag3 tap2_mag4 tap2_mag5
+ tap3_sign tap3_mag0 tap3_mag1 tap3_mag2 tap3_mag3 tap3_mag4 tap3_mag5
+ tune1_0 tune1_1 tune1_2 tune1_3 tune2_0 tune2_1 tune2_2 tune2_3 tune3_0 tune3_1 tune3_2 tune3_3
+ cm1o cm1g cm2o cm2g cm3o cm3g rpo rpg

xbias vdd vss iref vbn vbf vbb vbg vcm vbp vbt rpo rpg biasgen
xin vdd vss rfin buf bufn inbuf

* DELAY LINE
* The phase splitter drives stage 1 and tap 0 differentially.
xline vdd vss buf bufn o1p o1n o2p o2n o3p o3n vbn vbf vbb vbg vcm cm1o cm1g cm2o cm2g cm3o cm3g
+ tune1_0 tune1_1 tune1_2 tune1_3 tune2_0 tune2_1 tune2_2 tune2_3 tune3_0 tune3_1 tune3_2 tune3_3 delay_line

* TAPS
* Scaled to their place on the line, so that every tap reaches the same full scale from rfin at slow_hot.
* Tap 0 takes three times the degeneration, since it sees the largest swing.
xtap0 vdd vss buf bufn isum vbp tap0_sign tap0_mag0 tap0_mag1 tap0_mag2 tap0_mag3 tap0_mag4 tap0_mag5 tap scale=0.56 degen=3
xtap1 vdd vss o1p o1n isum vbp tap1_sign tap1_mag0 tap1_mag1 tap1_mag2 tap1_mag3 tap1_mag4 tap1_mag5 tap scale=0.86
xtap2 vdd vss o2p o2n isum vbp tap2_sign tap2_mag0 tap2_mag1 tap2_mag2 tap2_mag3 tap2_mag4 tap2_mag5 tap scale=1.51
xtap3 vdd vss o3p o3n isum vbp tap3_sign tap3_mag0 tap3_mag1 tap3_mag2 tap3_mag3 tap3_mag4 tap3_mag5 tap scale=2.65

* WIRE LOADS
xwbuf buf vss cparasitic c=20f
xwbufn bufn vss cparasitic c=20f
xwsum isum vss cparasitic c=60f
xwvbn vbn vss cparasitic c=20f
xwvbf vbf vss cparasitic c=20f
xwvbb vbb vss cparasitic c=20f
xwvbp vbp vss cparasitic c=30f
xwvbt vbt vss cparasitic c=20f
.ends veetapline_open

.subckt veetapline vdd vss rfin isum iref
+ tap0_sign tap0_mag0 tap0_mag1 tap0_mag2 tap0_mag3 tap0_mag4 tap0_mag5
+ tap1_sign tap1_mag0 tap1_mag1 tap1_mag2 tap1_mag3 tap1_mag4 tap1_mag5
+ tap2_sign tap2_mag0 tap2_mag1 tap2_mag2 tap2_mag3 tap2_mag4 tap2_mag5
+ tap3_sign tap3_mag0 tap3_mag1 tap3_mag2 tap3_mag3 tap3_mag4 tap3_mag5
+ tune1_0 tune1_1 tune1_2 tune1_3 tune2_0 tune2_1 tune2_2 tune2_3 tune3_0 tune3_1 tune3_2 tune3_3
xcore vdd vss rfin isum iref
+ tap0_sign tap0_mag0 tap0_mag1 tap0_mag2 tap0_mag3 tap0_mag4 tap0_mag5
+ tap1_sign tap1_mag0 tap1_mag1 tap1_mag2 tap1_mag3 tap1_mag4 tap1_mag5
+ tap2_sign tap2_mag0 tap2_mag1 tap2_mag2 tap2_mag3 tap2_mag4 tap2_mag5
+ tap3_sign tap3_mag0 tap3_mag1 tap3_mag2 tap3_mag3 tap3_mag4 tap3_mag5
+ tune1_0 tune1_1 tune1_2 tune1_3 tune2_0 tune2_1 tune2_2 tune2_3 tune3_0 tune3_1 tune3_2 tune3_3
+ cm1 cm1 cm2 cm2 cm3 cm3 rp rp veetapline_open
.ends veetapline
