v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 210 {}
T {caldac_array} -75 215 0 0 0.3 0.3 {}
T {@name} -75 -30 0 0 0.25 0.25 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vss dir=inout}
T {vss} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbn dir=in}
T {vbn} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbc dir=in}
T {vbc} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=tc0 dir=inout}
T {tc0} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=tc1 dir=inout}
T {tc1} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=tc2 dir=inout}
T {tc2} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=tc3 dir=inout}
T {tc3} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=tc4 dir=inout}
T {tc4} -75 144 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=tc5 dir=inout}
T {tc5} -75 164 0 0 0.2 0.2 {}
L 7 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=tc6 dir=inout}
T {tc6} -75 184 0 0 0.2 0.2 {}
