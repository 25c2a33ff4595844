v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vbf}
C {iopin.sym} -400 -500 0 0 {name=p13 lab=vbb}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vbg}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vbp}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vbt}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=rpo}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=rpg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI0 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, 50 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MI1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=pr}
C {lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the vbp diode} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA out of the gate string} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MI3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {20 uA amplifier tail} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l18 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {vbp reference, 20 uA} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l30 sig_type=std_logic lab=pv}
C {lab_pin.sym} 420 830 0 0 {name=l31 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 420 800 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1.25 x the tail copy current} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 800 0 1 {name=l34 sig_type=std_logic lab=pv}
C {lab_pin.sym} 820 830 0 0 {name=l35 sig_type=std_logic lab=pv}
C {lab_pin.sym} 820 800 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {diode for MP4} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MV l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l37 sig_type=std_logic lab=pv}
C {lab_pin.sym} 780 1000 0 1 {name=l38 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 820 1030 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l40 sig_type=std_logic lab=vss}
T {tail copy, so vbg follows the loop current} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1000 0 1 {name=l42 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 1030 0 0 {name=l43 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 1000 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA into the gate string} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RT w=0.5u l=28.53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=l54 sig_type=std_logic lab=ts}
T {14.8k, about 0.31 V over the corners} 1230 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1430 0 0 {name=MPT l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1400 0 0 {name=l55 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1160 1430 0 1 {name=l56 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1200 1460 0 0 {name=l57 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1200 1430 0 0 {name=l58 sig_type=std_logic lab=ts}
T {tap pair device, body at source} 1240 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1600 0 0 {name=MP9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1600 0 1 {name=l60 sig_type=std_logic lab=pr}
C {lab_pin.sym} -380 1630 0 0 {name=l61 sig_type=std_logic lab=nt}
C {lab_pin.sym} -380 1600 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {20 uA} -340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1900 0 0 {name=MND l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1870 0 0 {name=l63 sig_type=std_logic lab=nt}
C {lab_pin.sym} -420 1900 0 1 {name=l64 sig_type=std_logic lab=nt}
C {lab_pin.sym} -380 1930 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1900 0 0 {name=l66 sig_type=std_logic lab=vss}
T {long L, flat sink current} -340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1700 0 0 {name=MNT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l67 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1160 1700 0 1 {name=l68 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1200 1730 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1700 0 0 {name=l70 sig_type=std_logic lab=vss}
T {20 uA sink, saturated down to 0.2 V} 1240 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MG1 l=0.35u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l71 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1180 0 0 1 {name=l72 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1220 30 0 0 {name=l73 sig_type=std_logic lab=vbgs}
C {lab_pin.sym} 1220 0 0 0 {name=l74 sig_type=std_logic lab=vss}
T {pair copy, at the core pair's current density} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 200 0 0 {name=RG w=0.5u l=20.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 170 0 0 {name=l75 sig_type=std_logic lab=vbgs}
C {lab_pin.sym} 1220 230 0 0 {name=l76 sig_type=std_logic lab=vbgt}
T {10k, tail headroom} 1250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MG2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l77 sig_type=std_logic lab=vbgt}
C {lab_pin.sym} 1180 400 0 1 {name=l78 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 1220 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {tail copy, 2x wide for 1.25x current, so it sits at the triode edge} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RD1 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1600 30 0 0 {name=l82 sig_type=std_logic lab=vbg}
T {5k, d = 50 mV} 1630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RD2 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l83 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1600 230 0 0 {name=l84 sig_type=std_logic lab=gn}
T {5k} 1630 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RL1 w=1u l=10.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l86 sig_type=std_logic lab=dp}
T {8 x R_L (360)} 2030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RL2 w=1u l=10.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l88 sig_type=std_logic lab=dn}
T {8 x R_L (360)} 2430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 200 0 0 {name=MR1 l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l89 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1960 200 0 1 {name=l90 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2000 230 0 0 {name=l91 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2000 200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {core pair 20u/0.35u over 8} 2040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=MR2 l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l93 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2360 200 0 1 {name=l94 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2400 230 0 0 {name=l95 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2400 200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {core pair over 8} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=RS w=1u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 0 {name=l97 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2200 330 0 0 {name=l98 sig_type=std_logic lab=sn}
T {8 x R_S (220)} 2230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 500 0 0 {name=MT1 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l99 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1960 500 0 1 {name=l100 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 2000 530 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 500 0 0 {name=l102 sig_type=std_logic lab=vss}
T {core tail 80u over 8} 2040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 500 0 0 {name=MT2 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l103 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2360 500 0 1 {name=l104 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 2400 530 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 500 0 0 {name=l106 sig_type=std_logic lab=vss}
T {core tail 80u over 8} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RX1 w=0.5u l=184.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l107 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2800 30 0 0 {name=l108 sig_type=std_logic lab=x}
T {R_1} 2830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RX2 w=0.5u l=216.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l109 sig_type=std_logic lab=x}
C {lab_pin.sym} 2800 230 0 0 {name=l110 sig_type=std_logic lab=gn}
T {R_2, R_1/R_2 = 0.85} 2830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RY1 w=0.5u l=184.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l111 sig_type=std_logic lab=dp}
C {lab_pin.sym} 3000 30 0 0 {name=l112 sig_type=std_logic lab=y}
T {R_1} 3030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RY2 w=0.5u l=216.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l113 sig_type=std_logic lab=y}
C {lab_pin.sym} 3000 230 0 0 {name=l114 sig_type=std_logic lab=gp}
T {R_2} 3030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MA1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l115 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3380 400 0 1 {name=l116 sig_type=std_logic lab=y}
C {lab_pin.sym} 3420 430 0 0 {name=l117 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3420 400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {input pair, long L for offset} 3460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 0 {name=MA2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 0 {name=l119 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3780 400 0 1 {name=l120 sig_type=std_logic lab=x}
C {lab_pin.sym} 3820 430 0 0 {name=l121 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3820 400 0 0 {name=l122 sig_type=std_logic lab=vss}
T {input pair} 3860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MA3 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 0 0 1 {name=l124 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3420 30 0 0 {name=l125 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3420 0 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {load, long L for gain} 3460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MA4 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 0 0 1 {name=l128 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3820 30 0 0 {name=l129 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3820 0 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {load} 3860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MA5 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 0 0 1 {name=l132 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4220 30 0 0 {name=l133 sig_type=std_logic lab=po}
C {lab_pin.sym} 4220 0 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {output source} 4260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MA6 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 0 0 1 {name=l136 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4620 30 0 0 {name=l137 sig_type=std_logic lab=nc}
C {lab_pin.sym} 4620 0 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {1:1 mirror} 4660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=MA7 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 0 {name=l139 sig_type=std_logic lab=nc}
C {lab_pin.sym} 4580 400 0 1 {name=l140 sig_type=std_logic lab=nc}
C {lab_pin.sym} 4620 430 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 400 0 0 {name=l142 sig_type=std_logic lab=vss}
T {1:1 mirror} 4660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=MA8 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l143 sig_type=std_logic lab=no}
C {lab_pin.sym} 4180 400 0 1 {name=l144 sig_type=std_logic lab=nc}
C {lab_pin.sym} 4220 430 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 400 0 0 {name=l146 sig_type=std_logic lab=vss}
T {output sink} 4260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=MA9 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l147 sig_type=std_logic lab=po}
C {lab_pin.sym} 4180 200 0 1 {name=l148 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4220 230 0 0 {name=l149 sig_type=std_logic lab=rpo}
C {lab_pin.sym} 4220 200 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {cascode, raises the loop gain} 4260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l152 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 1230 0 0 {name=l153 sig_type=std_logic lab=pc}
C {lab_pin.sym} 420 1200 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {10 uA} 460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RP w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l155 sig_type=std_logic lab=pc}
C {lab_pin.sym} 800 1230 0 0 {name=l156 sig_type=std_logic lab=vss}
T {20k, cascode gate near 0.2 V, set by iref alone} 830 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MA10 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=l157 sig_type=std_logic lab=rpo}
C {lab_pin.sym} 4180 300 0 1 {name=l158 sig_type=std_logic lab=nk}
C {lab_pin.sym} 4220 330 0 0 {name=l159 sig_type=std_logic lab=no}
C {lab_pin.sym} 4220 300 0 0 {name=l160 sig_type=std_logic lab=vss}
T {cascode} 4260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MP8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1400 0 1 {name=l162 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 1430 0 0 {name=l163 sig_type=std_logic lab=nk}
C {lab_pin.sym} 420 1400 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {10 uA} 460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MK l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l165 sig_type=std_logic lab=nk}
C {lab_pin.sym} 780 1400 0 1 {name=l166 sig_type=std_logic lab=nk}
C {lab_pin.sym} 820 1430 0 0 {name=l167 sig_type=std_logic lab=nkr}
C {lab_pin.sym} 820 1400 0 0 {name=l168 sig_type=std_logic lab=vss}
T {copy of MA10} 860 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 1600 0 0 {name=RK w=0.5u l=42.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 1570 0 0 {name=l169 sig_type=std_logic lab=nkr}
C {lab_pin.sym} 820 1630 0 0 {name=l170 sig_type=std_logic lab=vss}
T {22k, MA8 drain near 0.2 V} 850 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 500 0 0 {name=MQ1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 470 0 0 {name=l171 sig_type=std_logic lab=qd}
C {lab_pin.sym} 5380 500 0 1 {name=l172 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 5420 530 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 500 0 0 {name=l174 sig_type=std_logic lab=vss}
T {tail copy} 5460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 350 0 0 {name=MQ5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 320 0 0 {name=l175 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5380 350 0 1 {name=l176 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 5420 380 0 0 {name=l177 sig_type=std_logic lab=qd}
C {lab_pin.sym} 5420 350 0 0 {name=l178 sig_type=std_logic lab=vss}
T {cascode, sets the tail Vds of MQ1} 5460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 200 0 0 {name=MQ2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 200 0 1 {name=l180 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5420 230 0 0 {name=l181 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5420 200 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {1:1 mirror} 5460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 200 0 0 {name=MQ3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5780 200 0 1 {name=l184 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5820 230 0 0 {name=l185 sig_type=std_logic lab=q}
C {lab_pin.sym} 5820 200 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {1:1 mirror} 5860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 550 0 0 {name=MQ6 l=0.5u w=5.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 520 0 0 {name=l187 sig_type=std_logic lab=q}
C {lab_pin.sym} 5780 550 0 1 {name=l188 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5820 580 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 550 0 0 {name=l190 sig_type=std_logic lab=vss}
T {limit threshold} 5860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5820 400 0 0 {name=RQ w=0.5u l=97.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5820 370 0 0 {name=l191 sig_type=std_logic lab=q}
C {lab_pin.sym} 5820 430 0 0 {name=l192 sig_type=std_logic lab=vss}
T {50k, sets the limiter gain} 5850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MQ4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 370 0 0 {name=l193 sig_type=std_logic lab=rpo}
C {lab_pin.sym} 6180 400 0 1 {name=l194 sig_type=std_logic lab=q}
C {lab_pin.sym} 6220 430 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6220 400 0 0 {name=l196 sig_type=std_logic lab=vss}
T {pull-down on the loop output, beats the 10 uA of MA9} 6260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 0 0 0 {name=RC w=0.5u l=24.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 -30 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5000 30 0 0 {name=l198 sig_type=std_logic lab=vcm}
T {12.5k, R_L drop at 1/40 current} 5030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 300 0 0 {name=MC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5000 270 0 0 {name=l199 sig_type=std_logic lab=cd}
C {lab_pin.sym} 4960 300 0 1 {name=l200 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 5000 330 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5000 300 0 0 {name=l202 sig_type=std_logic lab=vss}
T {tail copy, 1/40} 5040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 150 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5000 120 0 0 {name=l203 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4960 150 0 1 {name=l204 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 5000 180 0 0 {name=l205 sig_type=std_logic lab=cd}
C {lab_pin.sym} 5000 150 0 0 {name=l206 sig_type=std_logic lab=vss}
T {cascode, sets the tail Vds of MC} 5040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6300 200 0 0 {name=CC model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 170 0 0 {name=l207 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 6300 230 0 0 {name=l208 sig_type=std_logic lab=vss}
T {2p, dominant pole of the loop} 6330 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6600 0 0 0 {name=RFN w=0.5u l=13.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -30 0 0 {name=l209 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 6600 30 0 0 {name=l210 sig_type=std_logic lab=vbn}
T {40k, outside the replica loop, settles in 10 us} 6630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 200 0 0 {name=CFN model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 170 0 0 {name=l211 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 6600 230 0 0 {name=l212 sig_type=std_logic lab=vss}
T {2p to vss} 6630 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7500 0 0 0 {name=RFP w=0.5u l=13.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -30 0 0 {name=l221 sig_type=std_logic lab=pr}
C {lab_pin.sym} 7500 30 0 0 {name=l222 sig_type=std_logic lab=vbp}
T {40k} 7530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7500 200 0 0 {name=CFP model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7500 170 0 0 {name=l223 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 7500 230 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {2p to vdd, where the tap tail sources sit} 7530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8000 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 0 {name=l225 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 8000 30 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8300 0 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 8300 -30 0 0 {name=l231 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 8300 30 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8400 0 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 8400 -30 0 0 {name=l233 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 8400 30 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8500 0 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 8500 -30 0 0 {name=l235 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 8500 30 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8600 0 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 8600 -30 0 0 {name=l237 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 8600 30 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8700 0 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 8700 -30 0 0 {name=l239 sig_type=std_logic lab=rpo}
C {lab_pin.sym} 8700 30 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8800 0 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 8800 -30 0 0 {name=l241 sig_type=std_logic lab=rpg}
C {lab_pin.sym} 8800 30 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8900 0 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 8900 -30 0 0 {name=l243 sig_type=std_logic lab=iref}
C {lab_pin.sym} 8900 30 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9000 0 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9000 -30 0 0 {name=l245 sig_type=std_logic lab=gp}
C {lab_pin.sym} 9000 30 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9100 0 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9100 -30 0 0 {name=l247 sig_type=std_logic lab=gn}
C {lab_pin.sym} 9100 30 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9200 0 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9200 -30 0 0 {name=l249 sig_type=std_logic lab=dp}
C {lab_pin.sym} 9200 30 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9300 0 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9300 -30 0 0 {name=l251 sig_type=std_logic lab=dn}
C {lab_pin.sym} 9300 30 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9400 0 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9400 -30 0 0 {name=l253 sig_type=std_logic lab=x}
C {lab_pin.sym} 9400 30 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9500 0 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9500 -30 0 0 {name=l255 sig_type=std_logic lab=y}
C {lab_pin.sym} 9500 30 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9600 0 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9600 -30 0 0 {name=l257 sig_type=std_logic lab=pv}
C {lab_pin.sym} 9600 30 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9700 0 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9700 -30 0 0 {name=l259 sig_type=std_logic lab=pc}
C {lab_pin.sym} 9700 30 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9800 0 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9800 -30 0 0 {name=l261 sig_type=std_logic lab=q}
C {lab_pin.sym} 9800 30 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9900 0 0 0 {name=CW20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 9900 -30 0 0 {name=l263 sig_type=std_logic lab=pr}
C {lab_pin.sym} 9900 30 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 10200 0 0 0 {name=CW23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10200 -30 0 0 {name=l269 sig_type=std_logic lab=ts}
C {lab_pin.sym} 10200 30 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 10300 0 0 0 {name=CW24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10300 -30 0 0 {name=l271 sig_type=std_logic lab=nk}
C {lab_pin.sym} 10300 30 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 10400 0 0 0 {name=CW25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10400 -30 0 0 {name=l273 sig_type=std_logic lab=nt}
C {lab_pin.sym} 10400 30 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MI4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l275 sig_type=std_logic lab=fr}
C {lab_pin.sym} 380 200 0 1 {name=l276 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 230 0 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l278 sig_type=std_logic lab=vss}
T {40 uA into the vbf diode} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l280 sig_type=std_logic lab=fr}
C {lab_pin.sym} 420 430 0 0 {name=l281 sig_type=std_logic lab=fr}
C {lab_pin.sym} 420 400 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {vbf diode, same L as the follower sources} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6900 0 0 0 {name=RFF w=0.5u l=13.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6900 -30 0 0 {name=l283 sig_type=std_logic lab=fr}
C {lab_pin.sym} 6900 30 0 0 {name=l284 sig_type=std_logic lab=vbf}
T {vbf filter} 6940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6900 200 0 0 {name=CFF model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6900 170 0 0 {name=l285 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 6900 230 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 8100 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 8100 -30 0 0 {name=l287 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 8100 30 0 0 {name=l288 sig_type=std_logic lab=vss}
T {wire load} 8140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 10000 0 0 0 {name=CW21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10000 -30 0 0 {name=l289 sig_type=std_logic lab=fr}
C {lab_pin.sym} 10000 30 0 0 {name=l290 sig_type=std_logic lab=vss}
T {wire load} 10040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 0 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10980 0 0 1 {name=l292 sig_type=std_logic lab=fr}
C {lab_pin.sym} 11020 30 0 0 {name=l293 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 11020 0 0 0 {name=l294 sig_type=std_logic lab=vdd}
T {follower input bias current} 11060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11200 0 0 0 {name=MFB l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 -30 0 0 {name=l295 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 11180 0 0 1 {name=l296 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 11220 30 0 0 {name=l297 sig_type=std_logic lab=fb}
C {lab_pin.sym} 11220 0 0 0 {name=l298 sig_type=std_logic lab=fb}
T {follower input copy, body on source} 11260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11400 0 0 0 {name=RFB w=0.5u l=39.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11400 -30 0 0 {name=l299 sig_type=std_logic lab=fb}
C {lab_pin.sym} 11400 30 0 0 {name=l300 sig_type=std_logic lab=vss}
T {sets the follower output level} 11440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 11600 0 0 0 {name=CFB model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 11600 -30 0 0 {name=l301 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 11600 30 0 0 {name=l302 sig_type=std_logic lab=vss}
T {vbb filter} 11640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8200 0 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 8200 -30 0 0 {name=l303 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 8200 30 0 0 {name=l304 sig_type=std_logic lab=vss}
T {wire load} 8240 -20 0 0 0.2 0.2 {}
