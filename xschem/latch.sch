v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdig}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck}
C {ipin.sym} -400 160 0 0 {name=p8 lab=en}
C {ipin.sym} -400 200 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 240 0 0 {name=p6 lab=inn}
C {opin.sym} -400 280 0 0 {name=p7 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=lt}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {foot, sets the initial integration current} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=lt}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 um2, 7 mV sigma, divided by the preamp gain} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=lt}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 um2, 7 mV sigma, divided by the preamp gain} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {regeneration, half the input width} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {regeneration, half the input width} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {regeneration, balanced with M3} 60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 240 0 0 {name=M6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 240 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 270 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {regeneration, balanced with M4} 420 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=M7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 740 270 0 0 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reset within 2 ns} 780 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 240 0 0 {name=M8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 210 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l34 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 1100 270 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {reset within 2 ns} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 240 0 0 {name=M9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l38 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 1460 270 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1460 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {reset of the inner node clears memory} 1500 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M10 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l42 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 20 510 0 0 {name=l43 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 480 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {reset of the inner node clears memory} 60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 480 0 0 {name=MI1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 510 0 0 {name=l47 sig_type=std_logic lab=ia}
C {lab_pin.sym} 380 480 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {isolates a from the state of the SR latch} 420 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MI2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l49 sig_type=std_logic lab=ia}
C {lab_pin.sym} 700 480 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 510 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 480 0 0 {name=l52 sig_type=std_logic lab=vss}
T {isolates a from the state of the SR latch} 780 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 480 0 0 {name=MI3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 480 0 0 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 510 0 0 {name=l55 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1100 480 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {isolates b from the state of the SR latch} 1140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=MI4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l57 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 480 0 0 {name=l58 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 480 0 0 {name=l60 sig_type=std_logic lab=vss}
T {isolates b from the state of the SR latch} 1500 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l62 sig_type=std_logic lab=ia}
C {lab_pin.sym} 20 750 0 0 {name=l63 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {NOR stack of two, twice the width} 60 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 720 0 0 {name=MA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 0 {name=l65 sig_type=std_logic lab=na}
C {lab_pin.sym} 340 720 0 0 {name=l66 sig_type=std_logic lab=qs}
C {lab_pin.sym} 380 750 0 0 {name=l67 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 380 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {NOR stack of two, twice the width} 420 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 720 0 0 {name=MA3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l69 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 700 720 0 0 {name=l70 sig_type=std_logic lab=ia}
C {lab_pin.sym} 740 750 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 720 0 0 {name=l72 sig_type=std_logic lab=vss}
T {set, minimum} 780 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 720 0 0 {name=MA4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l73 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 1060 720 0 0 {name=l74 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1100 750 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l76 sig_type=std_logic lab=vss}
T {hold, minimum} 1140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 720 0 0 {name=MB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l78 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1460 750 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 720 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {NOR stack of two, twice the width} 1500 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 960 0 0 {name=l82 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 20 990 0 0 {name=l83 sig_type=std_logic lab=qs}
C {lab_pin.sym} 20 960 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {NOR stack of two, twice the width} 60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 960 0 0 {name=MB3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l85 sig_type=std_logic lab=qs}
C {lab_pin.sym} 340 960 0 0 {name=l86 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 990 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l88 sig_type=std_logic lab=vss}
T {reset, minimum} 420 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 960 0 0 {name=MB4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l89 sig_type=std_logic lab=qs}
C {lab_pin.sym} 700 960 0 0 {name=l90 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 740 990 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 960 0 0 {name=l92 sig_type=std_logic lab=vss}
T {hold, minimum} 780 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 960 0 0 {name=MD1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 0 {name=l93 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1060 960 0 0 {name=l94 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 1100 990 0 0 {name=l95 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 960 0 0 {name=l96 sig_type=std_logic lab=vdig}
T {thick oxide takes the vdd swing, wide for 1.08 V drive} 1140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 960 0 0 {name=MD2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 960 0 0 {name=l98 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 1460 990 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 960 0 0 {name=l100 sig_type=std_logic lab=vss}
T {full vdd drive, minimum} 1500 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l101 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 1230 0 0 {name=l102 sig_type=std_logic lab=vss}
T {latch to SR route} 60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1200 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l103 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 1230 0 0 {name=l104 sig_type=std_logic lab=vss}
T {latch to SR route} 420 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 1230 0 0 {name=l106 sig_type=std_logic lab=vss}
T {route to the logic, 100 um} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=ME1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l300 sig_type=std_logic lab=vdig}
C {lab_pin.sym} -20 1440 0 0 {name=l301 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1470 0 0 {name=l302 sig_type=std_logic lab=enn}
C {lab_pin.sym} 20 1440 0 0 {name=l303 sig_type=std_logic lab=vdig}
T {one hv gate load} 60 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1440 0 0 {name=ME2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1410 0 0 {name=l304 sig_type=std_logic lab=enn}
C {lab_pin.sym} 340 1440 0 0 {name=l305 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 1470 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1440 0 0 {name=l307 sig_type=std_logic lab=vss}
T {one hv gate load} 420 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1440 0 0 {name=ME3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 0 {name=l308 sig_type=std_logic lab=ex}
C {lab_pin.sym} 700 1440 0 0 {name=l309 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 1470 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1440 0 0 {name=l311 sig_type=std_logic lab=vss}
T {4x the keeper current at vdig 1.0 V, ss or sf, 3.6 V, -40 C} 780 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1440 0 0 {name=ME4 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 0 {name=l312 sig_type=std_logic lab=ey}
C {lab_pin.sym} 1060 1440 0 0 {name=l313 sig_type=std_logic lab=enn}
C {lab_pin.sym} 1100 1470 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l315 sig_type=std_logic lab=vss}
T {4x the keeper current at vdig 1.0 V, ss or sf, 3.6 V, -40 C} 1140 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1440 0 0 {name=ME5 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1440 0 0 {name=l317 sig_type=std_logic lab=ey}
C {lab_pin.sym} 1460 1470 0 0 {name=l318 sig_type=std_logic lab=ex}
C {lab_pin.sym} 1460 1440 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {long keeper, a quarter of the pull-down current at vdd 3.6 V} 1500 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=ME6 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l321 sig_type=std_logic lab=ex}
C {lab_pin.sym} 20 1710 0 0 {name=l322 sig_type=std_logic lab=ey}
C {lab_pin.sym} 20 1680 0 0 {name=l323 sig_type=std_logic lab=vdd}
T {long keeper, a quarter of the pull-down current at vdd 3.6 V} 60 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1680 0 0 {name=MG1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1650 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1680 0 0 {name=l325 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 1710 0 0 {name=l326 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 1680 0 0 {name=l327 sig_type=std_logic lab=vdd}
T {clock gate, one ck load} 420 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1680 0 0 {name=MG2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1680 0 0 {name=l329 sig_type=std_logic lab=ey}
C {lab_pin.sym} 740 1710 0 0 {name=l330 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 740 1680 0 0 {name=l331 sig_type=std_logic lab=vdd}
T {holds ckn high while disabled} 780 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1680 0 0 {name=MG3 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1650 0 0 {name=l332 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1060 1680 0 0 {name=l333 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 1710 0 0 {name=l334 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1100 1680 0 0 {name=l335 sig_type=std_logic lab=vss}
T {stack of two, about as fast as MG1} 1140 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1680 0 0 {name=MG4 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 0 {name=l336 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1420 1680 0 0 {name=l337 sig_type=std_logic lab=ey}
C {lab_pin.sym} 1460 1710 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1680 0 0 {name=l339 sig_type=std_logic lab=vss}
T {stack of two, about as fast as MG1} 1500 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MG5 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l341 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 1950 0 0 {name=l342 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 20 1920 0 0 {name=l343 sig_type=std_logic lab=vdd}
T {drives the foot and the four resets} 60 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1920 0 0 {name=MG6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1890 0 0 {name=l344 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 340 1920 0 0 {name=l345 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 1950 0 0 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1920 0 0 {name=l347 sig_type=std_logic lab=vss}
T {drives the foot and the four resets} 420 1965 0 0 0.2 0.2 {}
