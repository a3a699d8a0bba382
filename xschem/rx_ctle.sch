v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_ctle.sch  -  CTLE with source degeneration and common-mode replica} -100 -500 0 0 0.4 0.4 {}
T {equaliser} 80 -440 0 0 0.3 0.3 {}
T {common-mode replica, 1/6 of the equaliser} 880 -440 0 0 0.3 0.3 {}
C {iopin.sym} -100 -400 0 1 {name=p8 lab=vdd}
C {iopin.sym} -100 720 0 1 {name=p9 lab=vss}
N -100 -400 1680 -400 {lab=vdd}
N -100 720 1680 720 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -300 0 0 {name=Rl1 W=2.85 L=11.7 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=vss}
T {sets output CM near 1.1 V} 190 -300 0 0 0.2 0.2 {}
N 100 -400 100 -330 {lab=vdd}
N 100 -270 100 -200 {lab=outn}
N 100 -200 100 -130 {lab=outn}
N 0 -200 100 -200 {lab=outn}
C {opin.sym} 0 -200 0 1 {name=p4 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -100 0 0 {name=M1 W=5 L=0.15 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -100 0 1 {name=l2 lab=vss}
T {lvt pair for tail headroom at 1.1 V input} 120 -180 0 0 0.2 0.2 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=inp}
N 0 -100 60 -100 {lab=inp}
N 100 -70 100 0 {lab=sourcep}
N 100 0 100 120 {lab=sourcep}
N 100 120 100 240 {lab=sourcep}
N 100 240 100 350 {lab=sourcep}
C {lab_wire.sym} 220 0 0 0 {name=l3 lab=sourcep}
C {sky130_fd_pr/res_high_po.sym} 350 0 3 0 {name=Rs W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 20 1 0 {name=l4 lab=vss}
T {DC gain about 0.66} 400 50 0 0 0.2 0.2 {}
N 100 0 320 0 {lab=sourcep}
N 380 0 600 0 {lab=sourcen}
C {lab_wire.sym} 500 0 0 0 {name=l5 lab=sourcen}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 120 3 0 {name=Cs1 W=20.5 L=20.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {zero low enough for 9 dB at 500 MHz into the hold load} 400 170 0 0 0.2 0.2 {}
N 100 120 320 120 {lab=sourcep}
N 380 120 600 120 {lab=sourcen}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 240 1 0 {name=Cs2 W=20.5 L=20.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {plates mirrored for symmetry} 400 290 0 0 0.2 0.2 {}
N 100 240 320 240 {lab=sourcep}
N 380 240 600 240 {lab=sourcen}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 1 {name=Rl2 W=2.85 L=11.7 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 620 -300 0 1 {name=l6 lab=vss}
T {matches Rl1} 450 -300 0 0 0.2 0.2 {}
N 600 -400 600 -330 {lab=vdd}
N 600 -270 600 -200 {lab=outp}
N 600 -200 600 -130 {lab=outp}
N 600 -200 700 -200 {lab=outp}
C {opin.sym} 700 -200 0 0 {name=p3 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -100 0 1 {name=M2 W=5 L=0.15 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -100 0 0 {name=l7 lab=vss}
T {matches M1} 640 -180 0 0 0.2 0.2 {}
C {ipin.sym} 700 -100 0 1 {name=p2 lab=inn}
N 640 -100 700 -100 {lab=inn}
N 600 -70 600 0 {lab=sourcen}
N 600 0 600 120 {lab=sourcen}
N 600 120 600 240 {lab=sourcen}
N 600 240 600 350 {lab=sourcen}
C {sky130_fd_pr/nfet_01v8.sym} 120 380 0 1 {name=Mt1 W=24 L=0.25 nf=4 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 380 0 0 {name=l8 lab=vss}
T {30 units, 3 mA a side} -20 430 0 0 0.2 0.2 {}
N 100 410 100 720 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 380 0 0 {name=Mt2 W=24 L=0.25 nf=4 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 380 0 1 {name=l9 lab=vss}
T {matches Mt1} 620 430 0 0 0.2 0.2 {}
N 600 410 600 720 {lab=vss}
N 140 380 350 380 {lab=ibias}
N 350 380 560 380 {lab=ibias}
N 350 380 350 460 {lab=ibias}
N 350 460 350 490 {lab=ibias}
N 290 460 350 460 {lab=ibias}
N 290 460 290 520 {lab=ibias}
N 290 520 310 520 {lab=ibias}
N 200 460 290 460 {lab=ibias}
C {iopin.sym} 200 460 0 1 {name=p6 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 330 520 0 0 {name=Md W=24 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 520 0 1 {name=l10 lab=vss}
T {mirror unit, 100 uA} 170 560 0 0 0.2 0.2 {}
N 350 550 350 720 {lab=vss}
N 350 460 470 460 {lab=ibias}
N 470 460 470 590 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 490 620 0 1 {name=Mpd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 620 0 0 {name=l11 lab=vss}
T {power-down clamp on the mirror gate} 380 670 0 0 0.2 0.2 {}
N 470 650 470 720 {lab=vss}
C {ipin.sym} 550 620 0 1 {name=p7 lab=pd}
N 510 620 550 620 {lab=pd}
C {sky130_fd_pr/res_high_po.sym} 1140 -300 0 0 {name=Rr W=2.85 L=11.7 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1120 -300 0 0 {name=l12 lab=vss}
T {one load unit a side, drains tied} 1230 -300 0 0 0.2 0.2 {}
N 1140 -400 1140 -330 {lab=vdd}
N 1140 -270 1140 -200 {lab=vcm}
N 880 -200 1140 -200 {lab=vcm}
N 1140 -200 1400 -200 {lab=vcm}
N 1400 -200 1560 -200 {lab=vcm}
N 1560 -200 1640 -200 {lab=vcm}
C {opin.sym} 1640 -200 0 0 {name=p5 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=Cv W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {quiets vcm against kickback} 1500 80 0 0 0.2 0.2 {}
N 1560 -200 1560 -30 {lab=vcm}
N 1560 30 1560 720 {lab=vss}
N 880 -200 880 -130 {lab=vcm}
N 1400 -200 1400 -130 {lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -100 0 0 {name=Mra W=5 L=0.15 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 800 -100 0 0 {name=l14 lab=inp}
N 800 -100 840 -100 {lab=inp}
T {8 of 48} 900 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -100 0 1 {name=Mrb W=5 L=0.15 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 lab=inn}
N 1440 -100 1480 -100 {lab=inn}
T {matches Mra} 1440 -180 0 0 0.2 0.2 {}
N 880 -70 880 0 {lab=sourcera}
N 880 0 880 120 {lab=sourcera}
N 880 120 880 240 {lab=sourcera}
N 880 240 880 350 {lab=sourcera}
N 1400 -70 1400 0 {lab=sourcerb}
N 1400 0 1400 120 {lab=sourcerb}
N 1400 120 1400 240 {lab=sourcerb}
N 1400 240 1400 350 {lab=sourcerb}
C {lab_wire.sym} 880 180 3 0 {name=l17 lab=sourcera}
C {lab_wire.sym} 1400 180 3 0 {name=l18 lab=sourcerb}
C {sky130_fd_pr/res_high_po.sym} 940 0 3 0 {name=Rsr1 W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 0 3 0 {name=Rsr2 W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 0 3 0 {name=Rsr3 W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1180 0 3 0 {name=Rsr4 W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 0 3 0 {name=Rsr5 W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1340 0 3 0 {name=Rsr6 W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
N 880 0 910 0 {lab=sourcera}
N 970 0 990 0 {lab=rs1}
N 1050 0 1070 0 {lab=rs2}
N 1130 0 1150 0 {lab=rs3}
N 1210 0 1230 0 {lab=rs4}
N 1290 0 1310 0 {lab=rs5}
N 1370 0 1400 0 {lab=sourcerb}
N 940 20 1020 20 {lab=vss}
N 1020 20 1100 20 {lab=vss}
N 1100 20 1180 20 {lab=vss}
N 1180 20 1260 20 {lab=vss}
N 1260 20 1340 20 {lab=vss}
C {lab_pin.sym} 1140 20 1 0 {name=l19 lab=vss}
T {six in series, 6 x Rs} 1415 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 120 3 0 {name=Csr1 W=16.7 L=16.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1/6 of Cs1 and of Cs2} 1190 170 0 0 0.2 0.2 {}
N 880 120 1110 120 {lab=sourcera}
N 1170 120 1400 120 {lab=sourcerb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 240 1 0 {name=Csr2 W=16.7 L=16.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 880 240 1110 240 {lab=sourcera}
N 1170 240 1400 240 {lab=sourcerb}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 1 {name=Mtra W=24 L=0.25 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 380 0 0 {name=l22 lab=vss}
T {5 of 30, whole units} 730 430 0 0 0.2 0.2 {}
N 880 410 880 720 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 380 0 0 {name=Mtrb W=24 L=0.25 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 380 0 1 {name=l23 lab=vss}
T {matches Mtra} 1420 430 0 0 0.2 0.2 {}
N 1400 410 1400 720 {lab=vss}
N 920 380 1140 380 {lab=ibias}
N 1140 380 1360 380 {lab=ibias}
N 1140 380 1140 460 {lab=ibias}
C {lab_pin.sym} 1140 460 3 0 {name=l24 lab=ibias}
