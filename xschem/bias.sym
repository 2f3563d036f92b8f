v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 130 {}
T {bias} -75 135 0 0 0.3 0.3 {}
T {@name} -75 -30 0 0 0.25 0.25 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
T {vss} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=iref dir=inout}
T {iref} -75 44 0 0 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vbn dir=out}
T {vbn} 75 64 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=vbc dir=out}
T {vbc} 75 84 0 1 0.2 0.2 {}
L 7 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=vdrv dir=out}
T {vdrv} 75 104 0 1 0.2 0.2 {}
