v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=l2 lab=vbn}
C {ipin.sym} -600 -320 0 0 {name=l3 lab=vbc}
C {iopin.sym} -600 -280 0 0 {name=l4 lab=tc0}
C {iopin.sym} -600 -240 0 0 {name=l5 lab=tc1}
C {iopin.sym} -600 -200 0 0 {name=l6 lab=tc2}
C {iopin.sym} -600 -160 0 0 {name=l7 lab=tc3}
C {iopin.sym} -600 -120 0 0 {name=l8 lab=tc4}
C {iopin.sym} -600 -80 0 0 {name=l9 lab=tc5}
C {iopin.sym} -600 -40 0 0 {name=l10 lab=tc6}
T {BIT SOURCES} -620 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mcascode0 l=2u w=0.38u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=tc0}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=inner0}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=vbc}
C {lab_pin.sym} 20 -200 0 1 {name=l14 lab=vss}
T {one unit, 0.38u/2u each} 100 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=Msource0 l=8u w=1.04u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l15 lab=inner0}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 20 -60 0 1 {name=l18 lab=vss}
T {1.04u/8u at unit Vov, 0.5 uA with 1.6% sigma} 100 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=Mcascode1 l=2u w=0.38u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l19 lab=tc1}
C {lab_pin.sym} 320 -170 0 1 {name=l20 lab=inner1}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=vbc}
C {lab_pin.sym} 320 -200 0 1 {name=l22 lab=vss}
T {2 units, 0.38u/2u each} 400 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=Msource1 l=8u w=1.04u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l23 lab=inner1}
C {lab_pin.sym} 320 -30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 280 -60 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 320 -60 0 1 {name=l26 lab=vss}
T {2 units of 1.04u/8u, 0.5 uA each} 400 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mcascode2 l=2u w=0.38u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l27 lab=tc2}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=inner2}
C {lab_pin.sym} 580 -200 0 0 {name=l29 lab=vbc}
C {lab_pin.sym} 620 -200 0 1 {name=l30 lab=vss}
T {4 units, 0.38u/2u each} 700 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=Msource2 l=8u w=1.04u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l31 lab=inner2}
C {lab_pin.sym} 620 -30 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 620 -60 0 1 {name=l34 lab=vss}
T {4 units of 1.04u/8u, 0.5 uA each} 700 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=Mcascode3 l=2u w=0.38u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l35 lab=tc3}
C {lab_pin.sym} 920 -170 0 1 {name=l36 lab=inner3}
C {lab_pin.sym} 880 -200 0 0 {name=l37 lab=vbc}
C {lab_pin.sym} 920 -200 0 1 {name=l38 lab=vss}
T {8 units, 0.38u/2u each} 1000 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -60 0 0 {name=Msource3 l=8u w=1.04u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l39 lab=inner3}
C {lab_pin.sym} 920 -30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 880 -60 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 920 -60 0 1 {name=l42 lab=vss}
T {8 units of 1.04u/8u, 0.5 uA each} 1000 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=Mcascode4 l=2u w=0.38u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l43 lab=tc4}
C {lab_pin.sym} 1220 -170 0 1 {name=l44 lab=inner4}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=vbc}
C {lab_pin.sym} 1220 -200 0 1 {name=l46 lab=vss}
T {16 units, 0.38u/2u each} 1300 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=Msource4 l=8u w=1.04u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l47 lab=inner4}
C {lab_pin.sym} 1220 -30 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1180 -60 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 1220 -60 0 1 {name=l50 lab=vss}
T {16 units of 1.04u/8u, 0.5 uA each} 1300 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=Mcascode5 l=2u w=0.38u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l51 lab=tc5}
C {lab_pin.sym} 1520 -170 0 1 {name=l52 lab=inner5}
C {lab_pin.sym} 1480 -200 0 0 {name=l53 lab=vbc}
C {lab_pin.sym} 1520 -200 0 1 {name=l54 lab=vss}
T {32 units, 0.38u/2u each} 1600 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -60 0 0 {name=Msource5 l=8u w=1.04u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l55 lab=inner5}
C {lab_pin.sym} 1520 -30 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1480 -60 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1520 -60 0 1 {name=l58 lab=vss}
T {32 units of 1.04u/8u, 0.5 uA each} 1600 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=Mcascode6 l=2u w=0.38u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l59 lab=tc6}
C {lab_pin.sym} 1820 -170 0 1 {name=l60 lab=inner6}
C {lab_pin.sym} 1780 -200 0 0 {name=l61 lab=vbc}
C {lab_pin.sym} 1820 -200 0 1 {name=l62 lab=vss}
T {64 units, 0.38u/2u each} 1900 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=Msource6 l=8u w=1.04u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 1 {name=l63 lab=inner6}
C {lab_pin.sym} 1820 -30 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1780 -60 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1820 -60 0 1 {name=l66 lab=vss}
T {64 units of 1.04u/8u, 0.5 uA each} 1900 -90 0 0 0.25 0.25 {}
T {Each bit is drawn as separate units, one instance of m units stands for it so that LVS compares units. The kit scales the mismatch of an instance by 1/sqrt(m), so a bit draws the spread of its units summed.} 0 -360 0 0 0.25 0.25 {}
T {The cascode is 0.38u, the narrowest width near 0.375u that the layout generator draws.} 0 -330 0 0 0.25 0.25 {}
T {DUMMIES} 2100 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=Mdummy_cascode l=2u w=0.38u ng=1 m=53 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2120 -170 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2080 -200 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2120 -200 0 1 {name=l72 lab=vss}
T {52 ring sites and the dummy unit of the core} 2200 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -60 0 0 {name=Mdummy_source l=8u w=1.04u ng=1 m=53 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2120 -30 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2080 -60 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2120 -60 0 1 {name=l76 lab=vss}
T {The dummies carry no current, so one instance of m=53 each stands for them.} 2100 20 0 0 0.25 0.25 {}
