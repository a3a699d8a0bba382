v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch  -  segmented termination, gates held from the centre tap} -2400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -2400 -900 0 0 {name=p1 lab=inp}
C {iopin.sym} -2400 -870 0 0 {name=p2 lab=inn}
C {iopin.sym} -2400 -840 0 0 {name=p3 lab=ctap}
C {ipin.sym} -2400 -810 0 0 {name=p4 lab=code0}
C {ipin.sym} -2400 -780 0 0 {name=p5 lab=code1}
C {ipin.sym} -2400 -750 0 0 {name=p6 lab=code2}
C {ipin.sym} -2400 -720 0 0 {name=p7 lab=code3}
C {ipin.sym} -2400 -690 0 0 {name=p8 lab=code4}
C {ipin.sym} -2400 -660 0 0 {name=p9 lab=code5}
C {iopin.sym} -2400 -630 0 0 {name=p10 lab=vdd}
C {iopin.sym} -2400 -600 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -680 0 0 {name=Mip0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static driver} -490 -672 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -560 0 0 {name=Min0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low rail gate_low} -490 -552 0 0 0.15 0.15 {}
N -580 -710 -580 -760 {lab=vdd}
N -580 -650 -580 -620 {lab=gate0}
N -580 -620 -580 -590 {lab=gate0}
N -580 -620 -550 -620 {lab=gate0}
N -550 -620 -550 -420 {lab=gate0}
C {lab_pin.sym} 520 -420 0 1 {name=l1 lab=gate0}
N -620 -680 -620 -620 {lab=code0}
N -620 -620 -620 -560 {lab=code0}
N -620 -620 -650 -620 {lab=code0}
C {lab_pin.sym} -650 -620 0 0 {name=l2 lab=code0}
N -580 -680 -540 -680 {lab=vdd}
C {lab_pin.sym} -540 -680 0 1 {name=l3 lab=vdd}
N -580 -560 -540 -560 {lab=vss}
C {lab_pin.sym} -540 -560 0 1 {name=l4 lab=vss}
N -580 -530 -580 -450 {lab=gate_low}
N -550 -420 -520 -420 {lab=gate0}
N -520 -420 520 -420 {lab=gate0}
C {sky130_fd_pr/pfet_01v8.sym} -800 -680 0 0 {name=Mip1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -560 0 0 {name=Min1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -780 -710 -780 -760 {lab=vdd}
N -780 -650 -780 -620 {lab=gate1}
N -780 -620 -780 -590 {lab=gate1}
N -780 -620 -750 -620 {lab=gate1}
N -750 -620 -750 -390 {lab=gate1}
C {lab_pin.sym} 720 -390 0 1 {name=l5 lab=gate1}
N -820 -680 -820 -620 {lab=code1}
N -820 -620 -820 -560 {lab=code1}
N -820 -620 -850 -620 {lab=code1}
C {lab_pin.sym} -850 -620 0 0 {name=l6 lab=code1}
N -780 -680 -740 -680 {lab=vdd}
C {lab_pin.sym} -740 -680 0 1 {name=l7 lab=vdd}
N -780 -560 -740 -560 {lab=vss}
C {lab_pin.sym} -740 -560 0 1 {name=l8 lab=vss}
N -780 -530 -780 -450 {lab=gate_low}
N -750 -390 -720 -390 {lab=gate1}
N -720 -390 720 -390 {lab=gate1}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -680 0 0 {name=Mip2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -560 0 0 {name=Min2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -980 -710 -980 -760 {lab=vdd}
N -980 -650 -980 -620 {lab=gate2}
N -980 -620 -980 -590 {lab=gate2}
N -980 -620 -950 -620 {lab=gate2}
N -950 -620 -950 -360 {lab=gate2}
C {lab_pin.sym} 920 -360 0 1 {name=l9 lab=gate2}
N -1020 -680 -1020 -620 {lab=code2}
N -1020 -620 -1020 -560 {lab=code2}
N -1020 -620 -1050 -620 {lab=code2}
C {lab_pin.sym} -1050 -620 0 0 {name=l10 lab=code2}
N -980 -680 -940 -680 {lab=vdd}
C {lab_pin.sym} -940 -680 0 1 {name=l11 lab=vdd}
N -980 -560 -940 -560 {lab=vss}
C {lab_pin.sym} -940 -560 0 1 {name=l12 lab=vss}
N -980 -530 -980 -450 {lab=gate_low}
N -950 -360 -920 -360 {lab=gate2}
N -920 -360 920 -360 {lab=gate2}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -680 0 0 {name=Mip3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -560 0 0 {name=Min3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1180 -710 -1180 -760 {lab=vdd}
N -1180 -650 -1180 -620 {lab=gate3}
N -1180 -620 -1180 -590 {lab=gate3}
N -1180 -620 -1150 -620 {lab=gate3}
N -1150 -620 -1150 -330 {lab=gate3}
C {lab_pin.sym} 1120 -330 0 1 {name=l13 lab=gate3}
N -1220 -680 -1220 -620 {lab=code3}
N -1220 -620 -1220 -560 {lab=code3}
N -1220 -620 -1250 -620 {lab=code3}
C {lab_pin.sym} -1250 -620 0 0 {name=l14 lab=code3}
N -1180 -680 -1140 -680 {lab=vdd}
C {lab_pin.sym} -1140 -680 0 1 {name=l15 lab=vdd}
N -1180 -560 -1140 -560 {lab=vss}
C {lab_pin.sym} -1140 -560 0 1 {name=l16 lab=vss}
N -1180 -530 -1180 -450 {lab=gate_low}
N -1150 -330 -1120 -330 {lab=gate3}
N -1120 -330 1120 -330 {lab=gate3}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -680 0 0 {name=Mip4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -560 0 0 {name=Min4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1380 -710 -1380 -760 {lab=vdd}
N -1380 -650 -1380 -620 {lab=gate4}
N -1380 -620 -1380 -590 {lab=gate4}
N -1380 -620 -1350 -620 {lab=gate4}
N -1350 -620 -1350 -300 {lab=gate4}
C {lab_pin.sym} 1320 -300 0 1 {name=l17 lab=gate4}
N -1420 -680 -1420 -620 {lab=code4}
N -1420 -620 -1420 -560 {lab=code4}
N -1420 -620 -1450 -620 {lab=code4}
C {lab_pin.sym} -1450 -620 0 0 {name=l18 lab=code4}
N -1380 -680 -1340 -680 {lab=vdd}
C {lab_pin.sym} -1340 -680 0 1 {name=l19 lab=vdd}
N -1380 -560 -1340 -560 {lab=vss}
C {lab_pin.sym} -1340 -560 0 1 {name=l20 lab=vss}
N -1380 -530 -1380 -450 {lab=gate_low}
N -1350 -300 -1320 -300 {lab=gate4}
N -1320 -300 1320 -300 {lab=gate4}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -680 0 0 {name=Mip5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -560 0 0 {name=Min5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1580 -710 -1580 -760 {lab=vdd}
N -1580 -650 -1580 -620 {lab=gate5}
N -1580 -620 -1580 -590 {lab=gate5}
N -1580 -620 -1550 -620 {lab=gate5}
N -1550 -620 -1550 -270 {lab=gate5}
C {lab_pin.sym} 1520 -270 0 1 {name=l21 lab=gate5}
N -1620 -680 -1620 -620 {lab=code5}
N -1620 -620 -1620 -560 {lab=code5}
N -1620 -620 -1650 -620 {lab=code5}
C {lab_pin.sym} -1650 -620 0 0 {name=l22 lab=code5}
N -1580 -680 -1540 -680 {lab=vdd}
C {lab_pin.sym} -1540 -680 0 1 {name=l23 lab=vdd}
N -1580 -560 -1540 -560 {lab=vss}
C {lab_pin.sym} -1540 -560 0 1 {name=l24 lab=vss}
N -1580 -530 -1580 -450 {lab=gate_low}
N -1550 -270 -1520 -270 {lab=gate5}
N -1520 -270 1520 -270 {lab=gate5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -170 0 0 {name=Msfp W=8 L=0.35 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fixed weight 48 units} -190 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -280 -80 0 0 {name=Rfp W=0.35 L=1.72 mult=48 model=res_high_po spiceprefix=X}
N -280 -200 -280 -220 {lab=ctap}
N -280 -170 -240 -170 {lab=ctap}
C {lab_pin.sym} -240 -170 0 1 {name=l25 lab=ctap}
N -280 -140 -280 -110 {lab=legfp}
C {lab_pin.sym} -300 -80 0 0 {name=l26 lab=vss}
N -280 -50 -280 0 {lab=inp}
N -320 -450 -320 -170 {lab=gate_low}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -170 0 0 {name=Ms0p W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, conducts at 1 V of gate drive cold} -390 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -480 -80 0 0 {name=R0p W=0.35 L=1.72 mult=1 model=res_high_po spiceprefix=X}
T {unit 0.35 um leg, least pad capacitance} -460 -44 0 0 0.15 0.15 {}
N -480 -200 -480 -220 {lab=ctap}
N -480 -170 -440 -170 {lab=ctap}
C {lab_pin.sym} -440 -170 0 1 {name=l27 lab=ctap}
N -480 -140 -480 -110 {lab=leg0p}
C {lab_pin.sym} -500 -80 0 0 {name=l28 lab=vss}
N -480 -50 -480 0 {lab=inp}
N -520 -420 -520 -170 {lab=gate0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -170 0 0 {name=Ms1p W=8 L=0.35 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 units} -590 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -680 -80 0 0 {name=R1p W=0.35 L=1.72 mult=2 model=res_high_po spiceprefix=X}
N -680 -200 -680 -220 {lab=ctap}
N -680 -170 -640 -170 {lab=ctap}
C {lab_pin.sym} -640 -170 0 1 {name=l29 lab=ctap}
N -680 -140 -680 -110 {lab=leg1p}
C {lab_pin.sym} -700 -80 0 0 {name=l30 lab=vss}
N -680 -50 -680 0 {lab=inp}
N -720 -390 -720 -170 {lab=gate1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -170 0 0 {name=Ms2p W=8 L=0.35 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units} -790 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -880 -80 0 0 {name=R2p W=0.35 L=1.72 mult=4 model=res_high_po spiceprefix=X}
N -880 -200 -880 -220 {lab=ctap}
N -880 -170 -840 -170 {lab=ctap}
C {lab_pin.sym} -840 -170 0 1 {name=l31 lab=ctap}
N -880 -140 -880 -110 {lab=leg2p}
C {lab_pin.sym} -900 -80 0 0 {name=l32 lab=vss}
N -880 -50 -880 0 {lab=inp}
N -920 -360 -920 -170 {lab=gate2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -170 0 0 {name=Ms3p W=8 L=0.35 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8 units} -990 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1080 -80 0 0 {name=R3p W=0.35 L=1.72 mult=8 model=res_high_po spiceprefix=X}
N -1080 -200 -1080 -220 {lab=ctap}
N -1080 -170 -1040 -170 {lab=ctap}
C {lab_pin.sym} -1040 -170 0 1 {name=l33 lab=ctap}
N -1080 -140 -1080 -110 {lab=leg3p}
C {lab_pin.sym} -1100 -80 0 0 {name=l34 lab=vss}
N -1080 -50 -1080 0 {lab=inp}
N -1120 -330 -1120 -170 {lab=gate3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -170 0 0 {name=Ms4p W=8 L=0.35 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16 units} -1190 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1280 -80 0 0 {name=R4p W=0.35 L=1.72 mult=16 model=res_high_po spiceprefix=X}
N -1280 -200 -1280 -220 {lab=ctap}
N -1280 -170 -1240 -170 {lab=ctap}
C {lab_pin.sym} -1240 -170 0 1 {name=l35 lab=ctap}
N -1280 -140 -1280 -110 {lab=leg4p}
C {lab_pin.sym} -1300 -80 0 0 {name=l36 lab=vss}
N -1280 -50 -1280 0 {lab=inp}
N -1320 -300 -1320 -170 {lab=gate4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 -170 0 0 {name=Ms5p W=8 L=0.35 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {32 units} -1390 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1480 -80 0 0 {name=R5p W=0.35 L=1.72 mult=32 model=res_high_po spiceprefix=X}
N -1480 -200 -1480 -220 {lab=ctap}
N -1480 -170 -1440 -170 {lab=ctap}
C {lab_pin.sym} -1440 -170 0 1 {name=l37 lab=ctap}
N -1480 -140 -1480 -110 {lab=leg5p}
C {lab_pin.sym} -1500 -80 0 0 {name=l38 lab=vss}
N -1480 -50 -1480 0 {lab=inp}
N -1520 -270 -1520 -170 {lab=gate5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -170 0 1 {name=Msfn W=8 L=0.35 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as the inp side} 100 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 280 -80 0 1 {name=Rfn W=0.35 L=1.72 mult=48 model=res_high_po spiceprefix=X}
N 280 -200 280 -220 {lab=ctap}
N 280 -170 240 -170 {lab=ctap}
C {lab_pin.sym} 240 -170 0 0 {name=l39 lab=ctap}
N 280 -140 280 -110 {lab=legfn}
C {lab_pin.sym} 300 -80 0 1 {name=l40 lab=vss}
N 280 -50 280 0 {lab=inn}
N 320 -450 320 -170 {lab=gate_low}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -170 0 1 {name=Ms0n W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 480 -80 0 1 {name=R0n W=0.35 L=1.72 mult=1 model=res_high_po spiceprefix=X}
N 480 -200 480 -220 {lab=ctap}
N 480 -170 440 -170 {lab=ctap}
C {lab_pin.sym} 440 -170 0 0 {name=l41 lab=ctap}
N 480 -140 480 -110 {lab=leg0n}
C {lab_pin.sym} 500 -80 0 1 {name=l42 lab=vss}
N 480 -50 480 0 {lab=inn}
N 520 -420 520 -170 {lab=gate0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -170 0 1 {name=Ms1n W=8 L=0.35 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 680 -80 0 1 {name=R1n W=0.35 L=1.72 mult=2 model=res_high_po spiceprefix=X}
N 680 -200 680 -220 {lab=ctap}
N 680 -170 640 -170 {lab=ctap}
C {lab_pin.sym} 640 -170 0 0 {name=l43 lab=ctap}
N 680 -140 680 -110 {lab=leg1n}
C {lab_pin.sym} 700 -80 0 1 {name=l44 lab=vss}
N 680 -50 680 0 {lab=inn}
N 720 -390 720 -170 {lab=gate1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -170 0 1 {name=Ms2n W=8 L=0.35 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 -80 0 1 {name=R2n W=0.35 L=1.72 mult=4 model=res_high_po spiceprefix=X}
N 880 -200 880 -220 {lab=ctap}
N 880 -170 840 -170 {lab=ctap}
C {lab_pin.sym} 840 -170 0 0 {name=l45 lab=ctap}
N 880 -140 880 -110 {lab=leg2n}
C {lab_pin.sym} 900 -80 0 1 {name=l46 lab=vss}
N 880 -50 880 0 {lab=inn}
N 920 -360 920 -170 {lab=gate2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -170 0 1 {name=Ms3n W=8 L=0.35 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1080 -80 0 1 {name=R3n W=0.35 L=1.72 mult=8 model=res_high_po spiceprefix=X}
N 1080 -200 1080 -220 {lab=ctap}
N 1080 -170 1040 -170 {lab=ctap}
C {lab_pin.sym} 1040 -170 0 0 {name=l47 lab=ctap}
N 1080 -140 1080 -110 {lab=leg3n}
C {lab_pin.sym} 1100 -80 0 1 {name=l48 lab=vss}
N 1080 -50 1080 0 {lab=inn}
N 1120 -330 1120 -170 {lab=gate3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -170 0 1 {name=Ms4n W=8 L=0.35 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1280 -80 0 1 {name=R4n W=0.35 L=1.72 mult=16 model=res_high_po spiceprefix=X}
N 1280 -200 1280 -220 {lab=ctap}
N 1280 -170 1240 -170 {lab=ctap}
C {lab_pin.sym} 1240 -170 0 0 {name=l49 lab=ctap}
N 1280 -140 1280 -110 {lab=leg4n}
C {lab_pin.sym} 1300 -80 0 1 {name=l50 lab=vss}
N 1280 -50 1280 0 {lab=inn}
N 1320 -300 1320 -170 {lab=gate4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -170 0 1 {name=Ms5n W=8 L=0.35 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1480 -80 0 1 {name=R5n W=0.35 L=1.72 mult=32 model=res_high_po spiceprefix=X}
N 1480 -200 1480 -220 {lab=ctap}
N 1480 -170 1440 -170 {lab=ctap}
C {lab_pin.sym} 1440 -170 0 0 {name=l51 lab=ctap}
N 1480 -140 1480 -110 {lab=leg5n}
C {lab_pin.sym} 1500 -80 0 1 {name=l52 lab=vss}
N 1480 -50 1480 0 {lab=inn}
N 1520 -270 1520 -170 {lab=gate5}
N -1600 0 -1480 0 {lab=inp}
N -1480 0 -1280 0 {lab=inp}
N -1280 0 -1080 0 {lab=inp}
N -1080 0 -880 0 {lab=inp}
N -880 0 -680 0 {lab=inp}
N -680 0 -480 0 {lab=inp}
N -480 0 -280 0 {lab=inp}
C {lab_pin.sym} -1600 0 0 0 {name=l53 lab=inp}
N 280 0 480 0 {lab=inn}
N 480 0 680 0 {lab=inn}
N 680 0 880 0 {lab=inn}
N 880 0 1080 0 {lab=inn}
N 1080 0 1280 0 {lab=inn}
N 1280 0 1480 0 {lab=inn}
N 1480 0 1600 0 {lab=inn}
C {lab_pin.sym} 1600 0 0 1 {name=l54 lab=inn}
T {inp legs} -1500 40 0 0 0.3 0.3 {}
T {inn legs, mirrored} 1200 40 0 0 0.3 0.3 {}
T {gate low rail: ctap less a fixed drop} 1850 -900 0 0 0.3 0.3 {}
T {self-biased, so no port is added; 2.3 uA from ctap, 1.0 V of gate drive at tt} 1850 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -690 0 0 {name=Rb W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
T {2.3 uA at tt} 1920 -654 0 0 0.15 0.15 {}
N 1900 -720 1900 -760 {lab=vdd}
C {lab_pin.sym} 1880 -690 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -560 0 0 {name=Mb W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion, long to match} 1990 -552 0 0 0.15 0.15 {}
N 1900 -660 1900 -610 {lab=bias}
N 1900 -610 1900 -590 {lab=bias}
N 1860 -560 1860 -610 {lab=bias}
N 1860 -610 1900 -610 {lab=bias}
N 1900 -610 1980 -610 {lab=bias}
N 1980 -610 1980 -70 {lab=bias}
C {lab_pin.sym} 1980 -610 0 1 {name=l56 lab=bias}
N 1900 -560 1940 -560 {lab=vss}
C {lab_pin.sym} 1940 -560 0 1 {name=l57 lab=vss}
N 1900 -530 1900 200 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 -160 0 0 {name=Rd W=0.35 L=80 mult=1 model=res_high_po spiceprefix=X}
T {0.3 V at 2.3 uA} 2060 -124 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -70 0 0 {name=Md W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of Mb} 2130 -62 0 0 0.15 0.15 {}
N 2040 -190 2040 -220 {lab=ctap}
C {lab_pin.sym} 2020 -160 0 0 {name=l58 lab=vss}
N 2040 -130 2040 -115 {lab=drop}
N 2040 -115 2040 -100 {lab=drop}
C {lab_pin.sym} 2200 -115 0 1 {name=l59 lab=drop}
N 1980 -70 2000 -70 {lab=bias}
N 2040 -70 2080 -70 {lab=vss}
C {lab_pin.sym} 2080 -70 0 1 {name=l60 lab=vss}
N 2040 -40 2040 200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -520 0 0 {name=Mf W=1 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {body on its source (deep n-well); small gate, fast drop node} 2390 -512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -100 0 0 {name=Ms W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of Mb, in saturation above 0.1 V} 2390 -92 0 0 0.15 0.15 {}
N 2040 -115 2200 -115 {lab=drop}
N 2200 -115 2200 -520 {lab=drop}
N 2200 -520 2260 -520 {lab=drop}
N 2300 -550 2300 -760 {lab=vdd}
N 2300 -520 2340 -520 {lab=gate_low}
C {lab_pin.sym} 2340 -520 0 1 {name=l61 lab=gate_low}
N 2300 -490 2300 -450 {lab=gate_low}
N 2300 -450 2300 -330 {lab=gate_low}
N 2300 -330 2300 -130 {lab=gate_low}
N 1980 -70 1980 -10 {lab=bias}
N 1980 -10 2240 -10 {lab=bias}
N 2240 -10 2240 -100 {lab=bias}
N 2240 -100 2260 -100 {lab=bias}
N 2300 -100 2340 -100 {lab=vss}
C {lab_pin.sym} 2340 -100 0 1 {name=l62 lab=vss}
N 2300 -70 2300 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=Cv W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {holds gate_low to ctap under common-mode steps} 2425 -310 0 0 0.15 0.15 {}
N 2300 -330 2400 -330 {lab=gate_low}
N 2400 -270 2400 -220 {lab=ctap}
N -1580 -760 -1380 -760 {lab=vdd}
N -1380 -760 -1180 -760 {lab=vdd}
N -1180 -760 -980 -760 {lab=vdd}
N -980 -760 -780 -760 {lab=vdd}
N -780 -760 -580 -760 {lab=vdd}
N -580 -760 1900 -760 {lab=vdd}
N 1900 -760 2300 -760 {lab=vdd}
C {lab_pin.sym} -1580 -760 0 0 {name=l63 lab=vdd}
N -1600 200 1900 200 {lab=vss}
N 1900 200 2040 200 {lab=vss}
N 2040 200 2300 200 {lab=vss}
C {lab_pin.sym} -1600 200 0 0 {name=l64 lab=vss}
N -1580 -450 -1380 -450 {lab=gate_low}
N -1380 -450 -1180 -450 {lab=gate_low}
N -1180 -450 -980 -450 {lab=gate_low}
N -980 -450 -780 -450 {lab=gate_low}
N -780 -450 -580 -450 {lab=gate_low}
N -580 -450 -320 -450 {lab=gate_low}
N -320 -450 320 -450 {lab=gate_low}
N 320 -450 2300 -450 {lab=gate_low}
C {lab_pin.sym} -1580 -450 0 0 {name=l65 lab=gate_low}
N -1480 -220 -1280 -220 {lab=ctap}
N -1280 -220 -1080 -220 {lab=ctap}
N -1080 -220 -880 -220 {lab=ctap}
N -880 -220 -680 -220 {lab=ctap}
N -680 -220 -480 -220 {lab=ctap}
N -480 -220 -280 -220 {lab=ctap}
N -280 -220 0 -220 {lab=ctap}
N 0 -220 280 -220 {lab=ctap}
N 280 -220 480 -220 {lab=ctap}
N 480 -220 680 -220 {lab=ctap}
N 680 -220 880 -220 {lab=ctap}
N 880 -220 1080 -220 {lab=ctap}
N 1080 -220 1280 -220 {lab=ctap}
N 1280 -220 1480 -220 {lab=ctap}
N 1480 -220 2040 -220 {lab=ctap}
N 2040 -220 2400 -220 {lab=ctap}
C {lab_pin.sym} 0 -220 0 0 {name=l66 lab=ctap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=Cct W=36 L=36 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {5 pF: holds the pads' common mode, which rang at 7 GHz through the CTLE pair} 20 -110 0 0 0.15 0.15 {}
N 0 -220 0 -180 {lab=ctap}
N 0 -120 0 -90 {lab=vss}
C {lab_pin.sym} 0 -90 0 0 {name=l67 lab=vss}
