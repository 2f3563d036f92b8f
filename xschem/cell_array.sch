v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=l2 lab=vbn}
C {ipin.sym} -600 -320 0 0 {name=l3 lab=vbc}
C {iopin.sym} -600 -280 0 0 {name=l4 lab=tu0}
C {iopin.sym} -600 -240 0 0 {name=l5 lab=tu1}
C {iopin.sym} -600 -200 0 0 {name=l6 lab=tu2}
C {iopin.sym} -600 -160 0 0 {name=l7 lab=tu3}
C {iopin.sym} -600 -120 0 0 {name=l8 lab=tu4}
C {iopin.sym} -600 -80 0 0 {name=l9 lab=tu5}
C {iopin.sym} -600 -40 0 0 {name=l10 lab=tu6}
C {iopin.sym} -600 0 0 0 {name=l11 lab=tu7}
C {iopin.sym} -600 40 0 0 {name=l12 lab=tu8}
C {iopin.sym} -600 80 0 0 {name=l13 lab=tu9}
C {iopin.sym} -600 120 0 0 {name=l14 lab=tu10}
C {iopin.sym} -600 160 0 0 {name=l15 lab=tu11}
C {iopin.sym} -600 200 0 0 {name=l16 lab=tu12}
C {iopin.sym} -600 240 0 0 {name=l17 lab=tu13}
C {iopin.sym} -600 280 0 0 {name=l18 lab=tu14}
C {iopin.sym} -600 320 0 0 {name=l19 lab=tb0}
C {iopin.sym} -600 360 0 0 {name=l20 lab=tb1}
C {iopin.sym} -600 400 0 0 {name=l21 lab=tb2}
C {iopin.sym} -600 440 0 0 {name=l22 lab=tb3}
C {iopin.sym} -600 480 0 0 {name=l23 lab=tsp}
T {UNITS} -620 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mcascode_unary[14:0] l=2u w=3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l24 lab=tu14,tu13,tu12,tu11,tu10,tu9,tu8,tu7,tu6,tu5,tu4,tu3,tu2,tu1,tu0}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=inner_u14,inner_u13,inner_u12,inner_u11,inner_u10,inner_u9,inner_u8,inner_u7,inner_u6,inner_u5,inner_u4,inner_u3,inner_u2,inner_u1,inner_u0}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} 20 -200 0 1 {name=l27 lab=vss}
T {Vov 0.25 V at 4 uA a unit, L for 0.5 GOhm at slow} 100 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=Msource_unary[14:0] l=2.5u w=2.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l28 lab=inner_u14,inner_u13,inner_u12,inner_u11,inner_u10,inner_u9,inner_u8,inner_u7,inner_u6,inner_u5,inner_u4,inner_u3,inner_u2,inner_u1,inner_u0}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 20 -60 0 1 {name=l31 lab=vss}
T {Vov 0.3 V at 4 uA a unit, area for 1.8% sigma a unit} 100 -90 0 0 0.25 0.25 {}
T {One instance of m units stands for each cell. The kit scales the mismatch of an instance by 1/sqrt(m), so a cell draws the spread of its units summed.} 0 -360 0 0 0.25 0.25 {}
T {The inner node of a cell is one net, strapped across the grid in layout.} 0 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=Mcascode_b3 l=2u w=3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l60 lab=tb3}
C {lab_pin.sym} 320 -170 0 1 {name=l61 lab=inner_b3}
C {lab_pin.sym} 280 -200 0 0 {name=l62 lab=vbc}
C {lab_pin.sym} 320 -200 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=Msource_b3 l=2.5u w=2.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l64 lab=inner_b3}
C {lab_pin.sym} 320 -30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 280 -60 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 320 -60 0 1 {name=l67 lab=vss}
T {8 units} 300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=Mcascode_b2 l=2u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l68 lab=tb2}
C {lab_pin.sym} 420 -170 0 1 {name=l69 lab=inner_b2}
C {lab_pin.sym} 380 -200 0 0 {name=l70 lab=vbc}
C {lab_pin.sym} 420 -200 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=Msource_b2 l=2.5u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l72 lab=inner_b2}
C {lab_pin.sym} 420 -30 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 380 -60 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 420 -60 0 1 {name=l75 lab=vss}
T {4 units} 400 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=Mcascode_b1 l=2u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l76 lab=tb1}
C {lab_pin.sym} 520 -170 0 1 {name=l77 lab=inner_b1}
C {lab_pin.sym} 480 -200 0 0 {name=l78 lab=vbc}
C {lab_pin.sym} 520 -200 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=Msource_b1 l=2.5u w=2.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l80 lab=inner_b1}
C {lab_pin.sym} 520 -30 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 480 -60 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 520 -60 0 1 {name=l83 lab=vss}
T {2 units} 500 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mcascode_single[1:0] l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l84 lab=tsp,tb0}
C {lab_pin.sym} 620 -170 0 1 {name=l85 lab=inner_sp,inner_b0}
C {lab_pin.sym} 580 -200 0 0 {name=l86 lab=vbc}
C {lab_pin.sym} 620 -200 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=Msource_single[1:0] l=2.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l88 lab=inner_sp,inner_b0}
C {lab_pin.sym} 620 -30 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 620 -60 0 1 {name=l91 lab=vss}
T {one unit each for the spare and the LSB} 600 -250 0 0 0.25 0.25 {}
T {DUMMY RING} 700 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=Mdummy_cascode l=2u w=3u ng=1 m=68 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 720 -170 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l35 lab=vss}
T {68 ring sites, unit cascode size} 800 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -60 0 0 {name=Mdummy_source l=2.5u w=2.5u ng=1 m=68 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 720 -30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 680 -60 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l39 lab=vss}
T {68 ring sites, unit source size} 800 -90 0 0 0.25 0.25 {}
T {The dummies carry no current, so one instance of m=68 each stands for the ring.} 700 20 0 0 0.25 0.25 {}
