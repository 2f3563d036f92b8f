v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 470 {}
T {cell_array} -75 475 0 0 0.3 0.3 {}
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
B 5 -102.5 67.5 -97.5 72.5 {name=tu0 dir=inout}
T {tu0} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=tu1 dir=inout}
T {tu1} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=tu2 dir=inout}
T {tu2} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=tu3 dir=inout}
T {tu3} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=tu4 dir=inout}
T {tu4} -75 144 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=tu5 dir=inout}
T {tu5} -75 164 0 0 0.2 0.2 {}
L 7 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=tu6 dir=inout}
T {tu6} -75 184 0 0 0.2 0.2 {}
L 7 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=tu7 dir=inout}
T {tu7} -75 204 0 0 0.2 0.2 {}
L 7 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=tu8 dir=inout}
T {tu8} -75 224 0 0 0.2 0.2 {}
L 7 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=tu9 dir=inout}
T {tu9} -75 244 0 0 0.2 0.2 {}
L 7 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=tu10 dir=inout}
T {tu10} -75 264 0 0 0.2 0.2 {}
L 7 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=tu11 dir=inout}
T {tu11} -75 284 0 0 0.2 0.2 {}
L 7 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=tu12 dir=inout}
T {tu12} -75 304 0 0 0.2 0.2 {}
L 7 -100 330 -80 330 {}
B 5 -102.5 327.5 -97.5 332.5 {name=tu13 dir=inout}
T {tu13} -75 324 0 0 0.2 0.2 {}
L 7 -100 350 -80 350 {}
B 5 -102.5 347.5 -97.5 352.5 {name=tu14 dir=inout}
T {tu14} -75 344 0 0 0.2 0.2 {}
L 7 -100 370 -80 370 {}
B 5 -102.5 367.5 -97.5 372.5 {name=tb0 dir=inout}
T {tb0} -75 364 0 0 0.2 0.2 {}
L 7 -100 390 -80 390 {}
B 5 -102.5 387.5 -97.5 392.5 {name=tb1 dir=inout}
T {tb1} -75 384 0 0 0.2 0.2 {}
L 7 -100 410 -80 410 {}
B 5 -102.5 407.5 -97.5 412.5 {name=tb2 dir=inout}
T {tb2} -75 404 0 0 0.2 0.2 {}
L 7 -100 430 -80 430 {}
B 5 -102.5 427.5 -97.5 432.5 {name=tb3 dir=inout}
T {tb3} -75 424 0 0 0.2 0.2 {}
L 7 -100 450 -80 450 {}
B 5 -102.5 447.5 -97.5 452.5 {name=tsp dir=inout}
T {tsp} -75 444 0 0 0.2 0.2 {}
