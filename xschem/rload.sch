v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=l2 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=l3 lab=outp}
C {iopin.sym} -600 -280 0 0 {name=l4 lab=outn}
T {LOADS} -620 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rload_outp1 w=3u l=5.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -70 0 1 {name=l6 lab=midp}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rload_outp2 w=3u l=5.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l9 lab=midp}
C {lab_pin.sym} 0 130 0 1 {name=l10 lab=outp}
T {1 kOhm in two series segments, as drawn interdigitated with the outn segments} 100 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=Rload_outn1 w=3u l=5.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 400 -70 0 1 {name=l8 lab=midn}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rload_outn2 w=3u l=5.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l11 lab=midn}
C {lab_pin.sym} 400 130 0 1 {name=l12 lab=outn}
T {1 kOhm in two series segments, as drawn} 500 -110 0 0 0.25 0.25 {}
