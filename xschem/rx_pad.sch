v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_pad.sch  -  receive pad with ESD diodes} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 30 0 0 {name=p2 lab=core}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=40 perim=44 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=pad}
T {40 um2 n+ clamp, half the 250 fF budget with D2} 25 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D2 model=diode_pd2nw_05v5 area=40 perim=44 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=vdd}
T {40 um2 p+ clamp, matches D1} 325 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C1 W=9.55 L=9.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 0 280 0 0 {name=l6 lab=vss}
T {pad metal, tops the pad up to 250 fF at tt} 25 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 300 250 0 0 {name=R1 W=4 L=8 model=res_generic_m4 mult=1}
C {lab_pin.sym} 300 220 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 300 280 0 0 {name=l8 lab=core}
T {pad-to-core strap on metal4, about 0.1 ohm} 325 240 0 0 0.2 0.2 {}
