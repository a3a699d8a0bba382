v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
T {@symname} -75 115 0 0 0.25 0.25 {}
T {@name} -75 -130 0 0 0.25 0.25 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
T {inp} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=refp dir=in}
T {refp} -75 -36 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=refn dir=in}
T {refn} -75 -6 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in}
T {clk} -75 24 0 0 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=q dir=out}
T {q} 75 -36 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=qb dir=out}
T {qb} 75 24 0 1 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
T {vdd} -75 54 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
T {vss} -75 84 0 0 0.2 0.2 {}
