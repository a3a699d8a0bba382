v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 470 {}
T {@symname} -75 475 0 0 0.25 0.25 {}
T {@name} -75 -130 0 0 0.25 0.25 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
T {inp} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 7 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=hp dir=out}
T {hp} 75 -96 0 1 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=hn dir=out}
T {hn} 75 -66 0 1 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lm3 dir=in}
T {lm3} -75 -16 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=lm2 dir=in}
T {lm2} -75 14 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=lm1 dir=in}
T {lm1} -75 44 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=l0 dir=in}
T {l0} -75 74 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=lp1 dir=in}
T {lp1} -75 104 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=lp2 dir=in}
T {lp2} -75 134 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=lp3 dir=in}
T {lp3} -75 164 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=trk dir=in}
T {trk} -75 214 0 0 0.2 0.2 {}
L 7 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=trkb dir=in}
T {trkb} -75 244 0 0 0.2 0.2 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=eq dir=in}
T {eq} -75 274 0 0 0.2 0.2 {}
L 7 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=eqb dir=in}
T {eqb} -75 304 0 0 0.2 0.2 {}
L 7 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=cmp dir=in}
T {cmp} -75 334 0 0 0.2 0.2 {}
L 7 -100 370 -80 370 {}
B 5 -102.5 367.5 -97.5 372.5 {name=vbt dir=in}
T {vbt} -75 364 0 0 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=t0 dir=out}
T {t0} 75 -16 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=t1 dir=out}
T {t1} 75 14 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=t2 dir=out}
T {t2} 75 44 0 1 0.2 0.2 {}
L 7 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=t3 dir=out}
T {t3} 75 74 0 1 0.2 0.2 {}
L 7 100 110 80 110 {}
B 5 97.5 107.5 102.5 112.5 {name=t4 dir=out}
T {t4} 75 104 0 1 0.2 0.2 {}
L 7 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=t5 dir=out}
T {t5} 75 134 0 1 0.2 0.2 {}
L 7 100 170 80 170 {}
B 5 97.5 167.5 102.5 172.5 {name=t6 dir=out}
T {t6} 75 164 0 1 0.2 0.2 {}
L 7 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=vdd dir=inout}
T {vdd} -75 414 0 0 0.2 0.2 {}
L 7 -100 450 -80 450 {}
B 5 -102.5 447.5 -97.5 452.5 {name=vss dir=inout}
T {vss} -75 444 0 0 0.2 0.2 {}
