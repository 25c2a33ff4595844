* delay_line: three all-pass stages, CMFB loops left open at the ports for the stability bench
.subckt delay_line vdd vss inp inn o1p o1n o2p o2n o3p o3n vbn vbf vbb vbg vcm
+ cm1o cm1g cm2o cm2g cm3o cm3g
+ tune1_0 tune1_1 tune1_2 tune1_3 tune2_0 tune2_1 tune2_2 tune2_3 tune3_0 tune3_1 tune3_2 tune3_3

* STAGES
x1 vdd vss inp inn o1p o1n vbn vbf vbb vbg vcm cm1o cm1g tune1_0 tune1_1 tune1_2 tune1_3 allpass
x2 vdd vss o1p o1n o2p o2n vbn vbf vbb vbg vcm cm2o cm2g tune2_0 tune2_1 tune2_2 tune2_3 allpass
x3 vdd vss o2p o2n o3p o3n vbn vbf vbb vbg vcm cm3o cm3g tune3_0 tune3_1 tune3_2 tune3_3 allpass

* WIRE LOADS BETWEEN STAGES
xw1p o1p vss cparasitic c=15f
xw1n o1n vss cparasitic c=15f
xw2p o2p vss cparasitic c=15f
xw2n o2n vss cparasitic c=15f
xw3p o3p vss cparasitic c=15f
xw3n o3n vss cparasitic c=15f
.ends delay_line
