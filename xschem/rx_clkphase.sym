v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
T {@symname} -75 125 0 0 0.25 0.25 {}
T {@name} -75 -140 0 0 0.25 0.25 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=clk dir=in}
T {clk} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pd dir=in}
T {pd} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=enp dir=in}
T {enp} -75 -36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
T {vdd} -75 54 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
T {vss} -75 84 0 0 0.2 0.2 {}
L 7 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=trk dir=out}
T {trk} 75 -96 0 1 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=trkb dir=out}
T {trkb} 75 -66 0 1 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=cmp dir=out}
T {cmp} 75 -36 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=eq dir=out}
T {eq} 75 -6 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=eqb dir=out}
T {eqb} 75 24 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=tap dir=out}
T {tap} 75 54 0 1 0.2 0.2 {}
L 7 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=en dir=out}
T {en} 75 84 0 1 0.2 0.2 {}
