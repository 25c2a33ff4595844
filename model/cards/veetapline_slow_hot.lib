* veetapline model card, corner slow_hot: written by make model-cards (veetapline/cards.py) from
* the model_card bench at commit 94b06e4, schematic cells with the extracted delay line.
* Instantiate with the 45 pins of the transistor top level, for example
* nveetapline vdd vss rfin isum iref tap0_sign ... tune3_3 veetapline_slow_hot
.model veetapline_slow_hot veetapline
+ b0n0=1.4242250000e-05
+ b0n1=2.9600950000e-05
+ b0n2=5.6700550000e-05
+ b0n3=1.0786525000e-04
+ b0n4=2.0829225000e-04
+ b0n5=4.0786025000e-04
+ b0p0=-1.4776550000e-05
+ b0p1=-3.1519750000e-05
+ b0p2=-6.1759650000e-05
+ b0p3=-1.1935975000e-04
+ b0p4=-2.3271875000e-04
+ b0p5=-4.5818775000e-04
+ b1n0=2.6311496000e-05
+ b1n1=5.1842496000e-05
+ b1n2=9.8646396000e-05
+ b1n3=1.8939509600e-04
+ b1n4=3.6919509600e-04
+ b1n5=7.2743909600e-04
+ b1p0=-2.6444204000e-05
+ b1p1=-5.2354804000e-05
+ b1p2=-1.0004800400e-04
+ b1p3=-1.9262890400e-04
+ b1p4=-3.7611690400e-04
+ b1p5=-7.4175990400e-04
+ b2n0=4.6386485000e-05
+ b2n1=8.8767785000e-05
+ b2n2=1.6950658500e-04
+ b2n3=3.2880858500e-04
+ b2n4=6.4609458500e-04
+ b2n5=1.2791635850e-03
+ b2p0=-4.6445215000e-05
+ b2p1=-8.8675015000e-05
+ b2p2=-1.6915441500e-04
+ b2p3=-3.2795641500e-04
+ b2p4=-6.4425541500e-04
+ b2p5=-1.2753464150e-03
+ b3n0=7.8580923000e-05
+ b3n1=1.5056212300e-04
+ b3n2=2.9049912300e-04
+ b3n3=5.6862212300e-04
+ b3n4=1.1236911230e-03
+ b3n5=2.2317711230e-03
+ b3p0=-7.8261077000e-05
+ b3p1=-1.4860587700e-04
+ b3p2=-2.8522987700e-04
+ b3p3=-5.5673787700e-04
+ b3p4=-1.0985788770e-03
+ b3p5=-2.1801788770e-03
+ cinp=1.2800092871e-13
+ cout=2.9549979974e-13
+ cy0n=-3.9780778026e-16
+ cy0p=-3.9780778026e-16
+ cy1n=7.3473879478e-16
+ cy1p=7.3473879478e-16
+ cy2n=3.6993974972e-15
+ cy2p=3.6993974972e-15
+ cy3n=1.0852775569e-14
+ cy3p=1.0852775569e-14
+ en0=1.8044500000e-09
+ en1=4.1259815553e-09
+ en2=4.1791765295e-09
+ en3=4.2009421513e-09
+ fref=2.0000000000e+09
+ g0n0=-7.0391880000e-06
+ g0n1=-2.3824098000e-05
+ g0n2=-6.0623198000e-05
+ g0n3=-1.3520589800e-04
+ g0n4=-2.8455789800e-04
+ g0n5=-5.8327689800e-04
+ g0p0=5.3222920000e-06
+ g0p1=2.0054402000e-05
+ g0p2=5.2987402000e-05
+ g0p3=1.2007210200e-04
+ g0p4=2.5458710200e-04
+ g0p5=5.2374810200e-04
+ g1n0=-1.6245716000e-05
+ g1n1=-4.6538516000e-05
+ g1n2=-1.0977261600e-04
+ g1n3=-2.3672261600e-04
+ g1n4=-4.9065861600e-04
+ g1n5=-9.9856761600e-04
+ g1p0=1.5359384000e-05
+ g1p1=4.4431184000e-05
+ g1p2=1.0527938400e-04
+ g1p3=2.2751238400e-04
+ g1p4=4.7204838400e-04
+ g1p5=9.6118838400e-04
+ g2n0=-3.7247746000e-05
+ g2n1=-9.1746746000e-05
+ g2n2=-2.0272194600e-04
+ g2n3=-4.2469194600e-04
+ g2n4=-8.6854194600e-04
+ g2n5=-1.7563149460e-03
+ g2p0=3.7157354000e-05
+ g2p1=9.0985654000e-05
+ g2p2=2.0061705400e-04
+ g2p3=4.1990505400e-04
+ g2p4=8.5839105400e-04
+ g2p5=1.7354250540e-03
+ g3n0=-7.3168333000e-05
+ g3n1=-1.6725783300e-04
+ g3n2=-3.5773583300e-04
+ g3n3=-7.3850683300e-04
+ g3n4=-1.4998878330e-03
+ g3n5=-3.0228078330e-03
+ g3p0=7.5874867000e-05
+ g3p1=1.7118616700e-04
+ g3p2=3.6403516700e-04
+ g3p3=7.4951716700e-04
+ g3p4=1.5202821670e-03
+ g3p5=3.0619021670e-03
+ gin=1.4588624884e-02
+ gout=1.0355200000e-06
+ gy0n=2.1547067700e-05
+ gy0p=2.1547267700e-05
+ gy1n=4.4972322000e-05
+ gy1p=4.4972822000e-05
+ gy2n=9.7176769000e-05
+ gy2p=9.7178269000e-05
+ gy3n=2.0853512200e-04
+ gy3p=2.0854012200e-04
+ idc0n=5.7166145381e-04
+ idc0p=5.7166145381e-04
+ idc1n=9.0910713666e-04
+ idc1p=9.0910713666e-04
+ idc2n=1.6372784541e-03
+ idc2p=1.6372784541e-03
+ idc3n=2.8956872594e-03
+ idc3p=2.8956872594e-03
+ idd=2.6883570260e-02
+ in0f=9.1395250000e-12
+ in0z=4.4820000000e-14
+ in1f=1.1633400000e-11
+ in1z=6.2189200000e-14
+ in2f=1.5396400000e-11
+ in2z=9.6478600000e-14
+ in3f=2.0281250000e-11
+ in3z=1.5377400000e-13
+ k1_0=-8.0163752509e-01
+ k1_1=-7.9334133096e-01
+ k1_10=-6.4373995765e-01
+ k1_11=-6.2330733023e-01
+ k1_12=-5.9385170307e-01
+ k1_13=-5.7107580604e-01
+ k1_14=-5.4354454214e-01
+ k1_15=-5.1864185860e-01
+ k1_2=-7.8231831248e-01
+ k1_3=-7.7312764468e-01
+ k1_4=-7.5568951148e-01
+ k1_5=-7.4392400771e-01
+ k1_6=-7.2723201336e-01
+ k1_7=-7.1261147240e-01
+ k1_8=-6.8398106654e-01
+ k1_9=-6.6640310208e-01
+ k2_0=-7.9795299944e-01
+ k2_1=-7.8824373471e-01
+ k2_10=-6.2385270177e-01
+ k2_11=-6.0155441095e-01
+ k2_12=-5.6981754946e-01
+ k2_13=-5.4517254047e-01
+ k2_14=-5.1572110037e-01
+ k2_15=-4.8900533808e-01
+ k2_2=-7.7588998399e-01
+ k2_3=-7.6542055574e-01
+ k2_4=-7.4652178348e-01
+ k2_5=-7.3335699197e-01
+ k2_6=-7.1508983927e-01
+ k2_7=-6.9872260568e-01
+ k2_8=-6.6791523321e-01
+ k2_9=-6.4856955810e-01
+ k3_0=-7.9990094996e-01
+ k3_1=-7.8964382343e-01
+ k3_10=-6.4263565208e-01
+ k3_11=-6.2492481487e-01
+ k3_12=-5.9945865576e-01
+ k3_13=-5.8052184408e-01
+ k3_14=-5.5787979549e-01
+ k3_15=-5.3798127005e-01
+ k3_2=-7.7711307048e-01
+ k3_3=-7.6662526768e-01
+ k3_4=-7.4868333164e-01
+ k3_5=-7.3642019843e-01
+ k3_6=-7.1985830527e-01
+ k3_7=-7.0561634239e-01
+ k3_8=-6.7901841127e-01
+ k3_9=-6.6290986613e-01
+ kin=8.3035532411e-01
+ ld0i=4.6807339959e-04
+ ld0r=-1.6726091251e-03
+ ld1i=-5.9381897553e-04
+ ld1r=-7.1920595286e-04
+ ld2i=-1.1748724527e-03
+ ld2r=-1.3178835475e-03
+ ld3i=-2.5967389915e-03
+ ld3r=-2.1937808414e-03
+ riref=8.4603343528e+03
+ tb1=1.6259531897e-11
+ tb2=1.8290020525e-11
+ tb3=1.3537185913e-11
+ tp1_0=6.4139255530e-11
+ tp1_1=7.3738561880e-11
+ tp1_10=1.3893896526e-10
+ tp1_11=1.4340812693e-10
+ tp1_12=1.4779378921e-10
+ tp1_13=1.5132079363e-10
+ tp1_14=1.5457395880e-10
+ tp1_15=1.5723115075e-10
+ tp1_2=8.3461583759e-11
+ tp1_3=9.1915120859e-11
+ tp1_4=1.0077742115e-10
+ tp1_5=1.0811597622e-10
+ tp1_6=1.1544225704e-10
+ tp1_7=1.2184997887e-10
+ tp1_8=1.2835110868e-10
+ tp1_9=1.3373524159e-10
+ tp2_0=6.1631646527e-11
+ tp2_1=7.1145135685e-11
+ tp2_10=1.3477724788e-10
+ tp2_11=1.3894359104e-10
+ tp2_12=1.4295671229e-10
+ tp2_13=1.4614518036e-10
+ tp2_14=1.4903515102e-10
+ tp2_15=1.5133003924e-10
+ tp2_2=8.0804401221e-11
+ tp2_3=8.9156172607e-11
+ tp2_4=9.7936891695e-11
+ tp2_5=1.0513030319e-10
+ tp2_6=1.1229229601e-10
+ tp2_7=1.1848058144e-10
+ tp2_8=1.2475335640e-10
+ tp2_9=1.2988125051e-10
+ tp3_0=6.5024160188e-11
+ tp3_1=7.3785595924e-11
+ tp3_10=1.3295646366e-10
+ tp3_11=1.3708084812e-10
+ tp3_12=1.4131993330e-10
+ tp3_13=1.4474153412e-10
+ tp3_14=1.4809673059e-10
+ tp3_15=1.5093025922e-10
+ tp3_2=8.2715022863e-11
+ tp3_3=9.0370028912e-11
+ tp3_4=9.8480638473e-11
+ tp3_5=1.0505447514e-10
+ tp3_6=1.1164796959e-10
+ tp3_7=1.1735928490e-10
+ tp3_8=1.2334897028e-10
+ tp3_9=1.2818146509e-10
+ tpin=2.5431399562e-11
+ tt0=5.0517788494e-11
+ tt1=4.6429857367e-11
+ tt2=4.4222167489e-11
+ tt3=4.3656016843e-11
+ tz1_0=-3.1407182190e-11
+ tz1_1=-3.5082866068e-11
+ tz1_10=-1.1059346255e-10
+ tz1_11=-1.2057248911e-10
+ tz1_12=-1.3476434247e-10
+ tz1_13=-1.4635483210e-10
+ tz1_14=-1.6069077445e-10
+ tz1_15=-1.7442061462e-10
+ tz1_2=-4.0911835972e-11
+ tz1_3=-4.6272794956e-11
+ tz1_4=-5.5244856978e-11
+ tz1_5=-6.1822464490e-11
+ tz1_6=-7.0299983734e-11
+ tz1_7=-7.7926927040e-11
+ tz1_8=-9.1114641627e-11
+ tz1_9=-9.9820350327e-11
+ tz2_0=-3.3851679740e-11
+ tz2_1=-3.7437083901e-11
+ tz2_10=-1.1490870411e-10
+ tz2_11=-1.2548318115e-10
+ tz2_12=-1.4064663810e-10
+ tz2_13=-1.5316272745e-10
+ tz2_14=-1.6877185385e-10
+ tz2_15=-1.8392082988e-10
+ tz2_2=-4.3212799309e-11
+ tz2_3=-4.8572510813e-11
+ tz2_4=-5.7624791587e-11
+ tz2_5=-6.4306995980e-11
+ tz2_6=-7.2968010039e-11
+ tz2_7=-8.0827143731e-11
+ tz2_8=-9.4486202668e-11
+ tz2_9=-1.0357741876e-10
+ tz3_0=-3.3281822215e-11
+ tz3_1=-3.6831723423e-11
+ tz3_10=-1.0955019508e-10
+ tz3_11=-1.1882368360e-10
+ tz3_12=-1.3195062889e-10
+ tz3_13=-1.4237411762e-10
+ tz3_14=-1.5506981687e-10
+ tz3_15=-1.6686625032e-10
+ tz3_2=-4.2466625888e-11
+ tz3_3=-4.7663648564e-11
+ tz3_4=-5.6390652416e-11
+ tz3_5=-6.2774670468e-11
+ tz3_6=-7.1004269543e-11
+ tz3_7=-7.8363531138e-11
+ tz3_8=-9.1089272638e-11
+ tz3_9=-9.9368777019e-11
+ tzin=2.4327565510e-12
