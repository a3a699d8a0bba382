v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_termcal.sch  -  termination calibration replica} -2000 -960 0 0 0.4 0.4 {}
C {ipin.sym} -2000 -880 0 0 {name=p1 lab=ctap}
C {iopin.sym} -2000 -850 0 0 {name=p2 lab=rref}
C {iopin.sym} -2000 -820 0 0 {name=p3 lab=rref_return}
C {ipin.sym} -2000 -790 0 0 {name=p4 lab=cal_code0}
C {ipin.sym} -2000 -760 0 0 {name=p5 lab=cal_code1}
C {ipin.sym} -2000 -730 0 0 {name=p6 lab=cal_code2}
C {ipin.sym} -2000 -700 0 0 {name=p7 lab=cal_code3}
C {ipin.sym} -2000 -670 0 0 {name=p8 lab=cal_code4}
C {ipin.sym} -2000 -640 0 0 {name=p9 lab=cal_code5}
C {ipin.sym} -2000 -610 0 0 {name=p10 lab=cal_en}
C {ipin.sym} -2000 -580 0 0 {name=p11 lab=cal_swap}
C {iopin.sym} -2000 -550 0 0 {name=p12 lab=vdd}
C {iopin.sym} -2000 -520 0 0 {name=p13 lab=vss}
N -1500 -700 3400 -700 {lab=vdd}
C {lab_pin.sym} -1500 -700 0 0 {name=l1 lab=vdd}
N -1500 700 3400 700 {lab=vss}
C {lab_pin.sym} -1500 700 0 0 {name=l2 lab=vss}
T {bias reference} -1480 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -600 0 0 {name=Mren W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on only in CAL} -1290 -606 0 0 0.2 0.2 {}
N -1380 -700 -1380 -630 {lab=vdd}
C {lab_pin.sym} -1420 -600 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} -1380 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -1380 -480 0 0 {name=Rbias W=1.41 L=33.0 mult=1 model=res_high_po spiceprefix=X}
T {90 uA at tt, sets I_cal} -1270 -486 0 0 0.2 0.2 {}
N -1380 -570 -1380 -510 {lab=rb}
C {lab_pin.sym} -1400 -480 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -200 0 0 {name=Mdiode W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit of the sinks, diode} -1630 -206 0 0 0.2 0.2 {}
N -1380 -450 -1380 -260 {lab=nbias}
N -1380 -260 -1380 -230 {lab=nbias}
N -1420 -200 -1420 -260 {lab=nbias}
N -1420 -260 -1380 -260 {lab=nbias}
N -1380 -170 -1380 700 {lab=vss}
C {lab_pin.sym} -1380 -200 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -200 0 0 {name=Moff W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks firmly off out of CAL} -1090 -206 0 0 0.2 0.2 {}
N -1380 -260 -1180 -260 {lab=nbias}
N -1180 -260 -1180 -230 {lab=nbias}
N -1180 -170 -1180 700 {lab=vss}
C {lab_pin.sym} -1220 -200 0 0 {name=l7 lab=en_b}
C {lab_pin.sym} -1180 -200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -1180 -260 0 1 {name=l9 lab=nbias}
T {centre-tap follower} -1000 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -980 -560 0 1 {name=Mload1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, output swings low} -1170 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 -560 0 0 {name=Mload2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load} -670 -566 0 0 0.2 0.2 {}
N -1000 -700 -1000 -590 {lab=vdd}
N -760 -700 -760 -590 {lab=vdd}
C {lab_pin.sym} -1000 -560 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -760 -560 0 1 {name=l11 lab=vdd}
N -960 -560 -880 -560 {lab=om}
N -800 -560 -880 -560 {lab=om}
N -880 -560 -880 -500 {lab=om}
N -1000 -530 -1000 -500 {lab=om}
N -1000 -500 -880 -500 {lab=om}
C {sky130_fd_pr/nfet_01v8.sym} -980 -400 0 1 {name=Mpair1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {senses the replica tap} -1180 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 -400 0 0 {name=Mpair2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {senses ctap} -670 -406 0 0 0.2 0.2 {}
N -1000 -500 -1000 -430 {lab=om}
N -760 -530 -760 -480 {lab=gpass}
N -760 -480 -760 -430 {lab=gpass}
C {lab_pin.sym} -960 -400 0 1 {name=l12 lab=sense}
C {lab_pin.sym} -800 -400 0 0 {name=l13 lab=ctap}
C {lab_pin.sym} -1000 -400 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -760 -400 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -250 0 0 {name=Mtail W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit, 100 uA} -790 -256 0 0 0.2 0.2 {}
N -1000 -370 -1000 -330 {lab=tail}
N -1000 -330 -880 -330 {lab=tail}
N -760 -370 -760 -330 {lab=tail}
N -760 -330 -880 -330 {lab=tail}
N -880 -330 -880 -280 {lab=tail}
C {lab_pin.sym} -920 -250 0 0 {name=l16 lab=nbias}
N -880 -220 -880 700 {lab=vss}
C {lab_pin.sym} -880 -250 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -620 -600 0 0 {name=Mpullup W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass device off out of CAL} -700 -555 0 0 0.2 0.2 {}
N -600 -700 -600 -630 {lab=vdd}
C {lab_pin.sym} -640 -600 0 0 {name=l18 lab=cal_en}
C {lab_pin.sym} -600 -600 0 1 {name=l19 lab=vdd}
N -760 -480 -600 -480 {lab=gpass}
N -600 -570 -600 -480 {lab=gpass}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 -600 0 0 {name=Mpass W=10 L=0.35 nf=2 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 I_cal with 0.5 V of headroom at ss} -330 -606 0 0 0.2 0.2 {}
N -420 -700 -420 -630 {lab=vdd}
C {lab_pin.sym} -420 -600 0 1 {name=l20 lab=vdd}
N -600 -480 -500 -480 {lab=gpass}
N -500 -480 -500 -540 {lab=gpass}
N -500 -540 -500 -600 {lab=gpass}
N -500 -600 -460 -600 {lab=gpass}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -510 0 0 {name=Ccomp W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Miller, pass pole splitting} -190 -516 0 0 0.2 0.2 {}
N -500 -540 -300 -540 {lab=gpass}
N -420 -570 -420 -450 {lab=rref_return}
N -300 -480 -300 -450 {lab=rref_return}
N -420 -450 -300 -450 {lab=rref_return}
N -300 -450 200 -450 {lab=rref_return}
N 200 -450 350 -450 {lab=rref_return}
N 350 -450 1700 -450 {lab=rref_return}
C {sky130_fd_pr/nfet_01v8.sym} -320 -380 0 0 {name=Mclamp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {return at ground out of CAL} -210 -386 0 0 0.2 0.2 {}
N -300 -410 -300 -450 {lab=rref_return}
C {lab_pin.sym} -340 -380 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} -300 -350 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -300 -380 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 -410 0 0 {name=Rdumt W=0.35 L=2 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 350 -330 0 0 {name=Rdumb W=0.35 L=14 mult=1 model=res_high_po spiceprefix=X}
N 350 -450 350 -440 {lab=rref_return}
N 350 -380 350 -360 {lab=rref_mid}
N 350 -300 500 -300 {lab=rref}
C {lab_pin.sym} 330 -410 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 330 -330 0 0 {name=l25 lab=vss}
T {dummy divider, same current as the tap} 210 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -450 0 0 {name=l26 lab=rref_return}
T {to the bench rref} 100 -430 0 0 0.2 0.2 {}
T {replica of one termination side, switches at the return end} 1600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -370 0 0 {name=Msf W=8 L=0.35 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1700 -260 0 0 {name=Rf W=0.35 L=1.72 mult=48 model=res_high_po spiceprefix=X}
T {fixed weight 48 units} 1705 -215 0 0 0.15 0.15 {}
N 1700 -450 1700 -400 {lab=rref_return}
C {lab_pin.sym} 1700 -370 0 1 {name=l27 lab=rref_return}
C {lab_pin.sym} 1660 -370 0 0 {name=l28 lab=gate_low}
N 1700 -340 1700 -290 {lab=legf}
C {lab_pin.sym} 1680 -260 0 0 {name=l29 lab=vss}
N 1700 -230 1700 -180 {lab=replica}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1930 -370 0 0 {name=Ms0 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1950 -260 0 0 {name=R0 W=0.35 L=1.72 mult=1 model=res_high_po spiceprefix=X}
T {unit leg of rx_term} 1955 -215 0 0 0.15 0.15 {}
N 1700 -450 1950 -450 {lab=rref_return}
N 1950 -450 1950 -400 {lab=rref_return}
C {lab_pin.sym} 1950 -370 0 1 {name=l30 lab=rref_return}
C {lab_pin.sym} 1910 -370 0 0 {name=l31 lab=gate0}
N 1950 -340 1950 -290 {lab=leg0}
C {lab_pin.sym} 1930 -260 0 0 {name=l32 lab=vss}
N 1700 -180 1950 -180 {lab=replica}
N 1950 -230 1950 -180 {lab=replica}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -370 0 0 {name=Ms1 W=8 L=0.35 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2200 -260 0 0 {name=R1 W=0.35 L=1.72 mult=2 model=res_high_po spiceprefix=X}
T {2 units} 2205 -215 0 0 0.15 0.15 {}
N 1950 -450 2200 -450 {lab=rref_return}
N 2200 -450 2200 -400 {lab=rref_return}
C {lab_pin.sym} 2200 -370 0 1 {name=l33 lab=rref_return}
C {lab_pin.sym} 2160 -370 0 0 {name=l34 lab=gate1}
N 2200 -340 2200 -290 {lab=leg1}
C {lab_pin.sym} 2180 -260 0 0 {name=l35 lab=vss}
N 1950 -180 2200 -180 {lab=replica}
N 2200 -230 2200 -180 {lab=replica}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2430 -370 0 0 {name=Ms2 W=8 L=0.35 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2450 -260 0 0 {name=R2 W=0.35 L=1.72 mult=4 model=res_high_po spiceprefix=X}
T {4 units} 2455 -215 0 0 0.15 0.15 {}
N 2200 -450 2450 -450 {lab=rref_return}
N 2450 -450 2450 -400 {lab=rref_return}
C {lab_pin.sym} 2450 -370 0 1 {name=l36 lab=rref_return}
C {lab_pin.sym} 2410 -370 0 0 {name=l37 lab=gate2}
N 2450 -340 2450 -290 {lab=leg2}
C {lab_pin.sym} 2430 -260 0 0 {name=l38 lab=vss}
N 2200 -180 2450 -180 {lab=replica}
N 2450 -230 2450 -180 {lab=replica}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -370 0 0 {name=Ms3 W=8 L=0.35 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2700 -260 0 0 {name=R3 W=0.35 L=1.72 mult=8 model=res_high_po spiceprefix=X}
T {8 units} 2705 -215 0 0 0.15 0.15 {}
N 2450 -450 2700 -450 {lab=rref_return}
N 2700 -450 2700 -400 {lab=rref_return}
C {lab_pin.sym} 2700 -370 0 1 {name=l39 lab=rref_return}
C {lab_pin.sym} 2660 -370 0 0 {name=l40 lab=gate3}
N 2700 -340 2700 -290 {lab=leg3}
C {lab_pin.sym} 2680 -260 0 0 {name=l41 lab=vss}
N 2450 -180 2700 -180 {lab=replica}
N 2700 -230 2700 -180 {lab=replica}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2930 -370 0 0 {name=Ms4 W=8 L=0.35 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2950 -260 0 0 {name=R4 W=0.35 L=1.72 mult=16 model=res_high_po spiceprefix=X}
T {16 units} 2955 -215 0 0 0.15 0.15 {}
N 2700 -450 2950 -450 {lab=rref_return}
N 2950 -450 2950 -400 {lab=rref_return}
C {lab_pin.sym} 2950 -370 0 1 {name=l42 lab=rref_return}
C {lab_pin.sym} 2910 -370 0 0 {name=l43 lab=gate4}
N 2950 -340 2950 -290 {lab=leg4}
C {lab_pin.sym} 2930 -260 0 0 {name=l44 lab=vss}
N 2700 -180 2950 -180 {lab=replica}
N 2950 -230 2950 -180 {lab=replica}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -370 0 0 {name=Ms5 W=8 L=0.35 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3200 -260 0 0 {name=R5 W=0.35 L=1.72 mult=32 model=res_high_po spiceprefix=X}
T {32 units} 3205 -215 0 0 0.15 0.15 {}
N 2950 -450 3200 -450 {lab=rref_return}
N 3200 -450 3200 -400 {lab=rref_return}
C {lab_pin.sym} 3200 -370 0 1 {name=l45 lab=rref_return}
C {lab_pin.sym} 3160 -370 0 0 {name=l46 lab=gate5}
N 3200 -340 3200 -290 {lab=leg5}
C {lab_pin.sym} 3180 -260 0 0 {name=l47 lab=vss}
N 2950 -180 3200 -180 {lab=replica}
N 3200 -230 3200 -180 {lab=replica}
T {switches as in rx_term, bodies on the return, gates down to gate_low} 1700 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 -180 0 1 {name=l48 lab=replica}
N 3200 -450 3350 -450 {lab=rref_return}
N 3200 -180 3350 -180 {lab=replica}
C {sky130_fd_pr/res_high_po.sym} 3350 -390 0 0 {name=Rtapt W=0.35 L=2 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3350 -300 0 0 {name=Rtapb W=0.35 L=14 mult=1 model=res_high_po spiceprefix=X}
N 3350 -450 3350 -420 {lab=rref_return}
N 3350 -360 3350 -345 {lab=sense}
N 3350 -345 3350 -330 {lab=sense}
N 3350 -270 3350 -180 {lab=replica}
C {lab_pin.sym} 3350 -345 0 1 {name=l49 lab=sense}
C {lab_pin.sym} 3330 -390 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 3330 -300 0 0 {name=l51 lab=vss}
T {tap about 1/6 down the replica drop, half the switch drop:} 3460 -420 0 0 0.15 0.15 {}
T {gate_low is referred to it, so the switches see the termination's gate drive} 3460 -400 0 0 0.15 0.15 {}
T {sinks swapped with the comparator inputs} 300 -60 0 0 0.3 0.3 {}
N 500 -300 500 40 {lab=rref}
C {lab_pin.sym} 500 -300 0 0 {name=l52 lab=rref}
T {bench rref 50 ohm to rref_return} 520 -310 0 0 0.2 0.2 {}
N 400 40 500 40 {lab=rref}
N 500 40 600 40 {lab=rref}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=Mdir1 W=10 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=Mswap2 W=10 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 40 400 70 {lab=rref}
N 600 40 600 70 {lab=rref}
C {lab_pin.sym} 360 100 0 0 {name=l53 lab=dir}
C {lab_pin.sym} 560 100 0 0 {name=l54 lab=cross}
C {lab_pin.sym} 400 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l56 lab=vss}
T {40 um, 30 ohm in the sink's headroom} 180 90 0 0 0.15 0.15 {}
N 1950 -180 1950 40 {lab=replica}
N 1800 40 1950 40 {lab=replica}
N 1950 40 2000 40 {lab=replica}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 1 {name=Mdir2 W=10 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 100 0 1 {name=Mswap1 W=10 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 40 2000 70 {lab=replica}
N 1800 40 1800 70 {lab=replica}
C {lab_pin.sym} 2040 100 0 1 {name=l57 lab=dir}
C {lab_pin.sym} 1840 100 0 1 {name=l58 lab=cross}
C {lab_pin.sym} 2000 100 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1800 100 0 0 {name=l60 lab=vss}
T {same as the left half} 2060 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=Msink1 W=5 L=0.5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {I_cal, 40 diode units} 590 294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 1 {name=Msink2 W=5 L=0.5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to Msink1} 1750 294 0 0 0.2 0.2 {}
N 400 130 400 200 {lab=sink1}
N 400 200 500 200 {lab=sink1}
N 500 200 1800 200 {lab=sink1}
N 1800 200 1800 130 {lab=sink1}
N 500 200 500 270 {lab=sink1}
N 600 130 600 230 {lab=sink2}
N 600 230 1900 230 {lab=sink2}
N 1900 230 2000 230 {lab=sink2}
N 2000 230 2000 130 {lab=sink2}
N 1900 230 1900 270 {lab=sink2}
C {lab_pin.sym} 460 300 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 1940 300 0 1 {name=l62 lab=nbias}
C {lab_pin.sym} 500 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1900 300 0 0 {name=l64 lab=vss}
N 500 330 500 700 {lab=vss}
N 1900 330 1900 700 {lab=vss}
T {comparator input swap} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -360 0 0 {name=Mtgapn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -260 0 0 {name=Mtgapp W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -390 760 -390 {lab=rref}
N 820 -290 760 -290 {lab=rref}
N 760 -390 760 -340 {lab=rref}
N 760 -340 760 -290 {lab=rref}
N 820 -330 860 -330 {lab=cmp_p}
N 820 -230 860 -230 {lab=cmp_p}
N 860 -330 860 -230 {lab=cmp_p}
C {lab_pin.sym} 780 -360 0 0 {name=l65 lab=swap_b}
C {lab_pin.sym} 780 -260 0 0 {name=l66 lab=cal_swap}
C {lab_pin.sym} 820 -360 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 -260 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -160 0 0 {name=Mtgbpn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=Mtgbpp W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -190 760 -190 {lab=replica}
N 820 -90 760 -90 {lab=replica}
N 760 -190 760 -140 {lab=replica}
N 760 -140 760 -90 {lab=replica}
N 820 -130 860 -130 {lab=cmp_p}
N 820 -30 860 -30 {lab=cmp_p}
N 860 -130 860 -30 {lab=cmp_p}
C {lab_pin.sym} 780 -160 0 0 {name=l69 lab=cal_swap}
C {lab_pin.sym} 780 -60 0 0 {name=l70 lab=swap_b}
C {lab_pin.sym} 820 -160 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 760 -340 0 0 {name=l73 lab=rref}
C {lab_pin.sym} 760 -140 0 0 {name=l74 lab=replica}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -360 0 0 {name=Mtgbnn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -260 0 0 {name=Mtgbnp W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -390 960 -390 {lab=replica}
N 1020 -290 960 -290 {lab=replica}
N 960 -390 960 -340 {lab=replica}
N 960 -340 960 -290 {lab=replica}
N 1020 -330 1060 -330 {lab=cmp_n}
N 1020 -230 1060 -230 {lab=cmp_n}
N 1060 -330 1060 -230 {lab=cmp_n}
C {lab_pin.sym} 980 -360 0 0 {name=l75 lab=swap_b}
C {lab_pin.sym} 980 -260 0 0 {name=l76 lab=cal_swap}
C {lab_pin.sym} 1020 -360 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 -260 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -160 0 0 {name=Mtgann W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -60 0 0 {name=Mtganp W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -190 960 -190 {lab=rref}
N 1020 -90 960 -90 {lab=rref}
N 960 -190 960 -140 {lab=rref}
N 960 -140 960 -90 {lab=rref}
N 1020 -130 1060 -130 {lab=cmp_n}
N 1020 -30 1060 -30 {lab=cmp_n}
N 1060 -130 1060 -30 {lab=cmp_n}
C {lab_pin.sym} 980 -160 0 0 {name=l79 lab=cal_swap}
C {lab_pin.sym} 980 -60 0 0 {name=l80 lab=swap_b}
C {lab_pin.sym} 1020 -160 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 960 -340 0 0 {name=l83 lab=replica}
C {lab_pin.sym} 960 -140 0 0 {name=l84 lab=rref}
T {lvt, on at 1 V in and 1.71 V supply (ss)} 760 -460 0 0 0.2 0.2 {}
N 860 -230 860 -130 {lab=cmp_p}
N 1060 -230 1060 -130 {lab=cmp_n}
N 860 -30 860 10 {lab=cmp_p}
N 860 10 920 10 {lab=cmp_p}
N 920 10 1200 10 {lab=cmp_p}
N 1060 -30 1060 40 {lab=cmp_n}
N 1060 40 1100 40 {lab=cmp_n}
N 1100 40 1200 40 {lab=cmp_n}
C {opin.sym} 1200 10 0 0 {name=p90 lab=cmp_p}
C {opin.sym} 1200 40 0 0 {name=p91 lab=cmp_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=Cholp W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=Choln W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 920 10 920 70 {lab=cmp_p}
N 1100 40 1100 70 {lab=cmp_n}
N 920 130 920 700 {lab=vss}
N 1100 130 1100 700 {lab=vss}
T {0.5 pF holds off the kickback} 700 140 0 0 0.15 0.15 {}
T {to the input pair of one rx_cmp,} 1230 70 0 0 0.2 0.2 {}
T {its reference pair tied to rref} 1230 95 0 0 0.2 0.2 {}
T {control logic, static CMOS} -1480 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 850 0 0 {name=Minvenp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1400 950 0 0 {name=Minvenn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 820 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -1380 850 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} -1380 980 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -1380 950 0 1 {name=l88 lab=vss}
N -1380 880 -1380 900 {lab=en_b}
N -1380 900 -1380 920 {lab=en_b}
N -1380 900 -1340 900 {lab=en_b}
C {lab_pin.sym} -1340 900 0 1 {name=l89 lab=en_b}
N -1420 850 -1420 900 {lab=cal_en}
N -1420 900 -1420 950 {lab=cal_en}
N -1460 900 -1420 900 {lab=cal_en}
C {lab_pin.sym} -1460 900 0 0 {name=l90 lab=cal_en}
C {sky130_fd_pr/pfet_01v8.sym} -1200 850 0 0 {name=Minvswp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 950 0 0 {name=Minvswn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 820 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -1180 850 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} -1180 980 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -1180 950 0 1 {name=l94 lab=vss}
N -1180 880 -1180 900 {lab=swap_b}
N -1180 900 -1180 920 {lab=swap_b}
N -1180 900 -1140 900 {lab=swap_b}
C {lab_pin.sym} -1140 900 0 1 {name=l95 lab=swap_b}
N -1220 850 -1220 900 {lab=cal_swap}
N -1220 900 -1220 950 {lab=cal_swap}
N -1260 900 -1220 900 {lab=cal_swap}
C {lab_pin.sym} -1260 900 0 0 {name=l96 lab=cal_swap}
C {sky130_fd_pr/pfet_01v8.sym} -1000 850 0 0 {name=Mndpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -880 850 0 0 {name=Mndpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 950 0 0 {name=Mndna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 1030 0 0 {name=Mndnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 820 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -980 850 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -860 820 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -860 850 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -860 950 0 1 {name=l101 lab=vss}
C {lab_pin.sym} -860 1030 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -860 1060 0 1 {name=l103 lab=vss}
N -980 880 -980 900 {lab=dir_b}
N -980 900 -860 900 {lab=dir_b}
N -860 880 -860 900 {lab=dir_b}
N -860 900 -860 920 {lab=dir_b}
N -860 900 -800 900 {lab=dir_b}
C {lab_pin.sym} -800 900 0 1 {name=l104 lab=dir_b}
N -860 980 -860 1000 {lab=Mnd_mid}
C {lab_pin.sym} -1020 850 0 0 {name=l105 lab=cal_en}
C {lab_pin.sym} -900 950 0 0 {name=l106 lab=cal_en}
C {lab_pin.sym} -900 850 0 0 {name=l107 lab=swap_b}
C {lab_pin.sym} -900 1030 0 0 {name=l108 lab=swap_b}
C {sky130_fd_pr/pfet_01v8.sym} -700 850 0 0 {name=Minvdp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 950 0 0 {name=Minvdn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 820 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -680 850 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} -680 980 0 1 {name=l111 lab=vss}
C {lab_pin.sym} -680 950 0 1 {name=l112 lab=vss}
N -680 880 -680 900 {lab=dir}
N -680 900 -680 920 {lab=dir}
N -680 900 -640 900 {lab=dir}
C {lab_pin.sym} -640 900 0 1 {name=l113 lab=dir}
N -720 850 -720 900 {lab=dir_b}
N -720 900 -720 950 {lab=dir_b}
N -760 900 -720 900 {lab=dir_b}
C {lab_pin.sym} -760 900 0 0 {name=l114 lab=dir_b}
C {sky130_fd_pr/pfet_01v8.sym} -500 850 0 0 {name=Mncpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -380 850 0 0 {name=Mncpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 950 0 0 {name=Mncna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 1030 0 0 {name=Mncnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 820 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -480 850 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -360 820 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -360 850 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -360 950 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -360 1030 0 1 {name=l120 lab=vss}
C {lab_pin.sym} -360 1060 0 1 {name=l121 lab=vss}
N -480 880 -480 900 {lab=cross_b}
N -480 900 -360 900 {lab=cross_b}
N -360 880 -360 900 {lab=cross_b}
N -360 900 -360 920 {lab=cross_b}
N -360 900 -300 900 {lab=cross_b}
C {lab_pin.sym} -300 900 0 1 {name=l122 lab=cross_b}
N -360 980 -360 1000 {lab=Mnc_mid}
C {lab_pin.sym} -520 850 0 0 {name=l123 lab=cal_en}
C {lab_pin.sym} -400 950 0 0 {name=l124 lab=cal_en}
C {lab_pin.sym} -400 850 0 0 {name=l125 lab=cal_swap}
C {lab_pin.sym} -400 1030 0 0 {name=l126 lab=cal_swap}
C {sky130_fd_pr/pfet_01v8.sym} -200 850 0 0 {name=Minvcp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 950 0 0 {name=Minvcn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 820 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -180 850 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} -180 980 0 1 {name=l129 lab=vss}
C {lab_pin.sym} -180 950 0 1 {name=l130 lab=vss}
N -180 880 -180 900 {lab=cross}
N -180 900 -180 920 {lab=cross}
N -180 900 -140 900 {lab=cross}
C {lab_pin.sym} -140 900 0 1 {name=l131 lab=cross}
N -220 850 -220 900 {lab=cross_b}
N -220 900 -220 950 {lab=cross_b}
N -260 900 -220 900 {lab=cross_b}
C {lab_pin.sym} -260 900 0 0 {name=l132 lab=cross_b}
T {steering gates: dir straight, cross swapped, both low out of CAL} -1000 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 850 0 0 {name=Mic0p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 950 0 0 {name=Mic0n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 820 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2220 850 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2220 950 0 1 {name=l136 lab=vss}
N 2220 880 2220 900 {lab=gate0}
N 2220 900 2220 920 {lab=gate0}
N 2220 900 2260 900 {lab=gate0}
C {lab_pin.sym} 2260 900 0 1 {name=l137 lab=gate0}
N 2180 850 2180 900 {lab=cal_code0}
N 2180 900 2180 950 {lab=cal_code0}
N 2140 900 2180 900 {lab=cal_code0}
C {lab_pin.sym} 2140 900 0 0 {name=l138 lab=cal_code0}
C {sky130_fd_pr/pfet_01v8.sym} 2400 850 0 0 {name=Mic1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 950 0 0 {name=Mic1n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 820 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2420 850 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 2420 950 0 1 {name=l142 lab=vss}
N 2420 880 2420 900 {lab=gate1}
N 2420 900 2420 920 {lab=gate1}
N 2420 900 2460 900 {lab=gate1}
C {lab_pin.sym} 2460 900 0 1 {name=l143 lab=gate1}
N 2380 850 2380 900 {lab=cal_code1}
N 2380 900 2380 950 {lab=cal_code1}
N 2340 900 2380 900 {lab=cal_code1}
C {lab_pin.sym} 2340 900 0 0 {name=l144 lab=cal_code1}
C {sky130_fd_pr/pfet_01v8.sym} 2600 850 0 0 {name=Mic2p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 950 0 0 {name=Mic2n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 820 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2620 850 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2620 950 0 1 {name=l148 lab=vss}
N 2620 880 2620 900 {lab=gate2}
N 2620 900 2620 920 {lab=gate2}
N 2620 900 2660 900 {lab=gate2}
C {lab_pin.sym} 2660 900 0 1 {name=l149 lab=gate2}
N 2580 850 2580 900 {lab=cal_code2}
N 2580 900 2580 950 {lab=cal_code2}
N 2540 900 2580 900 {lab=cal_code2}
C {lab_pin.sym} 2540 900 0 0 {name=l150 lab=cal_code2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 850 0 0 {name=Mic3p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 950 0 0 {name=Mic3n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 820 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2820 850 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 2820 950 0 1 {name=l154 lab=vss}
N 2820 880 2820 900 {lab=gate3}
N 2820 900 2820 920 {lab=gate3}
N 2820 900 2860 900 {lab=gate3}
C {lab_pin.sym} 2860 900 0 1 {name=l155 lab=gate3}
N 2780 850 2780 900 {lab=cal_code3}
N 2780 900 2780 950 {lab=cal_code3}
N 2740 900 2780 900 {lab=cal_code3}
C {lab_pin.sym} 2740 900 0 0 {name=l156 lab=cal_code3}
C {sky130_fd_pr/pfet_01v8.sym} 3000 850 0 0 {name=Mic4p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 950 0 0 {name=Mic4n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 820 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3020 850 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 3020 950 0 1 {name=l160 lab=vss}
N 3020 880 3020 900 {lab=gate4}
N 3020 900 3020 920 {lab=gate4}
N 3020 900 3060 900 {lab=gate4}
C {lab_pin.sym} 3060 900 0 1 {name=l161 lab=gate4}
N 2980 850 2980 900 {lab=cal_code4}
N 2980 900 2980 950 {lab=cal_code4}
N 2940 900 2980 900 {lab=cal_code4}
C {lab_pin.sym} 2940 900 0 0 {name=l162 lab=cal_code4}
C {sky130_fd_pr/pfet_01v8.sym} 3200 850 0 0 {name=Mic5p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 950 0 0 {name=Mic5n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 820 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3220 850 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 3220 950 0 1 {name=l166 lab=vss}
N 3220 880 3220 900 {lab=gate5}
N 3220 900 3220 920 {lab=gate5}
N 3220 900 3260 900 {lab=gate5}
C {lab_pin.sym} 3260 900 0 1 {name=l167 lab=gate5}
N 3180 850 3180 900 {lab=cal_code5}
N 3180 900 3180 950 {lab=cal_code5}
N 3140 900 3180 900 {lab=cal_code5}
C {lab_pin.sym} 3140 900 0 0 {name=l168 lab=cal_code5}
T {code inverters, as in rx_term, low rail gate_low} 2200 1100 0 0 0.2 0.2 {}
T {I_cal a sink: 3.6 mA at tt, 2.8 at ss, 4.6 at ff (40 diode units).} -2000 -380 0 0 0.2 0.2 {}
N 2220 980 2220 1020 {lab=gate_low}
N 2420 980 2420 1020 {lab=gate_low}
N 2620 980 2620 1020 {lab=gate_low}
N 2820 980 2820 1020 {lab=gate_low}
N 3020 980 3020 1020 {lab=gate_low}
N 3220 980 3220 1020 {lab=gate_low}
N 2220 1020 2420 1020 {lab=gate_low}
N 2420 1020 2620 1020 {lab=gate_low}
N 2620 1020 2820 1020 {lab=gate_low}
N 2820 1020 3020 1020 {lab=gate_low}
N 3020 1020 3220 1020 {lab=gate_low}
N 3220 1020 3300 1020 {lab=gate_low}
C {lab_pin.sym} 3300 1020 0 1 {name=l501 lab=gate_low}
T {gate low rail: sense tap less the drop of rx_term} 3800 -900 0 0 0.3 0.3 {}
T {bias always on (29 uA at tt), so the rail is up within a step of cal_en} 3800 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 -630 0 0 {name=Rgb W=0.35 L=300 mult=8 model=res_high_po spiceprefix=X}
T {8 x Rb of rx_term} 3920 -594 0 0 0.15 0.15 {}
N 3900 -660 3900 -700 {lab=vdd}
C {lab_pin.sym} 3880 -630 0 0 {name=l502 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -500 0 0 {name=Mgb W=4 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x Mb: the 33 sink gates, kicked by gate_low at cal_en,} 3990 -492 0 0 0.15 0.15 {}
T {settle in 20 ns, not 150 ns} 3990 -472 0 0 0.15 0.15 {}
N 3900 -600 3900 -550 {lab=gate_bias}
N 3900 -550 3900 -530 {lab=gate_bias}
N 3860 -500 3860 -550 {lab=gate_bias}
N 3860 -550 3900 -550 {lab=gate_bias}
N 3900 -550 3980 -550 {lab=gate_bias}
N 3980 -550 3980 230 {lab=gate_bias}
C {lab_pin.sym} 3980 -550 0 1 {name=l503 lab=gate_bias}
N 3900 -500 3940 -500 {lab=vss}
C {lab_pin.sym} 3940 -500 0 1 {name=l504 lab=vss}
N 3900 -470 3900 700 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4040 100 0 0 {name=Rgd W=0.35 L=80 mult=1 model=res_high_po spiceprefix=X}
T {as Rd of rx_term} 4060 136 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 230 0 0 {name=Mgd W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as Md of rx_term} 4130 238 0 0 0.15 0.15 {}
N 4040 70 4040 40 {lab=sense}
C {lab_pin.sym} 4040 40 0 1 {name=l505 lab=sense}
C {lab_pin.sym} 4020 100 0 0 {name=l506 lab=vss}
N 4040 130 4040 170 {lab=gate_drop}
N 4040 170 4040 200 {lab=gate_drop}
N 3980 230 4000 230 {lab=gate_bias}
N 4040 230 4080 230 {lab=vss}
C {lab_pin.sym} 4080 230 0 1 {name=l507 lab=vss}
N 4040 260 4040 700 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4280 -400 0 0 {name=Mgf W=1 L=0.25 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 x Mf of rx_term, same density} 4390 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4280 300 0 0 {name=Mgs W=4 L=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 x Ms: 70 uA takes the code steps} 4390 308 0 0 0.15 0.15 {}
N 4040 170 4200 170 {lab=gate_drop}
N 4200 170 4200 -400 {lab=gate_drop}
N 4200 -400 4260 -400 {lab=gate_drop}
C {lab_pin.sym} 4200 170 0 1 {name=l508 lab=gate_drop}
N 4300 -430 4300 -700 {lab=vdd}
N 4300 -400 4340 -400 {lab=gate_low}
C {lab_pin.sym} 4340 -400 0 1 {name=l509 lab=gate_low}
N 4300 -370 4300 -200 {lab=gate_low}
N 4300 -200 4300 0 {lab=gate_low}
N 4300 0 4300 270 {lab=gate_low}
N 3980 300 4260 300 {lab=gate_bias}
N 3980 230 3980 300 {lab=gate_bias}
N 4300 300 4340 300 {lab=vss}
C {lab_pin.sym} 4340 300 0 1 {name=l510 lab=vss}
N 4300 330 4300 700 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4460 -170 0 0 {name=Cg W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {holds gate_low to the return} 4485 -180 0 0 0.15 0.15 {}
N 4300 -200 4460 -200 {lab=gate_low}
N 4460 -140 4460 -100 {lab=rref_return}
C {lab_pin.sym} 4460 -100 0 1 {name=l511 lab=rref_return}
C {sky130_fd_pr/nfet_01v8.sym} 4520 80 0 0 {name=Mgc W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rail at ground out of CAL} 4630 88 0 0 0.15 0.15 {}
N 4300 0 4540 0 {lab=gate_low}
N 4540 0 4540 50 {lab=gate_low}
N 4500 80 4460 80 {lab=en_b}
C {lab_pin.sym} 4460 80 0 0 {name=l512 lab=en_b}
N 4540 80 4580 80 {lab=vss}
C {lab_pin.sym} 4580 80 0 1 {name=l513 lab=vss}
N 4540 110 4540 700 {lab=vss}
C {lab_pin.sym} 4300 -300 0 1 {name=l514 lab=gate_low}
N 3900 700 4040 700 {lab=vss}
N 4040 700 4300 700 {lab=vss}
N 4300 700 4540 700 {lab=vss}
N 3400 700 3900 700 {lab=vss}
N 3400 -700 3900 -700 {lab=vdd}
N 3900 -700 4300 -700 {lab=vdd}
