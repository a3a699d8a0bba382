v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 230 {}
T {@symname} -75 235 0 0 0.25 0.25 {}
T {@name} -75 -30 0 0 0.25 0.25 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ctap dir=in}
T {ctap} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rref dir=inout}
T {rref} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=rref_return dir=inout}
T {rref_return} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=cal_code0 dir=in}
T {cal_code0} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=cal_code1 dir=in}
T {cal_code1} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=cal_code2 dir=in}
T {cal_code2} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=cal_code3 dir=in}
T {cal_code3} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=cal_code4 dir=in}
T {cal_code4} -75 144 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=cal_code5 dir=in}
T {cal_code5} -75 164 0 0 0.2 0.2 {}
L 7 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=cal_en dir=in}
T {cal_en} -75 184 0 0 0.2 0.2 {}
L 7 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=cal_swap dir=in}
T {cal_swap} -75 204 0 0 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=cmp_p dir=out}
T {cmp_p} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=cmp_n dir=out}
T {cmp_n} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
T {vdd} 75 44 0 1 0.2 0.2 {}
L 7 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
T {vss} 75 64 0 1 0.2 0.2 {}
