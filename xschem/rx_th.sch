v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=trk}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=trkb}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=eq}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=eqb}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {rx_th.sch  -  differential track-and-hold with dummies and equaliser} -600 -560 0 0 0.4 0.4 {}
T {positive side} -300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -400 0 0 {name=Mnp L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -400 0 0 {name=l1 lab=trk}
C {lab_pin.sym} -180 -400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=outp}
C {lab_pin.sym} -180 -370 0 1 {name=l4 lab=inp}
T {lvt for the low half of the swing, width set by clock power} -90 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -400 0 0 {name=Mpp L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -400 0 0 {name=l5 lab=trkb}
C {lab_pin.sym} 240 -400 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 240 -430 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 240 -370 0 1 {name=l8 lab=outp}
T {2x nfet, carries the top of the swing} 330 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 0 0 {name=Mdnp L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -400 0 0 {name=l9 lab=trkb}
C {lab_pin.sym} 660 -400 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 -430 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 660 -370 0 1 {name=l12 lab=outp}
T {half size, takes the nfet charge} 750 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -400 0 0 {name=Mdpp L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -400 0 0 {name=l13 lab=trk}
C {lab_pin.sym} 1080 -400 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1080 -430 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1080 -370 0 1 {name=l16 lab=outp}
T {half size, takes the pfet charge} 1170 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -400 0 0 {name=Chp W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1480 -370 0 0 {name=l18 lab=vss}
T {1.17 pF, over 70 x comparator input} 1590 -410 0 0 0.2 0.2 {}
T {equaliser, on between decision and tracking} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -200 0 0 {name=Meqn L=0.15 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l37 lab=eq}
C {lab_pin.sym} -180 -200 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -180 -230 0 1 {name=l39 lab=outp}
C {lab_pin.sym} -180 -170 0 1 {name=l40 lab=outn}
T {about 5 mS at the ss common mode} -90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 0 {name=Meqp L=0.15 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -200 0 0 {name=l41 lab=eqb}
C {lab_pin.sym} 240 -200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 240 -230 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 240 -170 0 1 {name=l44 lab=outn}
T {carries tt and ff, where the nfet is off} 330 -210 0 0 0.2 0.2 {}
T {negative side} -300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=Mnn L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l19 lab=trk}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -180 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -180 30 0 1 {name=l22 lab=inn}
T {lvt for the low half of the swing, width set by clock power} -90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=Mpn L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=l23 lab=trkb}
C {lab_pin.sym} 240 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 240 -30 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 240 30 0 1 {name=l26 lab=outn}
T {2x nfet, carries the top of the swing} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=Mdnn L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=trkb}
C {lab_pin.sym} 660 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 660 30 0 1 {name=l30 lab=outn}
T {half size, takes the nfet charge} 750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=Mdpn L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l31 lab=trk}
C {lab_pin.sym} 1080 0 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1080 -30 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1080 30 0 1 {name=l34 lab=outn}
T {half size, takes the pfet charge} 1170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 0 0 0 {name=Chn W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1480 30 0 0 {name=l36 lab=vss}
T {1.17 pF, over 70 x comparator input} 1590 -10 0 0 0.2 0.2 {}
