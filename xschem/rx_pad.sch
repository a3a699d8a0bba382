v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_pad.sch  -  receive pad with ESD diodes} -240 -400 0 0 0.4 0.4 {}
N -200 -220 0 -220 {lab=vdd}
N 0 -220 0 -180 {lab=vdd}
N -200 -100 0 -100 {lab=pad}
N 0 -100 560 -100 {lab=pad}
N 560 -100 930 -100 {lab=pad}
N 0 -120 0 -100 {lab=pad}
N 0 -100 0 -80 {lab=pad}
N 560 -100 560 -80 {lab=pad}
N 990 -100 1080 -100 {lab=core}
N -200 20 0 20 {lab=vss}
N 0 20 560 20 {lab=vss}
N 0 -20 0 20 {lab=vss}
N 560 -20 560 20 {lab=vss}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=pad}
C {iopin.sym} 1080 -100 0 0 {name=p2 lab=core}
C {iopin.sym} -200 -220 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 20 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 0 -50 0 0 {name=D1 model=diode_pw2nd_05v5 area=40 perim=44 spiceprefix=X rs_int=0
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"}
T {40 um2 n+ clamp to vss, half the 250 fF budget with D2} 150 -65 0 0 0.2 0.2 {}
T {rs_int=0 for the same reason as D2} 150 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 -150 0 0 {name=D2 model=diode_pd2nw_05v5 area=40 perim=44 spiceprefix=X rs_int=0
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"}
T {40 um2 p+ clamp to vdd, matches D1} 150 -185 0 0 0.2 0.2 {}
T {rs_int=0 as in the kit's ESD diodes, because the kit's rs} 150 -165 0 0 0.2 0.2 {}
T {over area leaves a 2.5e-11 ohm node that stalls the time step} 150 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -50 0 0 {name=C1 W=9.55 L=9.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {pad metal, tops the pad} 700 -65 0 0 0.2 0.2 {}
T {up to 250 fF at tt} 700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 960 -100 3 0 {name=R1 W=4 L=8 model=res_generic_m4 mult=1}
T {pad-to-core strap on metal4, about 0.1 ohm} 860 -170 0 0 0.2 0.2 {}
