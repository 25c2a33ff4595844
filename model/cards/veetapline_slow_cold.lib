* veetapline model card, corner slow_cold: written by make model-cards (veetapline/cards.py) from
* the model_card bench at commit 94b06e4, schematic cells with the extracted delay line.
* Instantiate with the 45 pins of the transistor top level, for example
* nveetapline vdd vss rfin isum iref tap0_sign ... tune3_3 veetapline_slow_cold
.model veetapline_slow_cold veetapline
+ b0n0=1.5876204600e-05
+ b0n1=3.2056604600e-05
+ b0n2=6.0341004600e-05
+ b0n3=1.1378280460e-04
+ b0n4=2.1877580460e-04
+ b0n5=4.2748180460e-04
+ b0p0=-1.6575395400e-05
+ b0p1=-3.4360495400e-05
+ b0p2=-6.6177495400e-05
+ b0p3=-1.2679819540e-04
+ b0p4=-2.4619119540e-04
+ b0p5=-4.8371419540e-04
+ b1n0=2.9214862000e-05
+ b1n1=5.6292862000e-05
+ b1n2=1.0583356200e-04
+ b1n3=2.0201856200e-04
+ b1n4=3.9269356200e-04
+ b1n5=7.7264056200e-04
+ b1p0=-2.9355938000e-05
+ b1p1=-5.6813638000e-05
+ b1p2=-1.0721843800e-04
+ b1p3=-2.0517043800e-04
+ b1p4=-3.9940043800e-04
+ b1p5=-7.8647343800e-04
+ b2n0=5.0804276000e-05
+ b2n1=9.5674076000e-05
+ b2n2=1.8120327600e-04
+ b2n3=3.5012127600e-04
+ b2n4=6.8664327600e-04
+ b2n5=1.3580782760e-03
+ b2p0=-5.0856724000e-05
+ b2p1=-9.5600624000e-05
+ b2p2=-1.8090572400e-04
+ b2p3=-3.4938772400e-04
+ b2p4=-6.8504772400e-04
+ b2p5=-1.3547617240e-03
+ b3n0=8.5483460000e-05
+ b3n1=1.6186536000e-04
+ b3n2=3.1041736000e-04
+ b3n3=6.0581736000e-04
+ b3n4=1.1954143600e-03
+ b3n5=2.3723543600e-03
+ b3p0=-8.5130740000e-05
+ b3p1=-1.6006764000e-04
+ b3p2=-3.0568764000e-04
+ b3p3=-5.9523164000e-04
+ b3p4=-1.1731256400e-03
+ b3p5=-2.3266356400e-03
+ cinp=1.2957549995e-13
+ cout=2.9184878535e-13
+ cy0n=6.0001413546e-17
+ cy0p=6.0001413546e-17
+ cy1n=1.4152853314e-15
+ cy1p=1.4152853314e-15
+ cy2n=4.7787863213e-15
+ cy2p=4.7787863213e-15
+ cy3n=1.2187289767e-14
+ cy3p=1.2187289767e-14
+ en0=1.5226100000e-09
+ en1=3.4771994476e-09
+ en2=3.5318066958e-09
+ en3=3.5344699466e-09
+ fref=2.0000000000e+09
+ g0n0=-8.8557520000e-06
+ g0n1=-2.8378832000e-05
+ g0n2=-7.0292432000e-05
+ g0n3=-1.5475473200e-04
+ g0n4=-3.2366273200e-04
+ g0n5=-6.6136573200e-04
+ g0p0=7.0037080000e-06
+ g0p1=2.4434868000e-05
+ g0p2=6.2437368000e-05
+ g0p3=1.3931126800e-04
+ g0p4=2.9319526800e-04
+ g0p5=6.0096426800e-04
+ g1n0=-2.0103892000e-05
+ g1n1=-5.5309392000e-05
+ g1n2=-1.2792209200e-04
+ g1n3=-2.7331709200e-04
+ g1n4=-5.6396809200e-04
+ g1n5=-1.1451690920e-03
+ g1p0=1.9242708000e-05
+ g1p1=5.3309208000e-05
+ g1p2=1.2369990800e-04
+ g1p3=2.6469690800e-04
+ g1p4=5.4658390800e-04
+ g1p5=1.1102809080e-03
+ g2n0=-4.5422745000e-05
+ g2n1=-1.0881894500e-04
+ g2n2=-2.3715194500e-04
+ g2n3=-4.9359894500e-04
+ g2n4=-1.0062629450e-03
+ g2n5=-2.0314829450e-03
+ g2p0=4.5434355000e-05
+ g2p1=1.0835305500e-04
+ g2p2=2.3573105500e-04
+ g2p3=4.9027105500e-04
+ g2p4=9.9912305500e-04
+ g2p5=2.0166970550e-03
+ g3n0=-8.8835897000e-05
+ g3n1=-1.9900369700e-04
+ g3n2=-4.2124269700e-04
+ g3n3=-8.6535369700e-04
+ g3n4=-1.7532896970e-03
+ g3n5=-3.5289896970e-03
+ g3p0=9.1583803000e-05
+ g3p1=2.0320430300e-04
+ g3p2=4.2828830300e-04
+ g3p3=8.7806530300e-04
+ g3p4=1.7773003030e-03
+ g3p5=3.5755403030e-03
+ gin=2.0099847301e-02
+ gout=7.0509400000e-07
+ gy0n=2.0647676200e-05
+ gy0p=2.0647776200e-05
+ gy1n=4.2763384800e-05
+ gy1p=4.2763684800e-05
+ gy2n=9.0890571000e-05
+ gy2p=9.0891471000e-05
+ gy3n=1.9001045100e-04
+ gy3p=1.9001345100e-04
+ idc0n=5.2143098745e-04
+ idc0p=5.2143098745e-04
+ idc1n=8.3663097974e-04
+ idc1p=8.3663097974e-04
+ idc2n=1.5218799637e-03
+ idc2p=1.5218799637e-03
+ idc3n=2.7101299359e-03
+ idc3p=2.7101299359e-03
+ idd=2.3852812040e-02
+ in0f=7.9007950000e-12
+ in0z=2.8006000000e-14
+ in1f=1.0104100000e-11
+ in1z=3.8802400000e-14
+ in2f=1.3407400000e-11
+ in2z=6.2434700000e-14
+ in3f=1.7704350000e-11
+ in3z=1.0359200000e-13
+ k1_0=-8.5292041291e-01
+ k1_1=-8.4454065380e-01
+ k1_10=-6.9843713684e-01
+ k1_11=-6.7919837472e-01
+ k1_12=-6.5197538589e-01
+ k1_13=-6.3069533014e-01
+ k1_14=-6.0526321902e-01
+ k1_15=-5.8216395812e-01
+ k1_2=-8.3320281884e-01
+ k1_3=-8.2352694048e-01
+ k1_4=-8.0624681912e-01
+ k1_5=-7.9426703913e-01
+ k1_6=-7.7787516551e-01
+ k1_7=-7.6340686742e-01
+ k1_8=-7.3665496898e-01
+ k1_9=-7.1979668495e-01
+ k2_0=-8.4851488542e-01
+ k2_1=-8.3898018340e-01
+ k2_10=-6.7932157279e-01
+ k2_11=-6.5837202808e-01
+ k2_12=-6.2889791066e-01
+ k2_13=-6.0589020369e-01
+ k2_14=-5.7850868874e-01
+ k2_15=-5.5357502645e-01
+ k2_2=-8.2645400068e-01
+ k2_3=-8.1568732829e-01
+ k2_4=-7.9701133293e-01
+ k2_5=-7.8375951541e-01
+ k2_6=-7.6585243605e-01
+ k2_7=-7.4989641180e-01
+ k2_8=-7.2108319661e-01
+ k2_9=-7.0256630879e-01
+ k3_0=-8.5050430809e-01
+ k3_1=-8.4029714645e-01
+ k3_10=-6.9601315812e-01
+ k3_11=-6.7896055979e-01
+ k3_12=-6.5514422703e-01
+ k3_13=-6.3719301555e-01
+ k3_14=-6.1589109942e-01
+ k3_15=-5.9714303306e-01
+ k3_2=-8.2759274062e-01
+ k3_3=-8.1676717261e-01
+ k3_4=-7.9892556804e-01
+ k3_5=-7.8647219135e-01
+ k3_6=-7.7019989359e-01
+ k3_7=-7.5601423486e-01
+ k3_8=-7.3087630709e-01
+ k3_9=-7.1525040993e-01
+ kin=8.6514136633e-01
+ ld0i=3.4573966125e-04
+ ld0r=-1.7275463006e-03
+ ld1i=-6.0377560938e-04
+ ld1r=-5.3320311040e-04
+ ld2i=-1.2000308039e-03
+ ld2r=-9.4786782536e-04
+ ld3i=-2.5254708755e-03
+ ld3r=-1.4967810512e-03
+ riref=9.3174809382e+03
+ tb1=1.3545414886e-11
+ tb2=1.5177754671e-11
+ tb3=1.1244283425e-11
+ tp1_0=6.5163706571e-11
+ tp1_1=7.4369235463e-11
+ tp1_10=1.3803965095e-10
+ tp1_11=1.4264571156e-10
+ tp1_12=1.4741583726e-10
+ tp1_13=1.5121144161e-10
+ tp1_14=1.5490251530e-10
+ tp1_15=1.5796339648e-10
+ tp1_2=8.3645649429e-11
+ tp1_3=9.1723651429e-11
+ tp1_4=1.0026182027e-10
+ tp1_5=1.0733182833e-10
+ tp1_6=1.1447167567e-10
+ tp1_7=1.2071483156e-10
+ tp1_8=1.2732683298e-10
+ tp1_9=1.3270776894e-10
+ tp2_0=6.2699320335e-11
+ tp2_1=7.1864787003e-11
+ tp2_10=1.3425238500e-10
+ tp2_11=1.3860340117e-10
+ tp2_12=1.4303303668e-10
+ tp2_13=1.4654098521e-10
+ tp2_14=1.4989371178e-10
+ tp2_15=1.5261994769e-10
+ tp2_2=8.1104145830e-11
+ tp2_3=8.9115698247e-11
+ tp2_4=9.7585135177e-11
+ tp2_5=1.0453883707e-10
+ tp2_6=1.1153326487e-10
+ tp2_7=1.1760904058e-10
+ tp2_8=1.2402070791e-10
+ tp2_9=1.2918109974e-10
+ tp3_0=6.5642617561e-11
+ tp3_1=7.4202299305e-11
+ tp3_10=1.3275023839e-10
+ tp3_11=1.3699594453e-10
+ tp3_12=1.4156764209e-10
+ tp3_13=1.4521044424e-10
+ tp3_14=1.4888720704e-10
+ tp3_15=1.5201265128e-10
+ tp3_2=8.2858845202e-11
+ tp3_3=9.0294549768e-11
+ tp3_4=9.8205177438e-11
+ tp3_5=1.0463321477e-10
+ tp3_6=1.1115397445e-10
+ tp3_7=1.1679536515e-10
+ tp3_8=1.2292949093e-10
+ tp3_9=1.2781250478e-10
+ tpin=2.5121928095e-11
+ tt0=4.6755255688e-11
+ tt1=4.2778658890e-11
+ tt2=4.0456585940e-11
+ tt3=3.9790747650e-11
+ tz1_0=-2.9300233338e-11
+ tz1_1=-3.3218747157e-11
+ tz1_10=-1.0529810416e-10
+ tz1_11=-1.1443008862e-10
+ tz1_12=-1.2711793001e-10
+ tz1_13=-1.3744600562e-10
+ tz1_14=-1.4995737989e-10
+ tz1_15=-1.6180456864e-10
+ tz1_2=-3.9118150303e-11
+ tz1_3=-4.4517148481e-11
+ tz1_4=-5.3196590833e-11
+ tz1_5=-5.9615524678e-11
+ tz1_6=-6.7721487667e-11
+ tz1_7=-7.5018604700e-11
+ tz1_8=-8.7252739181e-11
+ tz1_9=-9.5392894663e-11
+ tz2_0=-3.1579733542e-11
+ tz2_1=-3.5396320956e-11
+ tz2_10=-1.0904274933e-10
+ tz2_11=-1.1863964570e-10
+ tz2_12=-1.3208143167e-10
+ tz2_13=-1.4310253869e-10
+ tz2_14=-1.5656450902e-10
+ tz2_15=-1.6944949345e-10
+ tz2_2=-4.1239889336e-11
+ tz2_3=-4.6627869292e-11
+ tz2_4=-5.5374717101e-11
+ tz2_5=-6.1879974660e-11
+ tz2_6=-7.0143326142e-11
+ tz2_7=-7.7624042605e-11
+ tz2_8=-9.0242504258e-11
+ tz2_9=-9.8697136162e-11
+ tz3_0=-3.1162950032e-11
+ tz3_1=-3.4877629864e-11
+ tz3_10=-1.0428564039e-10
+ tz3_11=-1.1284404337e-10
+ tz3_12=-1.2469051082e-10
+ tz3_13=-1.3409966611e-10
+ tz3_14=-1.4538637091e-10
+ tz3_15=-1.5579976923e-10
+ tz3_2=-4.0538334739e-11
+ tz3_3=-4.5739124367e-11
+ tz3_4=-5.4174457048e-11
+ tz3_5=-6.0390470987e-11
+ tz3_6=-6.8250292061e-11
+ tz3_7=-7.5290873134e-11
+ tz3_8=-8.7129188149e-11
+ tz3_9=-9.4891842141e-11
+ tzin=3.4451042814e-12
