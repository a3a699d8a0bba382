v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -80 120 80 {}
T {@symname} -110 -110 0 0 0.3 0.3 {}
T {@name} -110 85 0 0 0.2 0.2 {}
L 7 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=lm3 dir=out}
T {lm3} 115 -66 0 1 0.15 0.15 {}
L 7 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=lm2 dir=out}
T {lm2} 115 -46 0 1 0.15 0.15 {}
L 7 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=lm1 dir=out}
T {lm1} 115 -26 0 1 0.15 0.15 {}
L 7 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=l0 dir=out}
T {l0} 115 -6 0 1 0.15 0.15 {}
L 7 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=lp1 dir=out}
T {lp1} 115 14 0 1 0.15 0.15 {}
L 7 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=lp2 dir=out}
T {lp2} 115 34 0 1 0.15 0.15 {}
L 7 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=lp3 dir=out}
T {lp3} 115 54 0 1 0.15 0.15 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vcm dir=inout}
T {vcm} -115 -46 0 0 0.15 0.15 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=isrc dir=in}
T {isrc} -115 -66 0 0 0.15 0.15 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=isnk dir=in}
T {isnk} -115 -26 0 0 0.15 0.15 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
T {vdd} -115 -6 0 0 0.15 0.15 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.15 0.15 {}
