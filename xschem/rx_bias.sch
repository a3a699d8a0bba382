v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=code0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=code4}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=code5}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p9 lab=ictle}
C {opin.sym} -400 -240 0 0 {name=p10 lab=isrc}
C {opin.sym} -400 -200 0 0 {name=p11 lab=isnk}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
T {rx_bias.sch  -  iref mirrors and code-scaled ladder currents} -400 -760 0 0 0.4 0.4 {}
C {code_shown.sym} -400 0 0 0 {name=s1 only_toplevel=false value=".param units_fixed=19"}
T {40 fixed termination legs less 21 LSBs of switch} -400 40 0 0 0.2 0.2 {}
T {The code corrects each leg's switch as well as its resistor. The fixed weight leaves} -400 80 0 0 0.2 0.2 {}
T {out the switches' share at a 1.2 V pad common mode, so the ladder follows the resistor.} -400 100 0 0 0.2 0.2 {}
T {control inverters} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mipdp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 20 -600 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=pdb}
T {logic inverter, static} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -530 0 0 {name=Mipdn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -530 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 20 -530 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -560 0 1 {name=l7 lab=pdb}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {logic inverter, static} 60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=Mi0p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l9 lab=code0}
C {lab_pin.sym} 20 -440 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -410 0 1 {name=l12 lab=cb0}
T {logic inverter, static} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -370 0 0 {name=Mi0n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -370 0 0 {name=l13 lab=code0}
C {lab_pin.sym} 20 -370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l15 lab=cb0}
C {lab_pin.sym} 20 -340 0 1 {name=l16 lab=vss}
T {logic inverter, static} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=Mi1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l17 lab=code1}
C {lab_pin.sym} 20 -280 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -310 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=cb1}
T {logic inverter, static} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -210 0 0 {name=Mi1n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l21 lab=code1}
C {lab_pin.sym} 20 -210 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l23 lab=cb1}
C {lab_pin.sym} 20 -180 0 1 {name=l24 lab=vss}
T {logic inverter, static} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=Mi2p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l25 lab=code2}
C {lab_pin.sym} 20 -120 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l28 lab=cb2}
T {logic inverter, static} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=Mi2n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l29 lab=code2}
C {lab_pin.sym} 20 -50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l31 lab=cb2}
C {lab_pin.sym} 20 -20 0 1 {name=l32 lab=vss}
T {logic inverter, static} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=Mi3p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l33 lab=code3}
C {lab_pin.sym} 20 40 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 10 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l36 lab=cb3}
T {logic inverter, static} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 110 0 0 {name=Mi3n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 110 0 0 {name=l37 lab=code3}
C {lab_pin.sym} 20 110 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l39 lab=cb3}
C {lab_pin.sym} 20 140 0 1 {name=l40 lab=vss}
T {logic inverter, static} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mi4p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=code4}
C {lab_pin.sym} 20 200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l44 lab=cb4}
T {logic inverter, static} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=Mi4n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l45 lab=code4}
C {lab_pin.sym} 20 270 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l47 lab=cb4}
C {lab_pin.sym} 20 300 0 1 {name=l48 lab=vss}
T {logic inverter, static} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=Mi5p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l49 lab=code5}
C {lab_pin.sym} 20 360 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 390 0 1 {name=l52 lab=cb5}
T {logic inverter, static} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 430 0 0 {name=Mi5n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 430 0 0 {name=l53 lab=code5}
C {lab_pin.sym} 20 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l55 lab=cb5}
C {lab_pin.sym} 20 460 0 1 {name=l56 lab=vss}
T {logic inverter, static} 60 420 0 0 0.2 0.2 {}
T {iref cascoded diode and sinks} 600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=Rref W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -630 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 600 -570 0 1 {name=l58 lab=nref}
C {lab_pin.sym} 580 -600 0 0 {name=l59 lab=vss}
T {0.3 V at 100 uA sets unit VDS} 660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=Mrc W=5 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l60 lab=iref}
C {lab_pin.sym} 620 -500 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 620 -530 0 1 {name=l62 lab=nref}
C {lab_pin.sym} 620 -470 0 1 {name=l63 lab=sref}
T {cascode, 25 uA a unit} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -430 0 0 {name=Mr W=5 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l64 lab=nref}
C {lab_pin.sym} 620 -430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 620 -460 0 1 {name=l66 lab=sref}
C {lab_pin.sym} 620 -400 0 1 {name=l67 lab=vss}
T {25 uA unit, 4 for iref} 660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Msw W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l68 lab=pdb}
C {lab_pin.sym} 620 -300 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l70 lab=xp}
C {lab_pin.sym} 620 -270 0 1 {name=l71 lab=ar}
T {pd switch, small drop} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -230 0 0 {name=Msc W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -230 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 620 -230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 620 -260 0 1 {name=l74 lab=ar}
C {lab_pin.sym} 620 -200 0 1 {name=l75 lab=ss}
T {cascode as in the diode} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=Ms W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l76 lab=nref}
C {lab_pin.sym} 620 -160 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 620 -190 0 1 {name=l78 lab=ss}
C {lab_pin.sym} 620 -130 0 1 {name=l79 lab=vss}
T {2 units, 50 uA to the code bank} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=Mcw W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l80 lab=pdb}
C {lab_pin.sym} 620 -30 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l82 lab=pct}
C {lab_pin.sym} 620 0 0 1 {name=l83 lab=ac}
T {pd switch, small drop} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=Mcc W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 620 40 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 10 0 1 {name=l86 lab=ac}
C {lab_pin.sym} 620 70 0 1 {name=l87 lab=sc}
T {cascode as in the diode} 660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 110 0 0 {name=Mc W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 110 0 0 {name=l88 lab=nref}
C {lab_pin.sym} 620 110 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 620 80 0 1 {name=l90 lab=sc}
C {lab_pin.sym} 620 140 0 1 {name=l91 lab=vss}
T {1 unit, 25 uA to the CTLE mirror} 660 100 0 0 0.2 0.2 {}
T {CTLE tail reference} 1200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mcu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l92 lab=pdb}
C {lab_pin.sym} 1220 -600 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 -630 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 -570 0 1 {name=l95 lab=pct}
T {pulls the gate up in pd} 1260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=Mcd W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l96 lab=pct}
C {lab_pin.sym} 1220 -500 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1220 -530 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1220 -470 0 1 {name=l99 lab=pct}
T {lvt leaves the sink headroom} 1260 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=Mco W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l100 lab=pct}
C {lab_pin.sym} 1220 -400 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1220 -430 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l103 lab=ictle}
T {4x the diode, 100 uA} 1260 -410 0 0 0.2 0.2 {}
T {coded diode bank} 1800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Mgu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l104 lab=pdb}
C {lab_pin.sym} 1820 -600 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1820 -630 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1820 -570 0 1 {name=l107 lab=pg}
T {pulls the gate up in pd} 1860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -500 0 0 {name=Rp W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -530 0 1 {name=l108 lab=pg}
C {lab_pin.sym} 1800 -470 0 1 {name=l109 lab=xp}
C {lab_pin.sym} 1780 -500 0 0 {name=l110 lab=vss}
T {0.3 V at 50 uA sets unit VSD} 1860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=Mdc W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l111 lab=xp}
C {lab_pin.sym} 1820 -400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1820 -430 0 1 {name=l113 lab=dsum}
C {lab_pin.sym} 1820 -370 0 1 {name=l114 lab=pg}
T {wide cascode, low overdrive} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=Mwf W=1 L=0.15 nf=1 mult='units_fixed' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -260 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 1820 -260 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1820 -290 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1820 -230 0 1 {name=l118 lab=sf}
T {fixed leg switch, one per unit} 1860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -190 0 0 {name=Muf W=8 L=4 nf=1 mult='units_fixed' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -190 0 0 {name=l119 lab=pg}
C {lab_pin.sym} 1820 -190 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1820 -220 0 1 {name=l121 lab=sf}
C {lab_pin.sym} 1820 -160 0 1 {name=l122 lab=dsum}
T {fixed leg units, long for low CLM} 1860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=Mw0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l123 lab=cb0}
C {lab_pin.sym} 1820 -100 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1820 -130 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l126 lab=s0}
T {bit 0 switch, one per unit} 1860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -30 0 0 {name=Mu0 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 1820 -30 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1820 -60 0 1 {name=l129 lab=s0}
C {lab_pin.sym} 1820 0 0 1 {name=l130 lab=dsum}
T {bit 0 units, long for low CLM} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=Mw1 W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 60 0 0 {name=l131 lab=cb1}
C {lab_pin.sym} 1820 60 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1820 90 0 1 {name=l134 lab=s1}
T {bit 1 switch, one per unit} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 130 0 0 {name=Mu1 W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 130 0 0 {name=l135 lab=pg}
C {lab_pin.sym} 1820 130 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1820 100 0 1 {name=l137 lab=s1}
C {lab_pin.sym} 1820 160 0 1 {name=l138 lab=dsum}
T {bit 1 units, long for low CLM} 1860 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=Mw2 W=1 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l139 lab=cb2}
C {lab_pin.sym} 1820 220 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1820 190 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1820 250 0 1 {name=l142 lab=s2}
T {bit 2 switch, one per unit} 1860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 290 0 0 {name=Mu2 W=8 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l143 lab=pg}
C {lab_pin.sym} 1820 290 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l145 lab=s2}
C {lab_pin.sym} 1820 320 0 1 {name=l146 lab=dsum}
T {bit 2 units, long for low CLM} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=Mw3 W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 380 0 0 {name=l147 lab=cb3}
C {lab_pin.sym} 1820 380 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1820 350 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1820 410 0 1 {name=l150 lab=s3}
T {bit 3 switch, one per unit} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 450 0 0 {name=Mu3 W=8 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l151 lab=pg}
C {lab_pin.sym} 1820 450 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1820 420 0 1 {name=l153 lab=s3}
C {lab_pin.sym} 1820 480 0 1 {name=l154 lab=dsum}
T {bit 3 units, long for low CLM} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 540 0 0 {name=Mw4 W=1 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 540 0 0 {name=l155 lab=cb4}
C {lab_pin.sym} 1820 540 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1820 510 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1820 570 0 1 {name=l158 lab=s4}
T {bit 4 switch, one per unit} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 610 0 0 {name=Mu4 W=8 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 610 0 0 {name=l159 lab=pg}
C {lab_pin.sym} 1820 610 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1820 580 0 1 {name=l161 lab=s4}
C {lab_pin.sym} 1820 640 0 1 {name=l162 lab=dsum}
T {bit 4 units, long for low CLM} 1860 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=Mw5 W=1 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l163 lab=cb5}
C {lab_pin.sym} 1820 700 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1820 670 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1820 730 0 1 {name=l166 lab=s5}
T {bit 5 switch, one per unit} 1860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 770 0 0 {name=Mu5 W=8 L=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l167 lab=pg}
C {lab_pin.sym} 1820 770 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1820 740 0 1 {name=l169 lab=s5}
C {lab_pin.sym} 1820 800 0 1 {name=l170 lab=dsum}
T {bit 5 units, long for low CLM} 1860 760 0 0 0.2 0.2 {}
T {ladder outputs} 2400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=Mwa W=1 L=0.15 nf=1 mult='units_fixed+32' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l171 lab=pd}
C {lab_pin.sym} 2420 -600 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 2420 -630 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2420 -570 0 1 {name=l174 lab=sa}
T {unit switches, off in pd} 2460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -530 0 0 {name=Mua W=8 L=4 nf=1 mult='units_fixed+32' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -530 0 0 {name=l175 lab=pg}
C {lab_pin.sym} 2420 -530 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 2420 -560 0 1 {name=l177 lab=sa}
C {lab_pin.sym} 2420 -500 0 1 {name=l178 lab=da}
T {isrc: F+32 units, I_lad at mid code} 2460 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -460 0 0 {name=Mca W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -460 0 0 {name=l179 lab=xp}
C {lab_pin.sym} 2420 -460 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 2420 -490 0 1 {name=l181 lab=da}
C {lab_pin.sym} 2420 -430 0 1 {name=l182 lab=isrc}
T {cascode as in the bank} 2460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -340 0 0 {name=Mwb W=1 L=0.15 nf=1 mult='units_fixed+32' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -340 0 0 {name=l183 lab=pd}
C {lab_pin.sym} 2420 -340 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 2420 -370 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2420 -310 0 1 {name=l186 lab=sb}
T {unit switches, off in pd} 2460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -270 0 0 {name=Mub W=8 L=4 nf=1 mult='units_fixed+32' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -270 0 0 {name=l187 lab=pg}
C {lab_pin.sym} 2420 -270 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 2420 -300 0 1 {name=l189 lab=sb}
C {lab_pin.sym} 2420 -240 0 1 {name=l190 lab=db}
T {copy: F+32 units, I_lad at mid code} 2460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=Mcb W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l191 lab=xp}
C {lab_pin.sym} 2420 -200 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 2420 -230 0 1 {name=l193 lab=db}
C {lab_pin.sym} 2420 -170 0 1 {name=l194 lab=xn}
T {cascode as in the bank} 2460 -210 0 0 0.2 0.2 {}
T {ladder sink mirror} 2400 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 40 0 0 {name=Mnd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 40 0 0 {name=l195 lab=pd}
C {lab_pin.sym} 2420 40 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2420 10 0 1 {name=l197 lab=xn}
C {lab_pin.sym} 2420 70 0 1 {name=l198 lab=vss}
T {pulls the input down in pd} 2460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 140 0 0 {name=Rn W=1.41 L=25.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 110 0 1 {name=l199 lab=xn}
C {lab_pin.sym} 2400 170 0 1 {name=l200 lab=yn}
C {lab_pin.sym} 2380 140 0 0 {name=l201 lab=vss}
T {0.3 V at 50 uA sets unit VDS} 2460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=Mnc W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 240 0 0 {name=l202 lab=xn}
C {lab_pin.sym} 2420 240 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2420 210 0 1 {name=l204 lab=yn}
C {lab_pin.sym} 2420 270 0 1 {name=l205 lab=nd}
T {cascode, same density as iref} 2460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 310 0 0 {name=Mn W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 310 0 0 {name=l206 lab=yn}
C {lab_pin.sym} 2420 310 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2420 280 0 1 {name=l208 lab=nd}
C {lab_pin.sym} 2420 340 0 1 {name=l209 lab=vss}
T {2 units, 50 uA} 2460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=Mno W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l210 lab=yn}
C {lab_pin.sym} 2420 400 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2420 370 0 1 {name=l212 lab=no}
C {lab_pin.sym} 2420 430 0 1 {name=l213 lab=vss}
T {matches the diode side} 2460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 470 0 0 {name=Mnco W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l214 lab=xn}
C {lab_pin.sym} 2420 470 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2420 440 0 1 {name=l216 lab=isnk}
C {lab_pin.sym} 2420 500 0 1 {name=l217 lab=no}
T {cascode, isrc match} 2460 460 0 0 0.2 0.2 {}
