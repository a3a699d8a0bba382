v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_bias.sch  -  iref mirrors and code-scaled ladder currents} -2300 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -2300 -900 0 0 {name=p1 lab=iref}
C {ipin.sym} -2300 -870 0 0 {name=p2 lab=code0}
C {ipin.sym} -2300 -840 0 0 {name=p3 lab=code1}
C {ipin.sym} -2300 -810 0 0 {name=p4 lab=code2}
C {ipin.sym} -2300 -780 0 0 {name=p5 lab=code3}
C {ipin.sym} -2300 -750 0 0 {name=p6 lab=code4}
C {ipin.sym} -2300 -720 0 0 {name=p7 lab=code5}
C {ipin.sym} -2300 -690 0 0 {name=p8 lab=pd}
C {opin.sym} -2300 -660 0 0 {name=p9 lab=ictle}
C {opin.sym} -2300 -630 0 0 {name=p10 lab=isrc}
C {opin.sym} -2300 -600 0 0 {name=p11 lab=isnk}
C {iopin.sym} -2300 -570 0 0 {name=p12 lab=vdd}
C {iopin.sym} -2300 -540 0 0 {name=p13 lab=vss}
T {control inverters} -2000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -400 0 0 {name=Mipdp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static} -1890 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2000 -280 0 0 {name=Mipdn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1980 -430 -1980 -460 {lab=vdd}
N -1980 -370 -1980 -340 {lab=pdb}
N -1980 -340 -1980 -310 {lab=pdb}
N -1980 -340 -1940 -340 {lab=pdb}
C {lab_pin.sym} -1940 -340 0 1 {name=l1 lab=pdb}
N -2020 -400 -2020 -340 {lab=pd}
N -2020 -340 -2020 -280 {lab=pd}
N -2020 -340 -2050 -340 {lab=pd}
C {lab_pin.sym} -2050 -340 0 0 {name=l2 lab=pd}
N -1980 -400 -1940 -400 {lab=vdd}
C {lab_pin.sym} -1940 -400 0 1 {name=l3 lab=vdd}
N -1980 -280 -1940 -280 {lab=vss}
C {lab_pin.sym} -1940 -280 0 1 {name=l4 lab=vss}
N -1980 -250 -1980 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1840 -400 0 0 {name=Mi0p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1840 -280 0 0 {name=Mi0n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1820 -430 -1820 -460 {lab=vdd}
N -1820 -370 -1820 -340 {lab=cb0}
N -1820 -340 -1820 -310 {lab=cb0}
N -1820 -340 -1780 -340 {lab=cb0}
C {lab_pin.sym} -1780 -340 0 1 {name=l5 lab=cb0}
N -1860 -400 -1860 -340 {lab=code0}
N -1860 -340 -1860 -280 {lab=code0}
N -1860 -340 -1890 -340 {lab=code0}
C {lab_pin.sym} -1890 -340 0 0 {name=l6 lab=code0}
N -1820 -400 -1780 -400 {lab=vdd}
C {lab_pin.sym} -1780 -400 0 1 {name=l7 lab=vdd}
N -1820 -280 -1780 -280 {lab=vss}
C {lab_pin.sym} -1780 -280 0 1 {name=l8 lab=vss}
N -1820 -250 -1820 -200 {lab=vss}
N -1980 -460 -1820 -460 {lab=vdd}
N -1980 -200 -1820 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1680 -400 0 0 {name=Mi1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1680 -280 0 0 {name=Mi1n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1660 -430 -1660 -460 {lab=vdd}
N -1660 -370 -1660 -340 {lab=cb1}
N -1660 -340 -1660 -310 {lab=cb1}
N -1660 -340 -1620 -340 {lab=cb1}
C {lab_pin.sym} -1620 -340 0 1 {name=l9 lab=cb1}
N -1700 -400 -1700 -340 {lab=code1}
N -1700 -340 -1700 -280 {lab=code1}
N -1700 -340 -1730 -340 {lab=code1}
C {lab_pin.sym} -1730 -340 0 0 {name=l10 lab=code1}
N -1660 -400 -1620 -400 {lab=vdd}
C {lab_pin.sym} -1620 -400 0 1 {name=l11 lab=vdd}
N -1660 -280 -1620 -280 {lab=vss}
C {lab_pin.sym} -1620 -280 0 1 {name=l12 lab=vss}
N -1660 -250 -1660 -200 {lab=vss}
N -1820 -460 -1660 -460 {lab=vdd}
N -1820 -200 -1660 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -400 0 0 {name=Mi2p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1520 -280 0 0 {name=Mi2n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1500 -430 -1500 -460 {lab=vdd}
N -1500 -370 -1500 -340 {lab=cb2}
N -1500 -340 -1500 -310 {lab=cb2}
N -1500 -340 -1460 -340 {lab=cb2}
C {lab_pin.sym} -1460 -340 0 1 {name=l13 lab=cb2}
N -1540 -400 -1540 -340 {lab=code2}
N -1540 -340 -1540 -280 {lab=code2}
N -1540 -340 -1570 -340 {lab=code2}
C {lab_pin.sym} -1570 -340 0 0 {name=l14 lab=code2}
N -1500 -400 -1460 -400 {lab=vdd}
C {lab_pin.sym} -1460 -400 0 1 {name=l15 lab=vdd}
N -1500 -280 -1460 -280 {lab=vss}
C {lab_pin.sym} -1460 -280 0 1 {name=l16 lab=vss}
N -1500 -250 -1500 -200 {lab=vss}
N -1660 -460 -1500 -460 {lab=vdd}
N -1660 -200 -1500 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1360 -400 0 0 {name=Mi3p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1360 -280 0 0 {name=Mi3n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1340 -430 -1340 -460 {lab=vdd}
N -1340 -370 -1340 -340 {lab=cb3}
N -1340 -340 -1340 -310 {lab=cb3}
N -1340 -340 -1300 -340 {lab=cb3}
C {lab_pin.sym} -1300 -340 0 1 {name=l17 lab=cb3}
N -1380 -400 -1380 -340 {lab=code3}
N -1380 -340 -1380 -280 {lab=code3}
N -1380 -340 -1410 -340 {lab=code3}
C {lab_pin.sym} -1410 -340 0 0 {name=l18 lab=code3}
N -1340 -400 -1300 -400 {lab=vdd}
C {lab_pin.sym} -1300 -400 0 1 {name=l19 lab=vdd}
N -1340 -280 -1300 -280 {lab=vss}
C {lab_pin.sym} -1300 -280 0 1 {name=l20 lab=vss}
N -1340 -250 -1340 -200 {lab=vss}
N -1500 -460 -1340 -460 {lab=vdd}
N -1500 -200 -1340 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -400 0 0 {name=Mi4p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -280 0 0 {name=Mi4n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1180 -430 -1180 -460 {lab=vdd}
N -1180 -370 -1180 -340 {lab=cb4}
N -1180 -340 -1180 -310 {lab=cb4}
N -1180 -340 -1140 -340 {lab=cb4}
C {lab_pin.sym} -1140 -340 0 1 {name=l21 lab=cb4}
N -1220 -400 -1220 -340 {lab=code4}
N -1220 -340 -1220 -280 {lab=code4}
N -1220 -340 -1250 -340 {lab=code4}
C {lab_pin.sym} -1250 -340 0 0 {name=l22 lab=code4}
N -1180 -400 -1140 -400 {lab=vdd}
C {lab_pin.sym} -1140 -400 0 1 {name=l23 lab=vdd}
N -1180 -280 -1140 -280 {lab=vss}
C {lab_pin.sym} -1140 -280 0 1 {name=l24 lab=vss}
N -1180 -250 -1180 -200 {lab=vss}
N -1340 -460 -1180 -460 {lab=vdd}
N -1340 -200 -1180 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -400 0 0 {name=Mi5p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -280 0 0 {name=Mi5n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1020 -430 -1020 -460 {lab=vdd}
N -1020 -370 -1020 -340 {lab=cb5}
N -1020 -340 -1020 -310 {lab=cb5}
N -1020 -340 -980 -340 {lab=cb5}
C {lab_pin.sym} -980 -340 0 1 {name=l25 lab=cb5}
N -1060 -400 -1060 -340 {lab=code5}
N -1060 -340 -1060 -280 {lab=code5}
N -1060 -340 -1090 -340 {lab=code5}
C {lab_pin.sym} -1090 -340 0 0 {name=l26 lab=code5}
N -1020 -400 -980 -400 {lab=vdd}
C {lab_pin.sym} -980 -400 0 1 {name=l27 lab=vdd}
N -1020 -280 -980 -280 {lab=vss}
C {lab_pin.sym} -980 -280 0 1 {name=l28 lab=vss}
N -1020 -250 -1020 -200 {lab=vss}
N -1180 -460 -1020 -460 {lab=vdd}
N -1180 -200 -1020 -200 {lab=vss}
C {lab_pin.sym} -1980 -460 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -1980 -200 0 0 {name=l30 lab=vss}
T {iref cascoded diode and sinks} -800 -520 0 0 0.3 0.3 {}
C {lab_pin.sym} -680 -400 0 0 {name=l31 lab=iref}
C {sky130_fd_pr/res_high_po.sym} -680 -240 0 0 {name=Rref W=1.41 L=11.8 mult=1 model=res_high_po spiceprefix=X}
T {0.3 V at 100 uA sets unit VDS} -660 -204 0 0 0.15 0.15 {}
N -680 -400 -680 -330 {lab=iref}
N -680 -330 -680 -270 {lab=iref}
C {lab_pin.sym} -700 -240 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 -120 0 0 {name=Mrc W=5 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 25 uA a unit} -590 -112 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=Mr W=5 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {25 uA unit, 4 for iref} -590 8 0 0 0.15 0.15 {}
N -680 -210 -680 -180 {lab=nref}
N -680 -180 -680 -150 {lab=nref}
N -680 -90 -680 -30 {lab=sref}
N -680 -330 -760 -330 {lab=iref}
N -760 -330 -760 -120 {lab=iref}
N -760 -120 -720 -120 {lab=iref}
N -680 -180 -800 -180 {lab=nref}
N -800 -180 -800 0 {lab=nref}
N -800 0 -720 0 {lab=nref}
C {lab_pin.sym} -800 -180 0 0 {name=l33 lab=nref}
N -800 0 -800 80 {lab=nref}
N -680 -120 -640 -120 {lab=vss}
C {lab_pin.sym} -640 -120 0 1 {name=l34 lab=vss}
N -680 0 -640 0 {lab=vss}
C {lab_pin.sym} -640 0 0 1 {name=l35 lab=vss}
N -680 30 -680 800 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -240 0 0 {name=Msw W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pd switch, small drop} -290 -232 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -120 0 0 {name=Msc W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode as in the diode} -290 -112 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=Ms W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units, 50 uA to the code bank} -290 8 0 0 0.15 0.15 {}
N -380 -210 -380 -150 {lab=xp_a}
N -380 -90 -380 -30 {lab=xp_s}
N -420 -240 -450 -240 {lab=pdb}
C {lab_pin.sym} -450 -240 0 0 {name=l36 lab=pdb}
N -460 -330 -460 -120 {lab=iref}
N -460 -120 -420 -120 {lab=iref}
N -440 80 -440 0 {lab=nref}
N -440 0 -420 0 {lab=nref}
N -380 -240 -340 -240 {lab=vss}
C {lab_pin.sym} -340 -240 0 1 {name=l37 lab=vss}
N -380 -120 -340 -120 {lab=vss}
C {lab_pin.sym} -340 -120 0 1 {name=l38 lab=vss}
N -380 0 -340 0 {lab=vss}
C {lab_pin.sym} -340 0 0 1 {name=l39 lab=vss}
N -380 30 -380 800 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 -240 0 0 {name=Mcw W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pd switch, small drop} -40 -232 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 -120 0 0 {name=Mcc W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode as in the diode} -40 -112 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=Mc W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 unit, 25 uA to the CTLE mirror} -40 8 0 0 0.15 0.15 {}
N -130 -210 -130 -150 {lab=pct_a}
N -130 -90 -130 -30 {lab=pct_s}
N -170 -240 -200 -240 {lab=pdb}
C {lab_pin.sym} -200 -240 0 0 {name=l40 lab=pdb}
N -210 -330 -210 -120 {lab=iref}
N -210 -120 -170 -120 {lab=iref}
N -190 80 -190 0 {lab=nref}
N -190 0 -170 0 {lab=nref}
N -130 -240 -90 -240 {lab=vss}
C {lab_pin.sym} -90 -240 0 1 {name=l41 lab=vss}
N -130 -120 -90 -120 {lab=vss}
C {lab_pin.sym} -90 -120 0 1 {name=l42 lab=vss}
N -130 0 -90 0 {lab=vss}
C {lab_pin.sym} -90 0 0 1 {name=l43 lab=vss}
N -130 30 -130 800 {lab=vss}
N -680 -330 -460 -330 {lab=iref}
N -460 -330 -210 -330 {lab=iref}
N -800 80 -440 80 {lab=nref}
N -440 80 -190 80 {lab=nref}
T {CTLE tail reference} -350 -900 0 0 0.3 0.3 {}
T {Mcu pulls the gate up in pd; Mcd is lvt, which leaves the sink} -480 -870 0 0 0.2 0.2 {}
T {headroom; Mco is 4x the diode, 100 uA} -480 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 -680 0 0 {name=Mcu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -680 0 0 {name=Mcd W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -50 -680 0 0 {name=Mco W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -430 -710 -430 -800 {lab=vdd}
N -430 -680 -390 -680 {lab=vdd}
C {lab_pin.sym} -390 -680 0 1 {name=l44 lab=vdd}
N -230 -710 -230 -800 {lab=vdd}
N -230 -680 -190 -680 {lab=vdd}
C {lab_pin.sym} -190 -680 0 1 {name=l45 lab=vdd}
N -30 -710 -30 -800 {lab=vdd}
N -30 -680 10 -680 {lab=vdd}
C {lab_pin.sym} 10 -680 0 1 {name=l46 lab=vdd}
N -470 -680 -500 -680 {lab=pdb}
C {lab_pin.sym} -500 -680 0 0 {name=l47 lab=pdb}
N -430 -650 -430 -600 {lab=pct}
N -430 -600 -230 -600 {lab=pct}
N -270 -680 -270 -620 {lab=pct}
N -270 -620 -230 -620 {lab=pct}
N -230 -650 -230 -620 {lab=pct}
N -230 -620 -230 -600 {lab=pct}
N -230 -600 -130 -600 {lab=pct}
N -130 -600 -130 -270 {lab=pct}
N -130 -600 -90 -600 {lab=pct}
N -90 -600 -90 -680 {lab=pct}
N -90 -680 -70 -680 {lab=pct}
C {lab_pin.sym} -130 -500 0 1 {name=l48 lab=pct}
N -30 -650 -30 -560 {lab=ictle}
C {lab_pin.sym} -30 -560 0 1 {name=l49 lab=ictle}
N -380 -270 -380 -300 {lab=xp}
N -380 -300 220 -300 {lab=xp}
T {coded diode bank: F + code units, F = 69} 300 -900 0 0 0.3 0.3 {}
T {F is the 48 fixed legs of rx_term and 21 more, fitted so that F + code} 300 -870 0 0 0.2 0.2 {}
T {follows the leg resistor alone at tt, ss and ff} 300 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 130 -700 0 0 {name=Mgu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Mgu pulls the gate up in pd} 60 -770 0 0 0.15 0.15 {}
N 150 -730 150 -800 {lab=vdd}
N 150 -700 190 -700 {lab=vdd}
C {lab_pin.sym} 190 -700 0 1 {name=l50 lab=vdd}
N 110 -700 80 -700 {lab=pdb}
C {lab_pin.sym} 80 -700 0 0 {name=l51 lab=pdb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -470 0 0 {name=Mdc W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {wide cascode, low overdrive} 260 -462 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 -380 0 0 {name=Rp W=1.41 L=25 mult=1 model=res_high_po spiceprefix=X}
T {0.3 V at 50 uA sets unit VSD} 240 -344 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -380 0 0 {name=l52 lab=vss}
N 220 -440 220 -425 {lab=pg}
N 220 -425 220 -410 {lab=pg}
N 150 -670 150 -425 {lab=pg}
N 150 -425 220 -425 {lab=pg}
C {lab_pin.sym} 150 -425 0 0 {name=l53 lab=pg}
N 220 -350 220 -330 {lab=xp}
N 220 -330 220 -300 {lab=xp}
N 220 -330 160 -330 {lab=xp}
N 160 -330 160 -470 {lab=xp}
N 160 -470 180 -470 {lab=xp}
C {lab_pin.sym} 220 -300 0 1 {name=l54 lab=xp}
N 220 -470 260 -470 {lab=vdd}
C {lab_pin.sym} 260 -470 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=Mwf W=1 L=0.15 nf=1 mult='units_fixed' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one switch a unit} 440 -692 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -610 0 0 {name=Muf W=8 L=4 nf=1 mult='units_fixed' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fixed units, long for low CLM} 440 -602 0 0 0.15 0.15 {}
N 420 -730 420 -800 {lab=vdd}
N 420 -670 420 -640 {lab=sf}
N 380 -700 350 -700 {lab=pd}
C {lab_pin.sym} 350 -700 0 0 {name=l56 lab=pd}
N 420 -580 420 -550 {lab=dsum}
N 380 -610 380 -510 {lab=pg}
N 420 -700 460 -700 {lab=vdd}
C {lab_pin.sym} 460 -700 0 1 {name=l57 lab=vdd}
N 420 -610 460 -610 {lab=vdd}
C {lab_pin.sym} 460 -610 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=Mw0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -610 0 0 {name=Mu0 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {bit 0 units, long for low CLM} 640 -602 0 0 0.15 0.15 {}
N 620 -730 620 -800 {lab=vdd}
N 620 -670 620 -640 {lab=s0}
N 580 -700 550 -700 {lab=cb0}
C {lab_pin.sym} 550 -700 0 0 {name=l59 lab=cb0}
N 620 -580 620 -550 {lab=dsum}
N 580 -610 580 -510 {lab=pg}
N 620 -700 660 -700 {lab=vdd}
C {lab_pin.sym} 660 -700 0 1 {name=l60 lab=vdd}
N 620 -610 660 -610 {lab=vdd}
C {lab_pin.sym} 660 -610 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=Mw1 W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -610 0 0 {name=Mu1 W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -730 820 -800 {lab=vdd}
N 820 -670 820 -640 {lab=s1}
N 780 -700 750 -700 {lab=cb1}
C {lab_pin.sym} 750 -700 0 0 {name=l62 lab=cb1}
N 820 -580 820 -550 {lab=dsum}
N 780 -610 780 -510 {lab=pg}
N 820 -700 860 -700 {lab=vdd}
C {lab_pin.sym} 860 -700 0 1 {name=l63 lab=vdd}
N 820 -610 860 -610 {lab=vdd}
C {lab_pin.sym} 860 -610 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=Mw2 W=1 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -610 0 0 {name=Mu2 W=8 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -730 1020 -800 {lab=vdd}
N 1020 -670 1020 -640 {lab=s2}
N 980 -700 950 -700 {lab=cb2}
C {lab_pin.sym} 950 -700 0 0 {name=l65 lab=cb2}
N 1020 -580 1020 -550 {lab=dsum}
N 980 -610 980 -510 {lab=pg}
N 1020 -700 1060 -700 {lab=vdd}
C {lab_pin.sym} 1060 -700 0 1 {name=l66 lab=vdd}
N 1020 -610 1060 -610 {lab=vdd}
C {lab_pin.sym} 1060 -610 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=Mw3 W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -610 0 0 {name=Mu3 W=8 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -730 1220 -800 {lab=vdd}
N 1220 -670 1220 -640 {lab=s3}
N 1180 -700 1150 -700 {lab=cb3}
C {lab_pin.sym} 1150 -700 0 0 {name=l68 lab=cb3}
N 1220 -580 1220 -550 {lab=dsum}
N 1180 -610 1180 -510 {lab=pg}
N 1220 -700 1260 -700 {lab=vdd}
C {lab_pin.sym} 1260 -700 0 1 {name=l69 lab=vdd}
N 1220 -610 1260 -610 {lab=vdd}
C {lab_pin.sym} 1260 -610 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=Mw4 W=1 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -610 0 0 {name=Mu4 W=8 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 -730 1420 -800 {lab=vdd}
N 1420 -670 1420 -640 {lab=s4}
N 1380 -700 1350 -700 {lab=cb4}
C {lab_pin.sym} 1350 -700 0 0 {name=l71 lab=cb4}
N 1420 -580 1420 -550 {lab=dsum}
N 1380 -610 1380 -510 {lab=pg}
N 1420 -700 1460 -700 {lab=vdd}
C {lab_pin.sym} 1460 -700 0 1 {name=l72 lab=vdd}
N 1420 -610 1460 -610 {lab=vdd}
C {lab_pin.sym} 1460 -610 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=Mw5 W=1 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -610 0 0 {name=Mu5 W=8 L=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 -730 1620 -800 {lab=vdd}
N 1620 -670 1620 -640 {lab=s5}
N 1580 -700 1550 -700 {lab=cb5}
C {lab_pin.sym} 1550 -700 0 0 {name=l74 lab=cb5}
N 1620 -580 1620 -550 {lab=dsum}
N 1580 -610 1580 -510 {lab=pg}
N 1620 -700 1660 -700 {lab=vdd}
C {lab_pin.sym} 1660 -700 0 1 {name=l75 lab=vdd}
N 1620 -610 1660 -610 {lab=vdd}
C {lab_pin.sym} 1660 -610 0 1 {name=l76 lab=vdd}
N 220 -550 220 -500 {lab=dsum}
N 220 -550 420 -550 {lab=dsum}
N 420 -550 620 -550 {lab=dsum}
N 620 -550 820 -550 {lab=dsum}
N 820 -550 1020 -550 {lab=dsum}
N 1020 -550 1220 -550 {lab=dsum}
N 1220 -550 1420 -550 {lab=dsum}
N 1420 -550 1620 -550 {lab=dsum}
C {lab_pin.sym} 1620 -550 0 1 {name=l77 lab=dsum}
N 220 -425 300 -425 {lab=pg}
N 300 -425 300 -510 {lab=pg}
N 300 -510 380 -510 {lab=pg}
N 380 -510 580 -510 {lab=pg}
N 580 -510 780 -510 {lab=pg}
N 780 -510 980 -510 {lab=pg}
N 980 -510 1180 -510 {lab=pg}
N 1180 -510 1380 -510 {lab=pg}
N 1380 -510 1580 -510 {lab=pg}
T {ladder outputs: F+28 units, I_lad at the tt code} 1800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=Mwa W=1 L=0.15 nf=1 mult='units_fixed+28' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in pd} 1940 -692 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -610 0 0 {name=Mua W=8 L=4 nf=1 mult='units_fixed+28' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {isrc: F+28 units} 1940 -602 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -460 0 0 {name=Mca W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode as in the bank} 1940 -452 0 0 0.15 0.15 {}
N 1920 -730 1920 -800 {lab=vdd}
N 1920 -670 1920 -640 {lab=sa}
N 1920 -580 1920 -490 {lab=da}
N 1880 -700 1850 -700 {lab=pd}
C {lab_pin.sym} 1850 -700 0 0 {name=l78 lab=pd}
N 1920 -700 1960 -700 {lab=vdd}
C {lab_pin.sym} 1960 -700 0 1 {name=l79 lab=vdd}
N 1920 -610 1960 -610 {lab=vdd}
C {lab_pin.sym} 1960 -610 0 1 {name=l80 lab=vdd}
N 1920 -460 1960 -460 {lab=vdd}
C {lab_pin.sym} 1960 -460 0 1 {name=l81 lab=vdd}
N 1580 -510 1840 -510 {lab=pg}
N 1840 -510 1840 -610 {lab=pg}
N 1840 -610 1880 -610 {lab=pg}
N 1860 -330 1860 -460 {lab=xp}
N 1860 -460 1880 -460 {lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=Mwb W=1 L=0.15 nf=1 mult='units_fixed+28' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in pd} 2140 -692 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -610 0 0 {name=Mub W=8 L=4 nf=1 mult='units_fixed+28' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy to the sink mirror} 2140 -602 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -460 0 0 {name=Mcb W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode as in the bank} 2140 -452 0 0 0.15 0.15 {}
N 2120 -730 2120 -800 {lab=vdd}
N 2120 -670 2120 -640 {lab=sb}
N 2120 -580 2120 -490 {lab=db}
N 2080 -700 2050 -700 {lab=pd}
C {lab_pin.sym} 2050 -700 0 0 {name=l82 lab=pd}
N 2120 -700 2160 -700 {lab=vdd}
C {lab_pin.sym} 2160 -700 0 1 {name=l83 lab=vdd}
N 2120 -610 2160 -610 {lab=vdd}
C {lab_pin.sym} 2160 -610 0 1 {name=l84 lab=vdd}
N 2120 -460 2160 -460 {lab=vdd}
C {lab_pin.sym} 2160 -460 0 1 {name=l85 lab=vdd}
N 1840 -510 2040 -510 {lab=pg}
N 2040 -510 2040 -610 {lab=pg}
N 2040 -610 2080 -610 {lab=pg}
N 2060 -330 2060 -460 {lab=xp}
N 2060 -460 2080 -460 {lab=xp}
N 220 -330 1860 -330 {lab=xp}
N 1860 -330 2060 -330 {lab=xp}
N 1920 -430 1920 -380 {lab=isrc}
C {lab_pin.sym} 1920 -380 0 1 {name=l86 lab=isrc}
C {lab_pin.sym} 2120 -380 0 1 {name=l87 lab=xn}
T {ladder sink mirror} 1950 -250 0 0 0.3 0.3 {}
N 2120 -430 2120 -180 {lab=xn}
N 2120 -180 2120 -130 {lab=xn}
N 2120 -130 2120 -100 {lab=xn}
C {sky130_fd_pr/res_high_po.sym} 2120 -70 0 0 {name=Rn W=1.41 L=25.1 mult=1 model=res_high_po spiceprefix=X}
T {0.3 V at 50 uA sets unit VDS} 2140 -34 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -70 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -150 0 0 {name=Mnd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the input down in pd} 1650 -142 0 0 0.15 0.15 {}
N 2120 -180 2000 -180 {lab=xn}
N 1960 -150 1930 -150 {lab=pd}
C {lab_pin.sym} 1930 -150 0 0 {name=l89 lab=pd}
N 2000 -150 2040 -150 {lab=vss}
C {lab_pin.sym} 2040 -150 0 1 {name=l90 lab=vss}
N 2000 -120 2000 800 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=Mnc W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, same density as iref} 1770 58 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 170 0 1 {name=Mn W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 1946 178 0 0 0.15 0.15 {}
N 2120 -40 2120 -10 {lab=yn}
N 2120 -10 2120 20 {lab=yn}
N 2120 -130 2060 -130 {lab=xn}
N 2060 -130 2060 50 {lab=xn}
N 2060 50 2080 50 {lab=xn}
N 2120 80 2120 90 {lab=nd}
N 2120 90 2120 140 {lab=nd}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 120 0 0 {name=Mnsd W=1 L=0.15 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 90 2120 90 {lab=nd}
N 1960 150 1960 180 {lab=vss}
C {lab_pin.sym} 1920 120 0 0 {name=l99 lab=pd}
C {lab_pin.sym} 1960 180 0 0 {name=l102 lab=vss}
T {1/0.15, holds nd at vss in pd} 1830 190 0 0 0.15 0.15 {}
N 2120 -10 2180 -10 {lab=yn}
N 2180 -10 2180 170 {lab=yn}
N 2180 170 2180 260 {lab=yn}
N 2180 170 2160 170 {lab=yn}
C {lab_pin.sym} 2180 -10 0 1 {name=l91 lab=yn}
N 2120 50 2160 50 {lab=vss}
C {lab_pin.sym} 2160 50 0 1 {name=l92 lab=vss}
N 2120 170 2080 170 {lab=vss}
C {lab_pin.sym} 2080 170 0 0 {name=l93 lab=vss}
N 2120 200 2120 800 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 50 0 0 {name=Mnco W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, isrc match} 2410 58 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 170 0 1 {name=Mno W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches the diode side} 2098 178 0 0 0.15 0.15 {}
N 2120 -130 2260 -130 {lab=xn}
N 2260 -130 2260 50 {lab=xn}
N 2260 50 2280 50 {lab=xn}
N 2320 20 2320 -20 {lab=isnk}
C {lab_pin.sym} 2320 -20 0 1 {name=l94 lab=isnk}
N 2320 80 2320 85 {lab=no}
N 2320 85 2320 140 {lab=no}
N 2320 85 2460 85 {lab=no}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 115 0 1 {name=Mnosd W=1 L=0.15 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2460 145 2460 175 {lab=vss}
C {lab_pin.sym} 2460 175 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2500 115 0 1 {name=l101 lab=pd}
T {Mnsd and Mnosd hold the cascode sources at
ground in pd, where both gates fall and
would pull them below ground} 2540 150 0 0 0.15 0.15 {}
N 2180 260 2380 260 {lab=yn}
N 2380 260 2380 170 {lab=yn}
N 2380 170 2360 170 {lab=yn}
N 2320 50 2360 50 {lab=vss}
C {lab_pin.sym} 2360 50 0 1 {name=l95 lab=vss}
N 2320 170 2280 170 {lab=vss}
C {lab_pin.sym} 2280 170 0 0 {name=l96 lab=vss}
N 2320 200 2320 800 {lab=vss}
N -430 -800 -230 -800 {lab=vdd}
N -230 -800 -30 -800 {lab=vdd}
N -30 -800 150 -800 {lab=vdd}
N 150 -800 420 -800 {lab=vdd}
N 420 -800 620 -800 {lab=vdd}
N 620 -800 820 -800 {lab=vdd}
N 820 -800 1020 -800 {lab=vdd}
N 1020 -800 1220 -800 {lab=vdd}
N 1220 -800 1420 -800 {lab=vdd}
N 1420 -800 1620 -800 {lab=vdd}
N 1620 -800 1920 -800 {lab=vdd}
N 1920 -800 2120 -800 {lab=vdd}
C {lab_pin.sym} -430 -800 0 0 {name=l97 lab=vdd}
N -680 800 -380 800 {lab=vss}
N -380 800 -130 800 {lab=vss}
N -130 800 2000 800 {lab=vss}
N 2000 800 2120 800 {lab=vss}
N 2120 800 2320 800 {lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l98 lab=vss}
C {code_shown.sym} 300 500 0 0 {name=s1 only_toplevel=false value=".param units_fixed=69"}
