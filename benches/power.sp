* power: supply current of the whole canceller at mid codes
.include ../spice/veetapline.spice
.param vdd=1.2
vsup vdd 0 {vdd}
iiref vdd iref 50u
vrf src 0 dc 0 sin(0 0.2 2g)
rsrc src rfin 50
vsense isum isum_load 0
rload isum_load 0 50
cload isum_load 0 100f

* CODES
* every tap at +21 and every stage at tune code 8, through 1 kohm
vhigh high 0 {vdd}
vlow low 0 0
rs0 low tap0_sign 1k
rs1 low tap1_sign 1k
rs2 low tap2_sign 1k
rs3 low tap3_sign 1k
rm00 high tap0_mag0 1k
rm01 low tap0_mag1 1k
rm02 high tap0_mag2 1k
rm03 low tap0_mag3 1k
rm04 high tap0_mag4 1k
rm05 low tap0_mag5 1k
rm10 high tap1_mag0 1k
rm11 low tap1_mag1 1k
rm12 high tap1_mag2 1k
rm13 low tap1_mag3 1k
rm14 high tap1_mag4 1k
rm15 low tap1_mag5 1k
rm20 high tap2_mag0 1k
rm21 low tap2_mag1 1k
rm22 high tap2_mag2 1k
rm23 low tap2_mag3 1k
rm24 high tap2_mag4 1k
rm25 low tap2_mag5 1k
rm30 high tap3_mag0 1k
rm31 low tap3_mag1 1k
rm32 high tap3_mag2 1k
rm33 low tap3_mag3 1k
rm34 high tap3_mag4 1k
rm35 low tap3_mag5 1k
rt10 low tune1_0 1k
rt11 low tune1_1 1k
rt12 low tune1_2 1k
rt13 high tune1_3 1k
rt20 low tune2_0 1k
rt21 low tune2_1 1k
rt22 low tune2_2 1k
rt23 high tune2_3 1k
rt30 low tune3_0 1k
rt31 low tune3_1 1k
rt32 low tune3_2 1k
rt33 high tune3_3 1k

xdut vdd 0 rfin isum iref
+ tap0_sign tap0_mag0 tap0_mag1 tap0_mag2 tap0_mag3 tap0_mag4 tap0_mag5
+ tap1_sign tap1_mag0 tap1_mag1 tap1_mag2 tap1_mag3 tap1_mag4 tap1_mag5
+ tap2_sign tap2_mag0 tap2_mag1 tap2_mag2 tap2_mag3 tap2_mag4 tap2_mag5
+ tap3_sign tap3_mag0 tap3_mag1 tap3_mag2 tap3_mag3 tap3_mag4 tap3_mag5
+ tune1_0 tune1_1 tune1_2 tune1_3 tune2_0 tune2_1 tune2_2 tune2_3 tune3_0 tune3_1 tune3_2 tune3_3 veetapline

.tran 5p 4n
.meas tran supply_avg avg i(vsup) from=1n to=4n
.meas tran total_mw param='-supply_avg*vdd*1e3'
.end
