* veetapline model card, corner tt: written by make model-cards (veetapline/cards.py) from
* the model_card bench at commit 94b06e4, schematic cells with the extracted delay line.
* Instantiate with the 45 pins of the transistor top level, for example
* nveetapline vdd vss rfin isum iref tap0_sign ... tune3_3 veetapline_tt
.model veetapline_tt veetapline
+ b0n0=1.8396254800e-05
+ b0n1=3.5131354800e-05
+ b0n2=6.4300154800e-05
+ b0n3=1.1980645480e-04
+ b0n4=2.2919245480e-04
+ b0n5=4.4679445480e-04
+ b0p0=-1.9454145200e-05
+ b0p1=-3.8308245200e-05
+ b0p2=-7.1987245200e-05
+ b0p3=-1.3658554520e-04
+ b0p4=-2.6417254520e-04
+ b0p5=-5.1818754520e-04
+ b1n0=3.2904143000e-05
+ b1n1=6.1359543000e-05
+ b1n2=1.1373304300e-04
+ b1n3=2.1589704300e-04
+ b1n4=4.1872104300e-04
+ b1n5=8.2295604300e-04
+ b1p0=-3.3013657000e-05
+ b1p1=-6.1897057000e-05
+ b1p2=-1.1523395700e-04
+ b1p3=-2.1936295700e-04
+ b1p4=-4.2613595700e-04
+ b1p5=-8.3829095700e-04
+ b2n0=5.5864572000e-05
+ b2n1=1.0354027200e-04
+ b2n2=1.9486027200e-04
+ b2n3=3.7560127200e-04
+ b2n4=7.3585727200e-04
+ b2n5=1.4545992720e-03
+ b2p0=-5.5583428000e-05
+ b2p1=-1.0286072800e-04
+ b2p2=-1.9341872800e-04
+ b2p3=-3.7265372800e-04
+ b2p4=-7.2990872800e-04
+ b2p5=-1.4426607280e-03
+ b3n0=9.3271455000e-05
+ b3n1=1.7507695500e-04
+ b3n2=3.3455895500e-04
+ b3n3=6.5198595500e-04
+ b3n4=1.2856329550e-03
+ b3n5=2.5503229550e-03
+ b3p0=-9.1999245000e-05
+ b3p1=-1.7155104500e-04
+ b3p2=-3.2647904500e-04
+ b3p3=-6.3480904500e-04
+ b3p4=-1.2502770450e-03
+ b3p5=-2.4785970450e-03
+ cinp=1.2744129156e-13
+ cout=2.8368970719e-13
+ cy0n=4.3091200842e-16
+ cy0p=4.3091200842e-16
+ cy1n=2.2888072366e-15
+ cy1p=2.2888072366e-15
+ cy2n=7.0570097542e-15
+ cy2p=7.0570097542e-15
+ cy3n=1.8782670609e-14
+ cy3p=1.8782670609e-14
+ en0=1.5971600000e-09
+ en1=3.5588533275e-09
+ en2=3.6064335778e-09
+ en3=3.6120369837e-09
+ fref=2.0000000000e+09
+ g0n0=-1.3216102000e-05
+ g0n1=-3.7859302000e-05
+ g0n2=-8.8978002000e-05
+ g0n3=-1.9122750200e-04
+ g0n4=-3.9543650200e-04
+ g0n5=-8.0359150200e-04
+ g0p0=1.0834398000e-05
+ g0p1=3.2970098000e-05
+ g0p2=7.9391698000e-05
+ g0p3=1.7247949800e-04
+ g0p4=3.5850949800e-04
+ g0p5=7.3042249800e-04
+ g1n0=-2.7577145000e-05
+ g1n1=-7.0593945000e-05
+ g1n2=-1.5798054500e-04
+ g1n3=-3.3250954500e-04
+ g1n4=-6.8124754500e-04
+ g1n5=-1.3784965450e-03
+ g1p0=2.6346355000e-05
+ g1p1=6.7850855000e-05
+ g1p2=1.5227445500e-04
+ g1p3=3.2092645500e-04
+ g1p4=6.5794545500e-04
+ g1p5=1.3317834550e-03
+ g2n0=-5.8178456000e-05
+ g2n1=-1.3410155600e-04
+ g2n2=-2.8698555600e-04
+ g2n3=-5.9232655600e-04
+ g2n4=-1.2026835560e-03
+ g2n5=-2.4231335560e-03
+ g2p0=5.7981444000e-05
+ g2p1=1.3320144400e-04
+ g2p2=2.8467044400e-04
+ g2p3=5.8718544400e-04
+ g2p4=1.1918864440e-03
+ g2p5=2.4010164440e-03
+ g3n0=-1.1023392300e-04
+ g3n1=-2.4132392300e-04
+ g3n2=-5.0506992300e-04
+ g3n3=-1.0320759230e-03
+ g3n4=-2.0857159230e-03
+ g3n5=-4.1926159230e-03
+ g3p0=1.1342507700e-04
+ g3p1=2.4642207700e-04
+ g3p2=5.1390707700e-04
+ g3p3=1.0483640770e-03
+ g3p4=2.1168640770e-03
+ g3p5=4.2534040770e-03
+ gin=1.9520329768e-02
+ gout=7.4411200000e-07
+ gy0n=2.1241632300e-05
+ gy0p=2.1241632300e-05
+ gy1n=4.4483618700e-05
+ gy1p=4.4483718700e-05
+ gy2n=9.7305929000e-05
+ gy2p=9.7306329000e-05
+ gy3n=2.1652877300e-04
+ gy3p=2.1652977300e-04
+ idc0n=6.7514489872e-04
+ idc0p=6.7514489872e-04
+ idc1n=1.0659098400e-03
+ idc1p=1.0659098400e-03
+ idc2n=1.9160697138e-03
+ idc2p=1.9160697138e-03
+ idc3n=3.3924794934e-03
+ idc3p=3.3924794934e-03
+ idd=2.9466578310e-02
+ in0f=9.0048800000e-12
+ in0z=3.5244300000e-14
+ in1f=1.1531900000e-11
+ in1z=4.8212400000e-14
+ in2f=1.5280500000e-11
+ in2z=7.2872100000e-14
+ in3f=2.0167750000e-11
+ in3z=1.1485500000e-13
+ k1_0=-7.7984919581e-01
+ k1_1=-7.7388118860e-01
+ k1_10=-6.7445594153e-01
+ k1_11=-6.6281150838e-01
+ k1_12=-6.4468862447e-01
+ k1_13=-6.3192677847e-01
+ k1_14=-6.1587177315e-01
+ k1_15=-6.0192517087e-01
+ k1_2=-7.6524331799e-01
+ k1_3=-7.5853679694e-01
+ k1_4=-7.4561120989e-01
+ k1_5=-7.3777826999e-01
+ k1_6=-7.2664769119e-01
+ k1_7=-7.1756331646e-01
+ k1_8=-6.9843919405e-01
+ k1_9=-6.8813900372e-01
+ k2_0=-7.7711882000e-01
+ k2_1=-7.7043273371e-01
+ k2_10=-6.6307658131e-01
+ k2_11=-6.5042515901e-01
+ k2_12=-6.3084321364e-01
+ k2_13=-6.1699480151e-01
+ k2_14=-5.9965854867e-01
+ k2_15=-5.8457238596e-01
+ k2_2=-7.6114409212e-01
+ k2_3=-7.5380848160e-01
+ k2_4=-7.4005610493e-01
+ k2_5=-7.3144681407e-01
+ k2_6=-7.1947867512e-01
+ k2_7=-7.0949980096e-01
+ k2_8=-6.8921813193e-01
+ k2_9=-6.7788163385e-01
+ k3_0=-7.7847222964e-01
+ k3_1=-7.7131459781e-01
+ k3_10=-6.7032478539e-01
+ k3_11=-6.5952288970e-01
+ k3_12=-6.4298244664e-01
+ k3_13=-6.3154130575e-01
+ k3_14=-6.1736031593e-01
+ k3_15=-6.0538534437e-01
+ k3_2=-7.6170518451e-01
+ k3_3=-7.5414243413e-01
+ k3_4=-7.4065674954e-01
+ k3_5=-7.3230528046e-01
+ k3_6=-7.2094886117e-01
+ k3_7=-7.1172258186e-01
+ k3_8=-6.9323464289e-01
+ k3_9=-6.8322012516e-01
+ kin=8.4967498466e-01
+ ld0i=1.7218373785e-04
+ ld0r=-1.4897640651e-03
+ ld1i=-5.6418280201e-04
+ ld1r=-4.5834106986e-04
+ ld2i=-1.1360376535e-03
+ ld2r=-8.4068672146e-04
+ ld3i=-2.4418393986e-03
+ ld3r=-1.3775214666e-03
+ riref=7.9364145862e+03
+ tb1=1.2180495456e-11
+ tb2=1.3664747905e-11
+ tb3=9.9510120763e-12
+ tp1_0=6.0010007963e-11
+ tp1_1=6.7571262088e-11
+ tp1_10=1.2321872145e-10
+ tp1_11=1.2763313072e-10
+ tp1_12=1.3254995783e-10
+ tp1_13=1.3647858058e-10
+ tp1_14=1.4053127489e-10
+ tp1_15=1.4401592767e-10
+ tp1_2=7.5289549181e-11
+ tp1_3=8.1978532493e-11
+ tp1_4=8.9355523777e-11
+ tp1_5=9.5329459155e-11
+ tp1_6=1.0154112914e-10
+ tp1_7=1.0697535811e-10
+ tp1_8=1.1328247261e-10
+ tp1_9=1.1816840019e-10
+ tp2_0=5.7960105074e-11
+ tp2_1=6.5534207256e-11
+ tp2_10=1.2067176487e-10
+ tp2_11=1.2496002697e-10
+ tp2_12=1.2968066699e-10
+ tp2_13=1.3345387098e-10
+ tp2_14=1.3731303958e-10
+ tp2_15=1.4061741122e-10
+ tp2_2=7.3275518274e-11
+ tp2_3=7.9959130407e-11
+ tp2_4=8.7325000371e-11
+ tp2_5=9.3251727815e-11
+ tp2_6=9.9409026584e-11
+ tp2_7=1.0476510664e-10
+ tp2_8=1.1098410925e-10
+ tp2_9=1.1575388194e-10
+ tp3_0=6.0600928095e-11
+ tp3_1=6.7710344539e-11
+ tp3_10=1.1905359453e-10
+ tp3_11=1.2305712133e-10
+ tp3_12=1.2763218169e-10
+ tp3_13=1.3122086498e-10
+ tp3_14=1.3500534912e-10
+ tp3_15=1.3825874602e-10
+ tp3_2=7.4969665422e-11
+ tp3_3=8.1182591712e-11
+ tp3_4=8.8062431519e-11
+ tp3_5=9.3536472715e-11
+ tp3_6=9.9238541830e-11
+ tp3_7=1.0417373848e-10
+ tp3_8=1.1002230313e-10
+ tp3_9=1.1443577838e-10
+ tpin=2.4779017421e-11
+ tt0=4.1699917814e-11
+ tt1=3.8576318394e-11
+ tt2=3.6857430003e-11
+ tt3=3.6445808397e-11
+ tz1_0=-2.7295421006e-11
+ tz1_1=-3.0917184921e-11
+ tz1_10=-9.0511031738e-11
+ tz1_11=-9.7551572084e-11
+ tz1_12=-1.0729034662e-10
+ tz1_13=-1.1490164594e-10
+ tz1_14=-1.2399819605e-10
+ tz1_15=-1.3229181328e-10
+ tz1_2=-3.6089821037e-11
+ tz1_3=-4.0793667504e-11
+ tz1_4=-4.8110598254e-11
+ tz1_5=-5.3531105826e-11
+ tz1_6=-6.0274846091e-11
+ tz1_7=-6.6271831332e-11
+ tz1_8=-7.6197873829e-11
+ tz1_9=-8.2695101867e-11
+ tz2_0=-2.9249861714e-11
+ tz2_1=-3.2776851304e-11
+ tz2_10=-9.3038369085e-11
+ tz2_11=-1.0029633215e-10
+ tz2_12=-1.1039674321e-10
+ tz2_13=-1.1831587474e-10
+ tz2_14=-1.2782750135e-10
+ tz2_15=-1.3653810434e-10
+ tz2_2=-3.7878103145e-11
+ tz2_3=-4.2549587013e-11
+ tz2_4=-4.9880414130e-11
+ tz2_5=-5.5336666456e-11
+ tz2_6=-6.2148885662e-11
+ tz2_7=-6.8237335608e-11
+ tz2_8=-7.8350597223e-11
+ tz2_9=-8.5008187885e-11
+ tz3_0=-2.9035580786e-11
+ tz3_1=-3.2463565314e-11
+ tz3_10=-9.0270318730e-11
+ tz3_11=-9.7006573838e-11
+ tz3_12=-1.0633124873e-10
+ tz3_13=-1.1351968897e-10
+ tz3_14=-1.2207324707e-10
+ tz3_15=-1.2975471715e-10
+ tz3_2=-3.7433988355e-11
+ tz3_3=-4.1967771385e-11
+ tz3_4=-4.9099621222e-11
+ tz3_5=-5.4362986174e-11
+ tz3_6=-6.0935343021e-11
+ tz3_7=-6.6757186112e-11
+ tz3_8=-7.6451627514e-11
+ tz3_9=-8.2730436544e-11
+ tzin=4.7155234325e-12
