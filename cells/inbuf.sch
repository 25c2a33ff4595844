v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=rfin}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=outn}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=RA1 w=10u l=21u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=tap}
T {R_A1 15 ohm, 50 ohm input with R_A2} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RA2 w=10u l=50u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {R_A2 35 ohm, 0.7 to tap and DC path to vss} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CC model=cap_cmim w=44.72u l=44.72u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 -170 0 0 {name=l6 sig_type=std_logic lab=tap}
T {3 pF coupling, bottom plate on tap} 230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RG w=0.5u l=7.35u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=gate}
T {20 kOhm gate bias, corner 2.7 MHz with CC} 230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RD w=10u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l10 sig_type=std_logic lab=outn}
T {R_D 110 ohm, equal to R_S so outn = -out} 430 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 -100 0 1 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -70 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {split-load phase splitter, 2.6 mA at tt} 430 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RS w=10u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 130 0 0 {name=l16 sig_type=std_logic lab=vss}
T {R_S 110 ohm} 430 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RDR w=2u l=13.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -270 0 0 {name=l18 sig_type=std_logic lab=vbias}
T {replica of R_D at 1/16} 730 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l19 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 680 -100 0 1 {name=l20 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 720 -70 0 0 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 720 -100 0 0 {name=l22 sig_type=std_logic lab=vss}
T {replica of M1 at 1/16, sets the gate DC at the drain level of M1} 730 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RSR w=2u l=13.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l23 sig_type=std_logic lab=replica}
C {lab_pin.sym} 700 130 0 0 {name=l24 sig_type=std_logic lab=vss}
T {replica of R_S at 1/16} 730 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1000 -270 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1 pF, quiet gate bias} 1030 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CBAL model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 -70 0 0 {name=l28 sig_type=std_logic lab=vss}
T {96 fF, offsets Cgs and Cgd of M1 so out and outn stay in antiphase} 1030 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l29 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1200 -270 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CW2 model=cparasitic C=29f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l31 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1300 -270 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tap: wire and CC bottom plate} 1330 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1400 -270 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 -270 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 -270 0 0 {name=l38 sig_type=std_logic lab=vss}
