v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdig}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=inn}
C {opin.sym} -400 280 0 0 {name=p8 lab=op}
C {opin.sym} -400 320 0 0 {name=p9 lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdig}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdig}
T {one hv gate load, static in use} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MI2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {one hv gate load, static in use} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=ML1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=enx}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {4x the keeper current at vdig 1.0 V, ss or sf, 3.6 V, -40 C} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=ML2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4x the keeper current at vdig 1.0 V, ss or sf, 3.6 V, -40 C} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=ML3 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=enx}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {long keeper, a quarter of the pull-down current at vdd 3.6 V} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=ML4 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=enx}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=enh}
C {lab_pin.sym} 20 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {long keeper, a quarter of the pull-down current at vdd 3.6 V} 60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 240 0 0 {name=MT w=2.5u l=2.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l25 sig_type=std_logic lab=foot}
C {lab_pin.sym} 340 240 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 270 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {eight array units, 32 uA tail} 420 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MS w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=enh}
C {lab_pin.sym} 740 270 0 0 {name=l31 sig_type=std_logic lab=foot}
C {lab_pin.sym} 740 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {under 20 mV drop at 32 uA, off when en is low} 780 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 240 0 0 {name=M1 w=28u l=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 210 0 0 {name=l33 sig_type=std_logic lab=on}
C {lab_pin.sym} 1060 240 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1100 270 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {l = 0.65u holds the 3 nm length spread under 1 mV at fast, 18 um2 for 2.3 mV} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=M2 w=28u l=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l37 sig_type=std_logic lab=op}
C {lab_pin.sym} 1420 240 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 270 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {l = 0.65u holds the 3 nm length spread under 1 mV at fast, 18 um2 for 2.3 mV} 1500 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R1 w=0.5u l=108u body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 510 0 0 {name=l42 sig_type=std_logic lab=on}
T {56 kOhm, 0.9 V drop at 16 uA, gain near 12} 60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 480 0 0 {name=R2 w=0.5u l=108u body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 450 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 510 0 0 {name=l44 sig_type=std_logic lab=op}
T {56 kOhm, 0.9 V drop at 16 uA, gain near 12} 420 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=CW1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l45 sig_type=std_logic lab=op}
C {lab_pin.sym} 720 510 0 0 {name=l46 sig_type=std_logic lab=vss}
T {route to the latch, 50 um} 780 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 480 0 0 {name=CW2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l47 sig_type=std_logic lab=on}
C {lab_pin.sym} 1080 510 0 0 {name=l48 sig_type=std_logic lab=vss}
T {route to the latch, 50 um} 1140 525 0 0 0.2 0.2 {}
