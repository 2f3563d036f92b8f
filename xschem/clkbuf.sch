v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdig}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck}
C {opin.sym} -400 200 0 0 {name=p6 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdig}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdig}
T {drives one 3 um hv gate in 50 ps} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives one 3 um hv gate in 50 ps} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Vov near 0.25 V at vdig 1.08 V, 3x the keeper current at 0.94 V} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Vov near 0.25 V at vdig 1.08 V, 3x the keeper current at 0.94 V} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {long keeper, MN1 carries 3x its current at vdig 0.94 V, ss or sf, 3.6 V, -40 C} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MP2 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {long keeper, MN2 carries 3x its current at vdig 0.94 V, ss or sf, 3.6 V, -40 C} 60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 240 0 0 {name=MB1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 240 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 270 0 0 {name=l27 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {light load on the shifter node} 420 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l29 sig_type=std_logic lab=yb}
C {lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 740 270 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {light load on the shifter node} 780 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 240 0 0 {name=MB3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 210 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l34 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1100 270 0 0 {name=l35 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {slow rise, so ck rises after ckb has fallen and the master opens once the slave is shut} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=MB4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l37 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 240 0 0 {name=l38 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1460 270 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {fast fall of ck into the 27 master feet and the spine} 1500 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MB5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l42 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 510 0 0 {name=l43 sig_type=std_logic lab=yc}
C {lab_pin.sym} 20 480 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {ckb path, one stage more than ck} 60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 480 0 0 {name=MB6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l45 sig_type=std_logic lab=yc}
C {lab_pin.sym} 340 480 0 0 {name=l46 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 510 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l48 sig_type=std_logic lab=vss}
T {ckb path, one stage more than ck} 420 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MB7 w=16u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l50 sig_type=std_logic lab=yc}
C {lab_pin.sym} 740 510 0 0 {name=l51 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 740 480 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {fast rise of ckb, which opens the slaves} 780 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=MB8 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l53 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1060 480 0 0 {name=l54 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1100 510 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l56 sig_type=std_logic lab=vss}
T {fast fall of ckb ahead of the rise of ck} 1140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 480 0 0 {name=CW1 C=150f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l57 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1440 510 0 0 {name=l58 sig_type=std_logic lab=vss}
T {clock spine past 27 drivers and the latch, 1 mm} 1500 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CW2 C=150f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l59 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 0 750 0 0 {name=l60 sig_type=std_logic lab=vss}
T {inverse clock spine past the 27 drivers, 1 mm} 60 765 0 0 0.2 0.2 {}
