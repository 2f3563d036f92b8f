v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=l2 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=l3 lab=iref}
C {opin.sym} -600 -280 0 0 {name=l4 lab=vbn}
C {opin.sym} -600 -240 0 0 {name=l5 lab=vbc}
C {opin.sym} -600 -200 0 0 {name=l6 lab=vdrv}
T {BIAS} -620 -460 0 0 0.25 0.25 {}
T {INPUT} -700 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -60 0 0 {name=Mdiode l=5u w=12.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -90 0 1 {name=l7 lab=iref}
C {lab_pin.sym} -680 -30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -720 -60 0 0 {name=l9 lab=iref}
C {lab_pin.sym} -680 -60 0 1 {name=l10 lab=vss}
T {Vov 0.3 V at 10 uA, 64 um2 for 0.5% sigma} -600 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -60 0 0 {name=Mcopy l=5u w=12.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l11 lab=mirror_gate}
C {lab_pin.sym} -380 -30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -420 -60 0 0 {name=l13 lab=iref}
C {lab_pin.sym} -380 -60 0 1 {name=l14 lab=vss}
T {copy of Mdiode, 10 uA into the PMOS mirror} -300 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -260 0 0 {name=Mmirror_diode l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l15 lab=mirror_gate}
C {lab_pin.sym} -380 -290 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -420 -260 0 0 {name=l17 lab=mirror_gate}
C {lab_pin.sym} -380 -260 0 1 {name=l18 lab=vdd}
T {Vov 0.5 V at 10 uA, long for low CLM} -300 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -260 0 0 {name=Mmirror_reference l=4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} -80 -290 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -120 -260 0 0 {name=l21 lab=mirror_gate}
C {lab_pin.sym} -80 -260 0 1 {name=l22 lab=vdd}
T {four Mmirror_diode, 40 uA into the reference} 0 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=Mmirror_cascode l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l23 lab=vbc}
C {lab_pin.sym} 220 -290 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 -260 0 0 {name=l25 lab=mirror_gate}
C {lab_pin.sym} 220 -260 0 1 {name=l26 lab=vdd}
T {equal to Mmirror_diode, 10 uA into Mcascode_bias so vbc settles in 0.5 us} 300 -290 0 0 0.25 0.25 {}
T {REFERENCE} -100 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -120 0 0 {name=Mreference_cascode l=2u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -150 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} -80 -90 0 1 {name=l28 lab=reference_drain}
C {lab_pin.sym} -120 -120 0 0 {name=l29 lab=vbc}
C {lab_pin.sym} -80 -120 0 1 {name=l30 lab=vss}
T {ten unit cascodes in width} 0 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -20 0 0 {name=Mreference l=2.5u w=25.14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -50 0 1 {name=l31 lab=reference_drain}
C {lab_pin.sym} -80 10 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -120 -20 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} -80 -20 0 1 {name=l34 lab=vss}
T {ten unit sources in width, trimmed so a unit carries 4.00 uA at tt} 0 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=Mcascode_bias l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l35 lab=vbc}
C {lab_pin.sym} 220 10 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 180 -20 0 0 {name=l37 lab=vbc}
C {lab_pin.sym} 220 -20 0 1 {name=l38 lab=vss}
T {W/L 0.33 leaves the unit sources 0.2 V above Vdsat} 300 -50 0 0 0.25 0.25 {}
T {DRIVER RAIL} 1200 -300 0 0 0.25 0.25 {}
T {vdrv is set from a replica of the lowest output, not from vdd, so the switch gates and tails ride down with the outputs when the load resistors are high and the devices are fast and hot.} 1100 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -220 0 0 {name=Rreplica w=1u l=700u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -250 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1200 -190 0 1 {name=l56 lab=replica}
T {185 kOhm at 4 uA drops 0.68 of the full-scale output drop. Narrow to save area, the kit's res corners move the sheet resistance only.} 1300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=Mreplica_cascode l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l57 lab=replica}
C {lab_pin.sym} 1220 -70 0 1 {name=l58 lab=replica_drain}
C {lab_pin.sym} 1180 -100 0 0 {name=l59 lab=vbc}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 lab=vss}
T {unit cascode} 1300 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 20 0 0 {name=Mreplica_source l=2.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 1 {name=l61 lab=replica_drain}
C {lab_pin.sym} 1220 50 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1180 20 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 1220 20 0 1 {name=l64 lab=vss}
T {one unit, 1/272 of the largest output current} 1300 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=Mgate_source l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l65 lab=gate}
C {lab_pin.sym} 1820 -250 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1780 -220 0 0 {name=l67 lab=mirror_gate}
C {lab_pin.sym} 1820 -220 0 1 {name=l68 lab=vdd}
T {4 uA, runs into triode near vdd at tt and slow, so vdrv then sits one follower Vgs below vdd as before} 1900 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=Mshift l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 -130 0 1 {name=l70 lab=gate}
C {lab_pin.sym} 1780 -100 0 0 {name=l71 lab=replica}
C {lab_pin.sym} 1820 -100 0 1 {name=l72 lab=gate}
T {lifts the replica by about 0.1 V more than the follower's Vgs, in its own n-well} 1900 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 20 0 0 {name=Mfollower l=0.5u w=300u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -10 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 50 0 1 {name=l40 lab=vdrv}
C {lab_pin.sym} 1780 20 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 1820 20 0 1 {name=l42 lab=vdrv}
T {wide so Vgs moves about 0.1 V from idle to 0.4 mA of driver load; body on vdrv in the isolated p-well below, because with the body on vss the rail would need a gate above vdd} 1900 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=Cgate model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2400 -70 0 1 {name=l77 lab=gate}
T {1 pF to vdd holds the follower gate when the rail droops, so the follower answers with its full Vgs, and lifts the gate with the supply at power-up} 2500 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 1800 200 0 0 {name=Dfollower_well model=isolbox l=40u w=30u spiceprefix=X}
C {lab_pin.sym} 1800 140 0 1 {name=l73 lab=vdrv}
C {lab_pin.sym} 1800 200 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1800 260 0 1 {name=l75 lab=vss}
T {isolated p-well of Mfollower with its n ring on vdd} 1900 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=Mfollower_sink l=2.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=vdrv}
C {lab_pin.sym} 1220 230 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1220 200 0 1 {name=l46 lab=vss}
T {four unit sources, 16 uA holds the follower on when the drivers idle} 1300 170 0 0 0.25 0.25 {}
T {DECOUPLING} -400 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 160 0 0 {name=Cvbn model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -200 130 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} -200 190 0 1 {name=l48 lab=vss}
T {4 pF with the unit gates holds vbn against tail kicks} -100 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=Cvbc model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l49 lab=vbc}
C {lab_pin.sym} 300 190 0 1 {name=l50 lab=vss}
T {1 pF, vbc is a 40 kOhm node that must settle within the reset time} 400 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=Cvdrv model=cap_cmim w=52u l=52u m=4 spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l51 lab=vdrv}
C {lab_pin.sym} 800 190 0 1 {name=l52 lab=vss}
T {16 pF of MIM, stacked over Mdecouple in one 104u x 104u footprint (10,800 um2)} 900 150 0 0 0.25 0.25 {}
T {120 x 10u x 8.6u fill the MIM footprint (10,320 um2, 46 pF), for the droop at 3.6 V and 105 C} 900 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=Mdecouple l=8.6u w=10u ng=1 m=120 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l80 lab=vdrv}
C {lab_pin.sym} 820 300 0 1 {name=l81 lab=vss}
T {38 pF of inverted gate under the MIM. The 54 pF in all hold a full-scale step within about 8.5 mV at fast, leaving room for the drawn rail.} 900 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 160 0 0 {name=Cwire_vdrv model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l53 lab=vdrv}
C {lab_pin.sym} 1300 190 0 1 {name=l54 lab=vss}
T {rail to 27 drivers, about 1 mm} 1400 150 0 0 0.25 0.25 {}
