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
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rload_outp w=3u l=11.31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -70 0 1 {name=l6 lab=outp}
T {1 kOhm, 0.39% pair sigma, 0.36 mA/um at 1.09 mA} 100 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=Rload_outn w=3u l=11.31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 400 -70 0 1 {name=l8 lab=outn}
T {1 kOhm, 0.39% pair sigma, 0.36 mA/um at 1.09 mA} 500 -110 0 0 0.25 0.25 {}
