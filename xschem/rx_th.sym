v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 170 {}
T {@symname} -75 175 0 0 0.25 0.25 {}
T {@name} -75 -130 0 0 0.25 0.25 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
T {inp} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 7 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
T {outp} 75 -96 0 1 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
T {outn} 75 -66 0 1 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trk dir=in}
T {trk} -75 -36 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trkb dir=in}
T {trkb} -75 -6 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=eq dir=in}
T {eq} -75 24 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=eqb dir=in}
T {eqb} -75 54 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbt dir=in}
T {vbt} -75 84 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
T {vdd} -75 114 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=vss dir=inout}
T {vss} -75 144 0 0 0.2 0.2 {}
