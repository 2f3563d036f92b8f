v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdrv}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ckb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=d}
C {ipin.sym} -400 240 0 0 {name=p7 lab=db}
C {iopin.sym} -400 280 0 0 {name=p8 lab=tail}
C {iopin.sym} -400 320 0 0 {name=p9 lab=outp}
C {iopin.sym} -400 360 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MM1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mt}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {4x the keeper current and 6 mV Vth sigma at vdig 1.0 V, ss or sf, 3.6 V, -40 C} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MM2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=m}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=mt}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4x the keeper current and 6 mV Vth sigma at vdig 1.0 V, ss or sf, 3.6 V, -40 C} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MM3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=mt}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clock foot wider than the write pair, so the write device keeps its gate drive} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MM4 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=m}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {long keeper, a quarter of the write current at vdd 3.6 V} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MM5 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=m}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {long keeper, a quarter of the write current at vdd 3.6 V} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MM6 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=mk}
C {lab_pin.sym} 20 240 0 0 {name=l24 sig_type=std_logic lab=vss}
T {holds the low side while ck is low} 60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 240 0 0 {name=MM7 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 340 240 0 0 {name=l26 sig_type=std_logic lab=mb}
C {lab_pin.sym} 380 270 0 0 {name=l27 sig_type=std_logic lab=mk}
C {lab_pin.sym} 380 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {holds the low side while ck is low} 420 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MM8 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l29 sig_type=std_logic lab=mk}
C {lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 740 270 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {keeper foot, off while ck is high so the write meets the PMOS alone} 780 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 240 0 0 {name=MS1 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 210 0 0 {name=l33 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 240 0 0 {name=l34 sig_type=std_logic lab=m}
C {lab_pin.sym} 1100 270 0 0 {name=l35 sig_type=std_logic lab=st}
C {lab_pin.sym} 1100 240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {full vdd drive, narrow so that a master flip puts little channel charge on the held slave} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=MS2 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 1420 240 0 0 {name=l38 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1460 270 0 0 {name=l39 sig_type=std_logic lab=st}
C {lab_pin.sym} 1460 240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {full vdd drive, narrow so that a master flip puts little channel charge on the held slave} 1500 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MS3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l41 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 480 0 0 {name=l42 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 510 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {clock foot, twice one input} 60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 480 0 0 {name=MS4 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l46 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 510 0 0 {name=l47 sig_type=std_logic lab=sb}
C {lab_pin.sym} 380 480 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {minimum keeper, the pull-down wins by 3x} 420 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MS5 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l50 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 510 0 0 {name=l51 sig_type=std_logic lab=s}
C {lab_pin.sym} 740 480 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {minimum keeper, the pull-down wins by 3x} 780 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=MS6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 480 0 0 {name=l54 sig_type=std_logic lab=s}
C {lab_pin.sym} 1100 510 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l56 sig_type=std_logic lab=vss}
T {holds the low side while ck is high, off when written} 1140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=MS7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} 1420 480 0 0 {name=l58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1460 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 480 0 0 {name=l60 sig_type=std_logic lab=vss}
T {holds the low side while ck is high, off when written} 1500 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MO1 w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l61 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -20 720 0 0 {name=l62 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 750 0 0 {name=l63 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 720 0 0 {name=l64 sig_type=std_logic lab=vdrv}
T {fast rise of the gate that turns on} 60 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 720 0 0 {name=MO2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 0 {name=l65 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 720 0 0 {name=l66 sig_type=std_logic lab=sb}
C {lab_pin.sym} 380 750 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {slow fall so the gates cross high} 420 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 720 0 0 {name=MO3 w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l69 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 700 720 0 0 {name=l70 sig_type=std_logic lab=s}
C {lab_pin.sym} 740 750 0 0 {name=l71 sig_type=std_logic lab=gn}
C {lab_pin.sym} 740 720 0 0 {name=l72 sig_type=std_logic lab=vdrv}
T {fast rise of the gate that turns on} 780 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 720 0 0 {name=MO4 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 720 0 0 {name=l74 sig_type=std_logic lab=s}
C {lab_pin.sym} 1100 750 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l76 sig_type=std_logic lab=vss}
T {slow fall so the gates cross high} 1140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 720 0 0 {name=MW1 w='wsw' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 720 0 0 {name=l78 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1460 750 0 0 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 720 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wsw at 16 uA/um keeps the tail near 1.1 V at slow} 1500 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MW2 w='wsw' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 960 0 0 {name=l82 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 990 0 0 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 960 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wsw at 16 uA/um keeps the tail near 1.1 V at slow} 60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 960 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 930 0 0 {name=l85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 360 990 0 0 {name=l86 sig_type=std_logic lab=vss}
T {switch gate wire, 30 um of metal 2} 420 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 960 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l87 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 990 0 0 {name=l88 sig_type=std_logic lab=vss}
T {switch gate wire, 30 um of metal 2} 780 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 960 0 0 {name=CW3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 930 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 990 0 0 {name=l90 sig_type=std_logic lab=vss}
T {drain stub to the output bus} 1140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 960 0 0 {name=CW4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 930 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 990 0 0 {name=l92 sig_type=std_logic lab=vss}
T {drain stub to the output bus} 1500 1005 0 0 0.2 0.2 {}
