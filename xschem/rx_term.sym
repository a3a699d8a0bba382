v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 170 {}
T {@symname} -55 175 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=inout}
T {inp} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=inout}
T {inn} -55 24 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=ctap dir=inout}
T {ctap} 55 4 0 1 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code0 dir=in}
T {code0} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=code1 dir=in}
T {code1} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=code2 dir=in}
T {code2} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=code3 dir=in}
T {code3} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=code4 dir=in}
T {code4} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=code5 dir=in}
T {code5} -55 144 0 0 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 24 0 1 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 44 0 1 0.2 0.2 {}
