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
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=RA1 w=10u l=6.58u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=gate}
T {R_A1 5.5 ohm, 50 ohm input with R_A2} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RA2 w=10u l=62.35u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {R_A2 44.5 ohm, -1 dB and DC path to vss} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M1 l=0.13u w=600u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -100 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l8 sig_type=std_logic lab=out}
T {follower, own n-well; short L and wide for gm at 2.5 mA} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2 l=0.5u w=500u ng=125 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -270 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2.5 mA, 125 x vbp reference 4u/0.5u} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -270 0 0 {name=l14 sig_type=std_logic lab=vbp}
T {1 pF, holds vbp to vdd at RF} 830 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l15 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1000 -270 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1100 -270 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CW3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 -270 0 0 {name=l20 sig_type=std_logic lab=vss}
T {out: wire and n-well of M1} 1180 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -270 0 0 {name=l22 sig_type=std_logic lab=vss}
