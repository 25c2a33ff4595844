* veetapline model card, corner fast_cold: written by make model-cards (veetapline/cards.py) from
* the model_card bench at commit 94b06e4, schematic cells with the extracted delay line.
* Instantiate with the 45 pins of the transistor top level, for example
* nveetapline vdd vss rfin isum iref tap0_sign ... tune3_3 veetapline_fast_cold
.model veetapline_fast_cold veetapline
+ b0n0=2.1553139100e-05
+ b0n1=3.8109039100e-05
+ b0n2=6.7332839100e-05
+ b0n3=1.2369473910e-04
+ b0n4=2.3527573910e-04
+ b0n5=4.5749473910e-04
+ b0p0=-2.3424060900e-05
+ b0p1=-4.2938160900e-05
+ b0p2=-7.8206760900e-05
+ b0p3=-1.4665526090e-04
+ b0p4=-2.8239626090e-04
+ b0p5=-5.5292126090e-04
+ b1n0=3.7551864000e-05
+ b1n1=6.6854064000e-05
+ b1n2=1.2153126400e-04
+ b1n3=2.2896526400e-04
+ b1n4=4.4268426400e-04
+ b1n5=8.6876826400e-04
+ b1p0=-3.7871536000e-05
+ b1p1=-6.7945336000e-05
+ b1p2=-1.2425573600e-04
+ b1p3=-2.3497873600e-04
+ b1p4=-4.5528973600e-04
+ b1p5=-8.9457773600e-04
+ b2n0=6.1935616000e-05
+ b2n1=1.1208711600e-04
+ b2n2=2.0893211600e-04
+ b2n3=4.0121911600e-04
+ b2n4=7.8477011600e-04
+ b2n5=1.5499681160e-03
+ b2p0=-6.1350084000e-05
+ b2p1=-1.1098488400e-04
+ b2p2=-2.0684488400e-04
+ b2p3=-3.9717888400e-04
+ b2p4=-7.7683888400e-04
+ b2p5=-1.5342818840e-03
+ b3n0=1.0265617100e-04
+ b3n1=1.9006817100e-04
+ b3n2=3.6114517100e-04
+ b3n3=7.0213017100e-04
+ b3n4=1.3829881710e-03
+ b3n5=2.7417281710e-03
+ b3p0=-9.9795729000e-05
+ b3p1=-1.8375082900e-04
+ b3p2=-3.4789982900e-04
+ b3p3=-6.7504682900e-04
+ b3p4=-1.3282418290e-03
+ b3p5=-2.6317218290e-03
+ cinp=1.2694782012e-13
+ cout=2.7274860062e-13
+ cy0n=1.1826008046e-15
+ cy0p=1.1826008046e-15
+ cy1n=3.6774341151e-15
+ cy1p=3.6773545376e-15
+ cy2n=1.0183210724e-14
+ cy2p=1.0183131146e-14
+ cy3n=2.7191622027e-14
+ cy3p=2.7190826253e-14
+ en0=1.4083800000e-09
+ en1=3.0339326194e-09
+ en2=3.0693777633e-09
+ en3=3.0735885284e-09
+ fref=2.0000000000e+09
+ g0n0=-2.1794937000e-05
+ g0n1=-5.4862437000e-05
+ g0n2=-1.2127473700e-04
+ g0n3=-2.5344373700e-04
+ g0n4=-5.1724073700e-04
+ g0n5=-1.0443917370e-03
+ g0p0=1.8837463000e-05
+ g0p1=4.9133263000e-05
+ g0p2=1.1030826300e-04
+ g0p3=2.3218026300e-04
+ g0p4=4.7548926300e-04
+ g0p5=9.6177126300e-04
+ g1n0=-4.2315305000e-05
+ g1n1=-9.9229105000e-05
+ g1n2=-2.1316460500e-04
+ g1n3=-4.4031860500e-04
+ g1n4=-8.9410160500e-04
+ g1n5=-1.8011696050e-03
+ g1p0=4.0319495000e-05
+ g1p1=9.5052195000e-05
+ g1p2=2.0470339500e-04
+ g1p3=4.2334339500e-04
+ g1p4=8.6012939500e-04
+ g1p5=1.7332503950e-03
+ g2n0=-8.3301436000e-05
+ g2n1=-1.8256443600e-04
+ g2n2=-3.8132143600e-04
+ g2n3=-7.7816143600e-04
+ g2n4=-1.5713484360e-03
+ g2n5=-3.1570584360e-03
+ g2p0=8.2213764000e-05
+ g2p1=1.7995656400e-04
+ g2p2=3.7567356400e-04
+ g2p3=7.6644256400e-04
+ g2p4=1.5474915640e-03
+ g2p5=3.1089515640e-03
+ g3n0=-1.5285499600e-04
+ g3n1=-3.2412099600e-04
+ g3n2=-6.6752599600e-04
+ g3n3=-1.3536879960e-03
+ g3n4=-2.7254379960e-03
+ g3n5=-5.4678379960e-03
+ g3p0=1.5532200400e-04
+ g3p1=3.2794500400e-04
+ g3p2=6.7398400400e-04
+ g3p3=1.3653920040e-03
+ g3p4=2.7476220040e-03
+ g3p5=5.5108920040e-03
+ gin=2.6371236536e-02
+ gout=5.6763600000e-07
+ gy0n=2.0657699200e-05
+ gy0p=2.0657699200e-05
+ gy1n=4.3822758200e-05
+ gy1p=4.3822758200e-05
+ gy2n=9.7603681000e-05
+ gy2p=9.7603281000e-05
+ gy3n=2.2844183700e-04
+ gy3p=2.2843883700e-04
+ idc0n=8.0655875412e-04
+ idc0p=8.0655875412e-04
+ idc1n=1.2543296129e-03
+ idc1p=1.2543296129e-03
+ idc2n=2.2374393105e-03
+ idc2p=2.2374393105e-03
+ idc3n=3.9521187842e-03
+ idc3p=3.9521187842e-03
+ idd=3.2644632490e-02
+ in0f=8.8802050000e-12
+ in0z=3.4403400000e-14
+ in1f=1.1419800000e-11
+ in1z=4.3861000000e-14
+ in2f=1.5131500000e-11
+ in2z=6.0552600000e-14
+ in3f=1.9991900000e-11
+ in3z=8.9970000000e-14
+ k1_0=-7.1462976938e-01
+ k1_1=-7.1012666117e-01
+ k1_10=-6.4103240321e-01
+ k1_11=-6.3409835164e-01
+ k1_12=-6.2210807825e-01
+ k1_13=-6.1468096042e-01
+ k1_14=-6.0477588422e-01
+ k1_15=-5.9677722841e-01
+ k1_2=-7.0345778493e-01
+ k1_3=-6.9864640529e-01
+ k1_4=-6.8880797949e-01
+ k1_5=-6.8352777687e-01
+ k1_6=-6.7578175355e-01
+ k1_7=-6.6996095258e-01
+ k1_8=-6.5618253216e-01
+ k1_9=-6.4983578187e-01
+ k2_0=-7.1292272476e-01
+ k2_1=-7.0813449171e-01
+ k2_10=-6.3477462127e-01
+ k2_11=-6.2727666118e-01
+ k2_12=-6.1452043972e-01
+ k2_13=-6.0642039811e-01
+ k2_14=-5.9586213489e-01
+ k2_15=-5.8717281592e-01
+ k2_2=-7.0107312446e-01
+ k2_3=-6.9588986431e-01
+ k2_4=-6.8561444826e-01
+ k2_5=-6.7992577098e-01
+ k2_6=-6.7175958241e-01
+ k2_7=-6.6544246505e-01
+ k2_8=-6.5104474786e-01
+ k2_9=-6.4416123740e-01
+ k3_0=-7.1378836618e-01
+ k3_1=-7.0861354352e-01
+ k3_10=-6.3678631451e-01
+ k3_11=-6.2998389031e-01
+ k3_12=-6.1843794866e-01
+ k3_13=-6.1136945413e-01
+ k3_14=-6.0208581938e-01
+ k3_15=-5.9472606314e-01
+ k3_2=-7.0127229674e-01
+ k3_3=-6.9588507214e-01
+ k3_4=-6.8554917513e-01
+ k3_5=-6.7979327534e-01
+ k3_6=-6.7173509020e-01
+ k3_7=-6.6562276823e-01
+ k3_8=-6.5188884055e-01
+ k3_9=-6.4544463291e-01
+ kin=8.6714853057e-01
+ ld0i=-7.8948861126e-05
+ ld0r=-1.2080921188e-03
+ ld1i=-4.8045390647e-04
+ ld1r=-2.8203208750e-04
+ ld2i=-9.8642066562e-04
+ ld2r=-5.2155204719e-04
+ ld3i=-2.1469590708e-03
+ ld3r=-8.3394855141e-04
+ riref=7.3522479364e+03
+ tb1=9.6721551407e-12
+ tb2=1.0886336415e-11
+ tb3=7.6170572580e-12
+ tp1_0=5.4632773881e-11
+ tp1_1=6.0505814029e-11
+ tp1_10=1.0626236584e-10
+ tp1_11=1.1007146483e-10
+ tp1_12=1.1459693979e-10
+ tp1_13=1.1812615959e-10
+ tp1_14=1.2192832430e-10
+ tp1_15=1.2521800250e-10
+ tp1_2=6.6628855153e-11
+ tp1_3=7.1883507073e-11
+ tp1_4=7.7947503134e-11
+ tp1_5=8.2711459652e-11
+ tp1_6=8.7807636948e-11
+ tp1_7=9.2227586165e-11
+ tp1_8=9.7814420815e-11
+ tp1_9=1.0189027553e-10
+ tp2_0=5.2957002932e-11
+ tp2_1=5.8894506886e-11
+ tp2_10=1.0460356950e-10
+ tp2_11=1.0836093813e-10
+ tp2_12=1.1280547737e-10
+ tp2_13=1.1625795608e-10
+ tp2_14=1.1998246447e-10
+ tp2_15=1.2318468607e-10
+ tp2_2=6.5061156631e-11
+ tp2_3=7.0339449101e-11
+ tp2_4=7.6428382062e-11
+ tp2_5=8.1191691065e-11
+ tp2_6=8.6286185326e-11
+ tp2_7=9.0682021928e-11
+ tp2_8=9.6245106236e-11
+ tp2_9=1.0028065468e-10
+ tp3_0=5.5195911164e-11
+ tp3_1=6.0834807470e-11
+ tp3_10=1.0364046125e-10
+ tp3_11=1.0711573259e-10
+ tp3_12=1.1130842342e-10
+ tp3_13=1.1452523383e-10
+ tp3_14=1.1803186902e-10
+ tp3_15=1.2104293687e-10
+ tp3_2=6.6683470187e-11
+ tp3_3=7.1652783194e-11
+ tp3_4=7.7388343498e-11
+ tp3_5=8.1824468018e-11
+ tp3_6=8.6574400753e-11
+ tp3_7=9.0651391531e-11
+ tp3_8=9.5879855180e-11
+ tp3_9=9.9610026456e-11
+ tpin=2.4331242093e-11
+ tt0=3.3749925079e-11
+ tt1=3.1647495807e-11
+ tt2=3.0415591886e-11
+ tt3=3.0152722451e-11
+ tz1_0=-2.5143585253e-11
+ tz1_1=-2.8546588497e-11
+ tz1_10=-7.8326408972e-11
+ tz1_11=-8.3871722047e-11
+ tz1_12=-9.1542914780e-11
+ tz1_13=-9.7359845850e-11
+ tz1_14=-1.0426878523e-10
+ tz1_15=-1.1039691115e-10
+ tz1_2=-3.3129394288e-11
+ tz1_3=-3.7255499676e-11
+ tz1_4=-4.3471415574e-11
+ tz1_5=-4.8068277080e-11
+ tz1_6=-5.3707883427e-11
+ tz1_7=-5.8669219129e-11
+ tz1_8=-6.6807683480e-11
+ tz1_9=-7.2060413855e-11
+ tz2_0=-2.6773489812e-11
+ tz2_1=-3.0079568970e-11
+ tz2_10=-8.0063243272e-11
+ tz2_11=-8.5710741811e-11
+ tz2_12=-9.3545465396e-11
+ tz2_13=-9.9509240248e-11
+ tz2_14=-1.0659286273e-10
+ tz2_15=-1.1290551638e-10
+ tz2_2=-3.4598126560e-11
+ tz2_3=-3.8687793333e-11
+ tz2_4=-4.4888533657e-11
+ tz2_5=-4.9490102220e-11
+ tz2_6=-5.5149542546e-11
+ tz2_7=-6.0151208050e-11
+ tz2_8=-6.8374141203e-11
+ tz2_9=-7.3700038034e-11
+ tz3_0=-2.6843424608e-11
+ tz3_1=-3.0052522285e-11
+ tz3_10=-7.8636307232e-11
+ tz3_11=-8.4027381643e-11
+ tz3_12=-9.1521067763e-11
+ tz3_13=-9.7143779206e-11
+ tz3_14=-1.0382204953e-10
+ tz3_15=-1.0969433475e-10
+ tz3_2=-3.4463836265e-11
+ tz3_3=-3.8441672746e-11
+ tz3_4=-4.4521184112e-11
+ tz3_5=-4.9000039400e-11
+ tz3_6=-5.4521538778e-11
+ tz3_7=-5.9365848181e-11
+ tz3_8=-6.7387401079e-11
+ tz3_9=-7.2513957755e-11
+ tzin=6.6348488554e-12
