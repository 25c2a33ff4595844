v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vbf}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vbb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vbg}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vcm}
C {iopin.sym} -400 440 0 0 {name=p12 lab=cmo}
C {iopin.sym} -400 480 0 0 {name=p13 lab=cmg}
C {iopin.sym} -400 520 0 0 {name=p14 lab=tune0}
C {iopin.sym} -400 560 0 0 {name=p15 lab=tune1}
C {iopin.sym} -400 600 0 0 {name=p16 lab=tune2}
C {iopin.sym} -400 640 0 0 {name=p17 lab=tune3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP
model=cap_cmim
w=51.64e-06
l=51.64e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inp}
T {coupling, large against the core input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RGP
w=0.5e-06
l=10.04e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=vbg}
T {gate bias, HP corner near 1.5 MHz} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MP
l=0.35u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair, L=0.35u for low Vth} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MTP
l=0.5u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 0 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail, vbn mirror} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RLP
w=2e-06
l=2.508e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=dp}
T {R_L, g*R_L held by the replica} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MCP
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1320 30 0 0 {name=l17 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {CM trim, small for C_p} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CFP
model=cap_cmim
w=3.742e-06
l=3.742e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 30 0 0 {name=l20 sig_type=std_logic lab=dp}
T {fixed C_F, small since the drawn wires add about 8 fF and code 0 must stay low} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 0 0 0 {name=RSEP
w=0.5e-06
l=6.656e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 30 0 0 {name=l22 sig_type=std_logic lab=cm}
T {CM sense, light on the drain} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CKP
model=cap_cmim
w=31.62e-06
l=31.62e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2080 -30 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2080 30 0 0 {name=l24 sig_type=std_logic lab=bp}
T {follower coupling} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2340 0 0 0 {name=RKP
w=0.5e-06
l=37.2e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 -30 0 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2340 30 0 0 {name=l26 sig_type=std_logic lab=vbb}
T {follower gate bias} 2380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CPKP model=cparasitic C=37f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l27 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2600 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {coupling plate and wire} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 0 0 0 {name=MFP
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -30 0 0 {name=l29 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2840 0 0 1 {name=l30 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2880 30 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2880 0 0 0 {name=l32 sig_type=std_logic lab=outp}
T {follower, body on source in its own p-well} 2900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIP
l=0.13u
w=33u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 1 {name=l34 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {follower current from vbf} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MSP
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 200 0 1 {name=l38 sig_type=std_logic lab=fp}
C {lab_pin.sym} 280 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {shunt device of the follower loop} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CAP0
model=cap_cmim
w=6.325e-06
l=6.325e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 0 {name=l41 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 230 0 0 {name=l42 sig_type=std_logic lab=xp0}
T {bank C_F, gate plate} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MSWP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 0 {name=l43 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 760 200 0 1 {name=l44 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 800 230 0 0 {name=l45 sig_type=std_logic lab=yp0}
C {lab_pin.sym} 800 200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CBP0
model=cap_cmim
w=4.472e-06
l=4.472e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 170 0 0 {name=l47 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1040 230 0 0 {name=l48 sig_type=std_logic lab=yp0}
T {bank C_F, drain plate} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=RXP0
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 170 0 0 {name=l49 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1300 230 0 0 {name=l50 sig_type=std_logic lab=vss}
T {holds the plate at vss} 1340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 200 0 0 {name=RYP0
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 170 0 0 {name=l51 sig_type=std_logic lab=yp0}
C {lab_pin.sym} 1560 230 0 0 {name=l52 sig_type=std_logic lab=vss}
T {holds the plate at vss} 1600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 200 0 0 {name=CPXP0 model=cparasitic C=6.4f spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1820 230 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 200 0 0 {name=CPYP0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l55 sig_type=std_logic lab=yp0}
C {lab_pin.sym} 2080 230 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load} 2120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 200 0 0 {name=CAP1
model=cap_cmim
w=8.944e-06
l=8.944e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2340 170 0 0 {name=l57 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2340 230 0 0 {name=l58 sig_type=std_logic lab=xp1}
T {bank C_F, gate plate} 2380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MSWP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l59 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 2580 200 0 1 {name=l60 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 2620 230 0 0 {name=l61 sig_type=std_logic lab=yp1}
C {lab_pin.sym} 2620 200 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 2640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 200 0 0 {name=CBP1
model=cap_cmim
w=6.325e-06
l=6.325e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2860 170 0 0 {name=l63 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2860 230 0 0 {name=l64 sig_type=std_logic lab=yp1}
T {bank C_F, drain plate} 2900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RXP1
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l65 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 0 430 0 0 {name=l66 sig_type=std_logic lab=vss}
T {holds the plate at vss} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 400 0 0 {name=RYP1
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 370 0 0 {name=l67 sig_type=std_logic lab=yp1}
C {lab_pin.sym} 260 430 0 0 {name=l68 sig_type=std_logic lab=vss}
T {holds the plate at vss} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=CPXP1 model=cparasitic C=7.7f spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l69 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 520 430 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire load} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=CPYP1 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l71 sig_type=std_logic lab=yp1}
C {lab_pin.sym} 780 430 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire load} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CAP2
model=cap_cmim
w=12.65e-06
l=12.65e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 370 0 0 {name=l73 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 430 0 0 {name=l74 sig_type=std_logic lab=xp2}
T {bank C_F, gate plate} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MSWP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 0 {name=l75 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1280 400 0 1 {name=l76 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 1320 430 0 0 {name=l77 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 1320 400 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CBP2
model=cap_cmim
w=8.944e-06
l=8.944e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 370 0 0 {name=l79 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1560 430 0 0 {name=l80 sig_type=std_logic lab=yp2}
T {bank C_F, drain plate} 1600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 400 0 0 {name=RXP2
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 370 0 0 {name=l81 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1820 430 0 0 {name=l82 sig_type=std_logic lab=vss}
T {holds the plate at vss} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2080 400 0 0 {name=RYP2
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 370 0 0 {name=l83 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 2080 430 0 0 {name=l84 sig_type=std_logic lab=vss}
T {holds the plate at vss} 2120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 400 0 0 {name=CPXP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2340 370 0 0 {name=l85 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2340 430 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load} 2380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 400 0 0 {name=CPYP2 model=cparasitic C=8.7f spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l87 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 2600 430 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 400 0 0 {name=CAP3
model=cap_cmim
w=17.89e-06
l=17.89e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2860 370 0 0 {name=l89 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2860 430 0 0 {name=l90 sig_type=std_logic lab=xp3}
T {bank C_F, gate plate} 2900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSWP3
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l91 sig_type=std_logic lab=xp3}
C {lab_pin.sym} -20 600 0 1 {name=l92 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 20 630 0 0 {name=l93 sig_type=std_logic lab=yp3}
C {lab_pin.sym} 20 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=CBP3
model=cap_cmim
w=12.65e-06
l=12.65e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 570 0 0 {name=l95 sig_type=std_logic lab=dp}
C {lab_pin.sym} 260 630 0 0 {name=l96 sig_type=std_logic lab=yp3}
T {bank C_F, drain plate} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 600 0 0 {name=RXP3
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 570 0 0 {name=l97 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 520 630 0 0 {name=l98 sig_type=std_logic lab=vss}
T {holds the plate at vss} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 600 0 0 {name=RYP3
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 570 0 0 {name=l99 sig_type=std_logic lab=yp3}
C {lab_pin.sym} 780 630 0 0 {name=l100 sig_type=std_logic lab=vss}
T {holds the plate at vss} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 600 0 0 {name=CPXP3 model=cparasitic C=14.7f spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l101 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 1040 630 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CPYP3 model=cparasitic C=11.8f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l103 sig_type=std_logic lab=yp3}
C {lab_pin.sym} 1300 630 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wire load} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 600 0 0 {name=CPGP model=cparasitic C=63f spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l105 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 630 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 600 0 0 {name=CPDP model=cparasitic C=69f spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l107 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 630 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 1860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 600 0 0 {name=CPSP model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2080 570 0 0 {name=l109 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2080 630 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 2120 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 600 0 0 {name=CPFP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2340 570 0 0 {name=l111 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2340 630 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 2380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 600 0 0 {name=CPOP model=cparasitic C=23f spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2600 630 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 2640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 600 0 0 {name=CPWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2860 570 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2860 630 0 0 {name=l116 sig_type=std_logic lab=vss}
T {isolated p-well of the follower} 2900 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CPIP model=cparasitic C=46f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l117 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 830 0 0 {name=l118 sig_type=std_logic lab=vss}
T {coupling capacitor bottom plate} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=CCN
model=cap_cmim
w=51.64e-06
l=51.64e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 770 0 0 {name=l119 sig_type=std_logic lab=gn}
C {lab_pin.sym} 260 830 0 0 {name=l120 sig_type=std_logic lab=inn}
T {coupling, large against the core input} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=RGN
w=0.5e-06
l=10.04e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 770 0 0 {name=l121 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 830 0 0 {name=l122 sig_type=std_logic lab=vbg}
T {gate bias, HP corner near 1.5 MHz} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MN
l=0.35u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 770 0 0 {name=l123 sig_type=std_logic lab=dn}
C {lab_pin.sym} 760 800 0 1 {name=l124 sig_type=std_logic lab=gn}
C {lab_pin.sym} 800 830 0 0 {name=l125 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 800 0 0 {name=l126 sig_type=std_logic lab=vss}
T {pair, L=0.35u for low Vth} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MTN
l=0.5u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 770 0 0 {name=l127 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 800 0 1 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 830 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {tail, vbn mirror} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RLN
w=2e-06
l=2.508e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 770 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 830 0 0 {name=l132 sig_type=std_logic lab=dn}
T {R_L, g*R_L held by the replica} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MCN
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 770 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 800 0 1 {name=l134 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1580 830 0 0 {name=l135 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 800 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {CM trim, small for C_p} 1600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 800 0 0 {name=CFN
model=cap_cmim
w=3.742e-06
l=3.742e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 0 {name=l137 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 830 0 0 {name=l138 sig_type=std_logic lab=dn}
T {fixed C_F, small since the drawn wires add about 8 fF and code 0 must stay low} 1860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2080 800 0 0 {name=RSEN
w=0.5e-06
l=6.656e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 770 0 0 {name=l139 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 830 0 0 {name=l140 sig_type=std_logic lab=cm}
T {CM sense, light on the drain} 2120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 800 0 0 {name=CKN
model=cap_cmim
w=31.62e-06
l=31.62e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2340 770 0 0 {name=l141 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2340 830 0 0 {name=l142 sig_type=std_logic lab=bn}
T {follower coupling} 2380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 800 0 0 {name=RKN
w=0.5e-06
l=37.2e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 770 0 0 {name=l143 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2600 830 0 0 {name=l144 sig_type=std_logic lab=vbb}
T {follower gate bias} 2640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 800 0 0 {name=CPKN model=cparasitic C=37f spiceprefix=X}
C {lab_pin.sym} 2860 770 0 0 {name=l145 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2860 830 0 0 {name=l146 sig_type=std_logic lab=vss}
T {coupling plate and wire} 2900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MFN
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l147 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 1000 0 1 {name=l148 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 1030 0 0 {name=l149 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1000 0 0 {name=l150 sig_type=std_logic lab=outn}
T {follower, body on source in its own p-well} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MIN
l=0.13u
w=33u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 970 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1000 0 1 {name=l152 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 280 1030 0 0 {name=l153 sig_type=std_logic lab=fn}
C {lab_pin.sym} 280 1000 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {follower current from vbf} 300 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MSN
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 970 0 0 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 1000 0 1 {name=l156 sig_type=std_logic lab=fn}
C {lab_pin.sym} 540 1030 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l158 sig_type=std_logic lab=vss}
T {shunt device of the follower loop} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=CAN0
model=cap_cmim
w=6.325e-06
l=6.325e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 970 0 0 {name=l159 sig_type=std_logic lab=gn}
C {lab_pin.sym} 780 1030 0 0 {name=l160 sig_type=std_logic lab=xn0}
T {bank C_F, gate plate} 820 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MSWN0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 970 0 0 {name=l161 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1020 1000 0 1 {name=l162 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 1060 1030 0 0 {name=l163 sig_type=std_logic lab=yn0}
C {lab_pin.sym} 1060 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 1080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CBN0
model=cap_cmim
w=4.472e-06
l=4.472e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 970 0 0 {name=l165 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 1030 0 0 {name=l166 sig_type=std_logic lab=yn0}
T {bank C_F, drain plate} 1340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 1000 0 0 {name=RXN0
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 970 0 0 {name=l167 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1560 1030 0 0 {name=l168 sig_type=std_logic lab=vss}
T {holds the plate at vss} 1600 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 1000 0 0 {name=RYN0
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 970 0 0 {name=l169 sig_type=std_logic lab=yn0}
C {lab_pin.sym} 1820 1030 0 0 {name=l170 sig_type=std_logic lab=vss}
T {holds the plate at vss} 1860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1000 0 0 {name=CPXN0 model=cparasitic C=6.4f spiceprefix=X}
C {lab_pin.sym} 2080 970 0 0 {name=l171 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 2080 1030 0 0 {name=l172 sig_type=std_logic lab=vss}
T {wire load} 2120 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1000 0 0 {name=CPYN0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2340 970 0 0 {name=l173 sig_type=std_logic lab=yn0}
C {lab_pin.sym} 2340 1030 0 0 {name=l174 sig_type=std_logic lab=vss}
T {wire load} 2380 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1000 0 0 {name=CAN1
model=cap_cmim
w=8.944e-06
l=8.944e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 970 0 0 {name=l175 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2600 1030 0 0 {name=l176 sig_type=std_logic lab=xn1}
T {bank C_F, gate plate} 2640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1000 0 0 {name=MSWN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 970 0 0 {name=l177 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 2840 1000 0 1 {name=l178 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 2880 1030 0 0 {name=l179 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 2880 1000 0 0 {name=l180 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 2900 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CBN1
model=cap_cmim
w=6.325e-06
l=6.325e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1170 0 0 {name=l181 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 1230 0 0 {name=l182 sig_type=std_logic lab=yn1}
T {bank C_F, drain plate} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 1200 0 0 {name=RXN1
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1170 0 0 {name=l183 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 260 1230 0 0 {name=l184 sig_type=std_logic lab=vss}
T {holds the plate at vss} 300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1200 0 0 {name=RYN1
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1170 0 0 {name=l185 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 520 1230 0 0 {name=l186 sig_type=std_logic lab=vss}
T {holds the plate at vss} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=CPXN1 model=cparasitic C=7.7f spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l187 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 780 1230 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire load} 820 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=CPYN1 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l189 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1040 1230 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire load} 1080 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=CAN2
model=cap_cmim
w=12.65e-06
l=12.65e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 1170 0 0 {name=l191 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 1230 0 0 {name=l192 sig_type=std_logic lab=xn2}
T {bank C_F, gate plate} 1340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MSWN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1170 0 0 {name=l193 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 1540 1200 0 1 {name=l194 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 1580 1230 0 0 {name=l195 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 1580 1200 0 0 {name=l196 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 1600 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1200 0 0 {name=CBN2
model=cap_cmim
w=8.944e-06
l=8.944e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 1820 1170 0 0 {name=l197 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 1230 0 0 {name=l198 sig_type=std_logic lab=yn2}
T {bank C_F, drain plate} 1860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2080 1200 0 0 {name=RXN2
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 1170 0 0 {name=l199 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 2080 1230 0 0 {name=l200 sig_type=std_logic lab=vss}
T {holds the plate at vss} 2120 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2340 1200 0 0 {name=RYN2
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 1170 0 0 {name=l201 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 2340 1230 0 0 {name=l202 sig_type=std_logic lab=vss}
T {holds the plate at vss} 2380 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1200 0 0 {name=CPXN2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l203 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 2600 1230 0 0 {name=l204 sig_type=std_logic lab=vss}
T {wire load} 2640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 1200 0 0 {name=CPYN2 model=cparasitic C=8.7f spiceprefix=X}
C {lab_pin.sym} 2860 1170 0 0 {name=l205 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 2860 1230 0 0 {name=l206 sig_type=std_logic lab=vss}
T {wire load} 2900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CAN3
model=cap_cmim
w=17.89e-06
l=17.89e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1370 0 0 {name=l207 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1430 0 0 {name=l208 sig_type=std_logic lab=xn3}
T {bank C_F, gate plate} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MSWN3
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1370 0 0 {name=l209 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 240 1400 0 1 {name=l210 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 280 1430 0 0 {name=l211 sig_type=std_logic lab=yn3}
C {lab_pin.sym} 280 1400 0 0 {name=l212 sig_type=std_logic lab=vss}
T {bank switch, both ends at vss} 300 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1400 0 0 {name=CBN3
model=cap_cmim
w=12.65e-06
l=12.65e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 1370 0 0 {name=l213 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 1430 0 0 {name=l214 sig_type=std_logic lab=yn3}
T {bank C_F, drain plate} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 1400 0 0 {name=RXN3
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1370 0 0 {name=l215 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 780 1430 0 0 {name=l216 sig_type=std_logic lab=vss}
T {holds the plate at vss} 820 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 1400 0 0 {name=RYN3
w=0.5e-06
l=33.72e-06
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1370 0 0 {name=l217 sig_type=std_logic lab=yn3}
C {lab_pin.sym} 1040 1430 0 0 {name=l218 sig_type=std_logic lab=vss}
T {holds the plate at vss} 1080 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1400 0 0 {name=CPXN3 model=cparasitic C=14.7f spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l219 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 1300 1430 0 0 {name=l220 sig_type=std_logic lab=vss}
T {wire load} 1340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1400 0 0 {name=CPYN3 model=cparasitic C=11.8f spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l221 sig_type=std_logic lab=yn3}
C {lab_pin.sym} 1560 1430 0 0 {name=l222 sig_type=std_logic lab=vss}
T {wire load} 1600 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1400 0 0 {name=CPGN model=cparasitic C=63f spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l223 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 1430 0 0 {name=l224 sig_type=std_logic lab=vss}
T {wire load} 1860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1400 0 0 {name=CPDN model=cparasitic C=69f spiceprefix=X}
C {lab_pin.sym} 2080 1370 0 0 {name=l225 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 1430 0 0 {name=l226 sig_type=std_logic lab=vss}
T {wire load} 2120 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1400 0 0 {name=CPSN model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2340 1370 0 0 {name=l227 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2340 1430 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wire load} 2380 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1400 0 0 {name=CPFN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2600 1370 0 0 {name=l229 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2600 1430 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire load} 2640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 1400 0 0 {name=CPON model=cparasitic C=23f spiceprefix=X}
C {lab_pin.sym} 2860 1370 0 0 {name=l231 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2860 1430 0 0 {name=l232 sig_type=std_logic lab=vss}
T {wire load} 2900 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CPWN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l233 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1630 0 0 {name=l234 sig_type=std_logic lab=vss}
T {isolated p-well of the follower} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1600 0 0 {name=CPIN model=cparasitic C=46f spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l235 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 1630 0 0 {name=l236 sig_type=std_logic lab=vss}
T {coupling capacitor bottom plate} 300 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=RS
w=2e-06
l=1.43e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1570 0 0 {name=l237 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 1630 0 0 {name=l238 sig_type=std_logic lab=sn}
T {R_S, sets g with the pair} 560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MA
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1570 0 0 {name=l239 sig_type=std_logic lab=cb}
C {lab_pin.sym} 760 1600 0 1 {name=l240 sig_type=std_logic lab=cm}
C {lab_pin.sym} 800 1630 0 0 {name=l241 sig_type=std_logic lab=ct}
C {lab_pin.sym} 800 1600 0 0 {name=l242 sig_type=std_logic lab=vss}
T {sense input} 820 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MB
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1570 0 0 {name=l243 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1020 1600 0 1 {name=l244 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1630 0 0 {name=l245 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1060 1600 0 0 {name=l246 sig_type=std_logic lab=vss}
T {reference input} 1080 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MCT
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1570 0 0 {name=l247 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1280 1600 0 1 {name=l248 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 1630 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l250 sig_type=std_logic lab=vss}
T {first stage tail} 1340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1600 0 0 {name=MLA
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1570 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1600 0 1 {name=l252 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1580 1630 0 0 {name=l253 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1580 1600 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {mirror, weak inversion for low Vsg} 1600 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1600 0 0 {name=MLB
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1570 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1600 0 1 {name=l256 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1840 1630 0 0 {name=l257 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1840 1600 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {mirror output} 1860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1600 0 0 {name=CCM
model=cap_cmim
w=18.26e-06
l=18.26e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 2080 1570 0 0 {name=l259 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 2080 1630 0 0 {name=l260 sig_type=std_logic lab=cb}
T {Miller, loop crossing near 5 MHz} 2120 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1600 0 0 {name=MO
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1570 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1600 0 1 {name=l262 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2360 1630 0 0 {name=l263 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 2360 1600 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {output stage, 2x MLB} 2380 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MOT
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1570 0 0 {name=l265 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 2580 1600 0 1 {name=l266 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 1630 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1600 0 0 {name=l268 sig_type=std_logic lab=vss}
T {output sink} 2640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 1600 0 0 {name=CPWCM model=cparasitic C=32f spiceprefix=X}
C {lab_pin.sym} 2860 1570 0 0 {name=l269 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2860 1630 0 0 {name=l270 sig_type=std_logic lab=vss}
T {wire load} 2900 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CPWCT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l271 sig_type=std_logic lab=ct}
C {lab_pin.sym} 0 1830 0 0 {name=l272 sig_type=std_logic lab=vss}
T {wire load} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1800 0 0 {name=CPWCA model=cparasitic C=31f spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l273 sig_type=std_logic lab=ca}
C {lab_pin.sym} 260 1830 0 0 {name=l274 sig_type=std_logic lab=vss}
T {wire load} 300 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=CPWCMO model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l275 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 520 1830 0 0 {name=l276 sig_type=std_logic lab=vss}
T {wire load} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1800 0 0 {name=CPWCMG model=cparasitic C=39f spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l277 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 780 1830 0 0 {name=l278 sig_type=std_logic lab=vss}
T {wire load} 820 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=CPWVBN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l279 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 1830 0 0 {name=l280 sig_type=std_logic lab=vss}
T {wire load} 1080 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1800 0 0 {name=CPWVBF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l281 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1300 1830 0 0 {name=l282 sig_type=std_logic lab=vss}
T {wire load} 1340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=CPWVBB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l283 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1560 1830 0 0 {name=l284 sig_type=std_logic lab=vss}
T {wire load} 1600 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1800 0 0 {name=CPWVBG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l285 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1820 1830 0 0 {name=l286 sig_type=std_logic lab=vss}
T {wire load} 1860 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1800 0 0 {name=CPWTUNE0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 1770 0 0 {name=l287 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 2080 1830 0 0 {name=l288 sig_type=std_logic lab=vss}
T {wire load} 2120 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1800 0 0 {name=CPWTUNE1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 1770 0 0 {name=l289 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 2340 1830 0 0 {name=l290 sig_type=std_logic lab=vss}
T {wire load} 2380 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1800 0 0 {name=CPWTUNE2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1770 0 0 {name=l291 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 2600 1830 0 0 {name=l292 sig_type=std_logic lab=vss}
T {wire load} 2640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 1800 0 0 {name=CPWTUNE3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2860 1770 0 0 {name=l293 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 2860 1830 0 0 {name=l294 sig_type=std_logic lab=vss}
T {wire load} 2900 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CPWCB model=cparasitic C=54f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l295 sig_type=std_logic lab=cb}
C {lab_pin.sym} 0 2030 0 0 {name=l296 sig_type=std_logic lab=vss}
T {wire load} 40 2040 0 0 0.2 0.2 {}
