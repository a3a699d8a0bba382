v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -90 120 90 {}
T {@symname} -110 -120 0 0 0.3 0.3 {}
T {@name} -110 95 0 0 0.2 0.2 {}
L 7 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=iref dir=in}
T {iref} -115 -76 0 0 0.15 0.15 {}
L 7 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=code0 dir=in}
T {code0} -115 -56 0 0 0.15 0.15 {}
L 7 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=code1 dir=in}
T {code1} -115 -36 0 0 0.15 0.15 {}
L 7 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=code2 dir=in}
T {code2} -115 -16 0 0 0.15 0.15 {}
L 7 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=code3 dir=in}
T {code3} -115 4 0 0 0.15 0.15 {}
L 7 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=code4 dir=in}
T {code4} -115 24 0 0 0.15 0.15 {}
L 7 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=code5 dir=in}
T {code5} -115 44 0 0 0.15 0.15 {}
L 7 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=pd dir=in}
T {pd} -115 64 0 0 0.15 0.15 {}
L 7 120 -70 140 -70 {}
B 5 137.5 -72.5 142.5 -67.5 {name=ictle dir=out}
T {ictle} 115 -76 0 1 0.15 0.15 {}
L 7 120 -50 140 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=isrc dir=out}
T {isrc} 115 -56 0 1 0.15 0.15 {}
L 7 120 -30 140 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=isnk dir=out}
T {isnk} 115 -36 0 1 0.15 0.15 {}
L 7 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=vdd dir=inout}
T {vdd} 115 -16 0 1 0.15 0.15 {}
L 7 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=vss dir=inout}
T {vss} 115 4 0 1 0.15 0.15 {}
