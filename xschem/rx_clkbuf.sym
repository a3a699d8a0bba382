v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -215 80 425 {}
T {@symname} -75 430 0 0 0.25 0.25 {}
T {@name} -75 -235 0 0 0.25 0.25 {}
L 7 -100 -195 -80 -195 {}
B 5 -102.5 -197.5 -97.5 -192.5 {name=clk0 dir=in}
T {clk0} -75 -201 0 0 0.2 0.2 {}
L 7 -100 -165 -80 -165 {}
B 5 -102.5 -167.5 -97.5 -162.5 {name=clk1 dir=in}
T {clk1} -75 -171 0 0 0.2 0.2 {}
L 7 -100 -135 -80 -135 {}
B 5 -102.5 -137.5 -97.5 -132.5 {name=clk2 dir=in}
T {clk2} -75 -141 0 0 0.2 0.2 {}
L 7 -100 -105 -80 -105 {}
B 5 -102.5 -107.5 -97.5 -102.5 {name=clk3 dir=in}
T {clk3} -75 -111 0 0 0.2 0.2 {}
L 7 -100 -75 -80 -75 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=pd dir=in}
T {pd} -75 -81 0 0 0.2 0.2 {}
L 7 100 -195 80 -195 {}
B 5 97.5 -197.5 102.5 -192.5 {name=trk0 dir=out}
T {trk0} 75 -201 0 1 0.2 0.2 {}
L 7 100 -165 80 -165 {}
B 5 97.5 -167.5 102.5 -162.5 {name=trk1 dir=out}
T {trk1} 75 -171 0 1 0.2 0.2 {}
L 7 100 -135 80 -135 {}
B 5 97.5 -137.5 102.5 -132.5 {name=trk2 dir=out}
T {trk2} 75 -141 0 1 0.2 0.2 {}
L 7 100 -105 80 -105 {}
B 5 97.5 -107.5 102.5 -102.5 {name=trk3 dir=out}
T {trk3} 75 -111 0 1 0.2 0.2 {}
L 7 100 -75 80 -75 {}
B 5 97.5 -77.5 102.5 -72.5 {name=trkb0 dir=out}
T {trkb0} 75 -81 0 1 0.2 0.2 {}
L 7 100 -45 80 -45 {}
B 5 97.5 -47.5 102.5 -42.5 {name=trkb1 dir=out}
T {trkb1} 75 -51 0 1 0.2 0.2 {}
L 7 100 -15 80 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=trkb2 dir=out}
T {trkb2} 75 -21 0 1 0.2 0.2 {}
L 7 100 15 80 15 {}
B 5 97.5 12.5 102.5 17.5 {name=trkb3 dir=out}
T {trkb3} 75 9 0 1 0.2 0.2 {}
L 7 100 45 80 45 {}
B 5 97.5 42.5 102.5 47.5 {name=cmp0 dir=out}
T {cmp0} 75 39 0 1 0.2 0.2 {}
L 7 100 75 80 75 {}
B 5 97.5 72.5 102.5 77.5 {name=cmp1 dir=out}
T {cmp1} 75 69 0 1 0.2 0.2 {}
L 7 100 105 80 105 {}
B 5 97.5 102.5 102.5 107.5 {name=cmp2 dir=out}
T {cmp2} 75 99 0 1 0.2 0.2 {}
L 7 100 135 80 135 {}
B 5 97.5 132.5 102.5 137.5 {name=cmp3 dir=out}
T {cmp3} 75 129 0 1 0.2 0.2 {}
L 7 100 165 80 165 {}
B 5 97.5 162.5 102.5 167.5 {name=clk250 dir=out}
T {clk250} 75 159 0 1 0.2 0.2 {}
L 7 100 195 80 195 {}
B 5 97.5 192.5 102.5 197.5 {name=eq0 dir=out}
T {eq0} 75 189 0 1 0.2 0.2 {}
L 7 100 225 80 225 {}
B 5 97.5 222.5 102.5 227.5 {name=eq1 dir=out}
T {eq1} 75 219 0 1 0.2 0.2 {}
L 7 100 255 80 255 {}
B 5 97.5 252.5 102.5 257.5 {name=eq2 dir=out}
T {eq2} 75 249 0 1 0.2 0.2 {}
L 7 100 285 80 285 {}
B 5 97.5 282.5 102.5 287.5 {name=eq3 dir=out}
T {eq3} 75 279 0 1 0.2 0.2 {}
L 7 100 315 80 315 {}
B 5 97.5 312.5 102.5 317.5 {name=eqb0 dir=out}
T {eqb0} 75 309 0 1 0.2 0.2 {}
L 7 100 345 80 345 {}
B 5 97.5 342.5 102.5 347.5 {name=eqb1 dir=out}
T {eqb1} 75 339 0 1 0.2 0.2 {}
L 7 100 375 80 375 {}
B 5 97.5 372.5 102.5 377.5 {name=eqb2 dir=out}
T {eqb2} 75 369 0 1 0.2 0.2 {}
L 7 100 405 80 405 {}
B 5 97.5 402.5 102.5 407.5 {name=eqb3 dir=out}
T {eqb3} 75 399 0 1 0.2 0.2 {}
L 7 -100 -45 -80 -45 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=vdd dir=inout}
T {vdd} -75 -51 0 0 0.2 0.2 {}
L 7 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=vss dir=inout}
T {vss} -75 -21 0 0 0.2 0.2 {}
