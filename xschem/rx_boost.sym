v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 80 {}
T {@symname} -75 85 0 0 0.25 0.25 {}
T {@name} -75 -70 0 0 0.25 0.25 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pd dir=in}
T {pd} -75 -36 0 0 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbt dir=out}
T {vbt} 75 -36 0 1 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vdd dir=inout}
T {vdd} -75 24 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
T {vss} -75 54 0 0 0.2 0.2 {}
