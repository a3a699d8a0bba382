v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 110 {}
T {@symname} -55 115 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
T {inp} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
T {inn} -55 24 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=outp dir=out}
T {outp} 55 4 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=out}
T {outn} 55 24 0 1 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vcm dir=out}
T {vcm} 55 44 0 1 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ibias dir=inout}
T {ibias} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=pd dir=in}
T {pd} -55 64 0 0 0.2 0.2 {}
L 7 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=vdd dir=inout}
T {vdd} 55 64 0 1 0.2 0.2 {}
L 7 80 90 60 90 {}
B 5 77.5 87.5 82.5 92.5 {name=vss dir=inout}
T {vss} 55 84 0 1 0.2 0.2 {}
