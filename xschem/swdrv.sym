v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wsw=@wsw"
template="name=x1 wsw=4u"
}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 220 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vdrv dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=ck dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ckb dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=d dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=db dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=tail dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=outp dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=outn dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vdrv} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {ck} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {ckb} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {d} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {db} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {tail} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {outp} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {outn} -75 174 0 0 0.2 0.2 {}
