v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch  -  segmented termination with code legs} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 30 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 60 0 0 {name=p3 lab=ctap}
C {ipin.sym} -400 90 0 0 {name=p4 lab=code0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=code3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=code4}
C {ipin.sym} -400 240 0 0 {name=p9 lab=code5}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mip0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=gate0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static gate driver} 45 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Min0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=gate0}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {static gate driver} 45 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=Mip1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l9 lab=gate1}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=code1}
C {lab_pin.sym} 270 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 0 0 1 {name=l12 lab=vdd}
T {static gate driver} 295 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=Min1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l13 lab=gate1}
C {lab_pin.sym} 230 150 0 0 {name=l14 lab=code1}
C {lab_pin.sym} 270 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 150 0 1 {name=l16 lab=vss}
T {static gate driver} 295 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mip2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=gate2}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=code2}
C {lab_pin.sym} 520 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vdd}
T {static gate driver} 545 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=Min2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l21 lab=gate2}
C {lab_pin.sym} 480 150 0 0 {name=l22 lab=code2}
C {lab_pin.sym} 520 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
T {static gate driver} 545 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=Mip3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l25 lab=gate3}
C {lab_pin.sym} 730 0 0 0 {name=l26 lab=code3}
C {lab_pin.sym} 770 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 770 0 0 1 {name=l28 lab=vdd}
T {static gate driver} 795 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=Min3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l29 lab=gate3}
C {lab_pin.sym} 730 150 0 0 {name=l30 lab=code3}
C {lab_pin.sym} 770 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l32 lab=vss}
T {static gate driver} 795 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mip4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l33 lab=gate4}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=code4}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=vdd}
T {static gate driver} 1045 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=Min4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l37 lab=gate4}
C {lab_pin.sym} 980 150 0 0 {name=l38 lab=code4}
C {lab_pin.sym} 1020 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l40 lab=vss}
T {static gate driver} 1045 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=Mip5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l41 lab=gate5}
C {lab_pin.sym} 1230 0 0 0 {name=l42 lab=code5}
C {lab_pin.sym} 1270 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1270 0 0 1 {name=l44 lab=vdd}
T {static gate driver} 1295 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 150 0 0 {name=Min5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 120 0 1 {name=l45 lab=gate5}
C {lab_pin.sym} 1230 150 0 0 {name=l46 lab=code5}
C {lab_pin.sym} 1270 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1270 150 0 1 {name=l48 lab=vss}
T {static gate driver} 1295 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rfp W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=40}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=inp}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=fixedp}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=vss}
T {fixed weight 40 units} 25 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Msfp W=8 L=0.15 nf=2 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l52 lab=fixedp}
C {lab_pin.sym} -20 550 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l54 lab=ctap}
C {lab_pin.sym} 20 550 0 1 {name=l55 lab=ctap}
T {always on, tracks the coded switches} 45 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 400 0 0 {name=R0p W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 370 0 0 {name=l56 lab=inp}
C {lab_pin.sym} 250 430 0 0 {name=l57 lab=leg0p}
C {lab_pin.sym} 230 400 0 0 {name=l58 lab=vss}
T {unit 0.35 um leg, least pad capacitance} 275 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 550 0 0 {name=Ms0p W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 580 0 1 {name=l59 lab=leg0p}
C {lab_pin.sym} 230 550 0 0 {name=l60 lab=gate0}
C {lab_pin.sym} 270 520 0 1 {name=l61 lab=ctap}
C {lab_pin.sym} 270 550 0 1 {name=l62 lab=ctap}
T {about 1/4 of the leg, body on ctap} 295 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=R1p W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 500 370 0 0 {name=l63 lab=inp}
C {lab_pin.sym} 500 430 0 0 {name=l64 lab=leg1p}
C {lab_pin.sym} 480 400 0 0 {name=l65 lab=vss}
T {2 units} 525 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 550 0 0 {name=Ms1p W=8 L=0.15 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 580 0 1 {name=l66 lab=leg1p}
C {lab_pin.sym} 480 550 0 0 {name=l67 lab=gate1}
C {lab_pin.sym} 520 520 0 1 {name=l68 lab=ctap}
C {lab_pin.sym} 520 550 0 1 {name=l69 lab=ctap}
T {2 units} 545 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 400 0 0 {name=R2p W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 750 370 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 750 430 0 0 {name=l71 lab=leg2p}
C {lab_pin.sym} 730 400 0 0 {name=l72 lab=vss}
T {4 units} 775 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 550 0 0 {name=Ms2p W=8 L=0.15 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 580 0 1 {name=l73 lab=leg2p}
C {lab_pin.sym} 730 550 0 0 {name=l74 lab=gate2}
C {lab_pin.sym} 770 520 0 1 {name=l75 lab=ctap}
C {lab_pin.sym} 770 550 0 1 {name=l76 lab=ctap}
T {4 units} 795 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R3p W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1000 370 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 1000 430 0 0 {name=l78 lab=leg3p}
C {lab_pin.sym} 980 400 0 0 {name=l79 lab=vss}
T {8 units} 1025 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=Ms3p W=8 L=0.15 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 580 0 1 {name=l80 lab=leg3p}
C {lab_pin.sym} 980 550 0 0 {name=l81 lab=gate3}
C {lab_pin.sym} 1020 520 0 1 {name=l82 lab=ctap}
C {lab_pin.sym} 1020 550 0 1 {name=l83 lab=ctap}
T {8 units} 1045 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 400 0 0 {name=R4p W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 1250 370 0 0 {name=l84 lab=inp}
C {lab_pin.sym} 1250 430 0 0 {name=l85 lab=leg4p}
C {lab_pin.sym} 1230 400 0 0 {name=l86 lab=vss}
T {16 units} 1275 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 550 0 0 {name=Ms4p W=8 L=0.15 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 580 0 1 {name=l87 lab=leg4p}
C {lab_pin.sym} 1230 550 0 0 {name=l88 lab=gate4}
C {lab_pin.sym} 1270 520 0 1 {name=l89 lab=ctap}
C {lab_pin.sym} 1270 550 0 1 {name=l90 lab=ctap}
T {16 units} 1295 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R5p W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 1500 370 0 0 {name=l91 lab=inp}
C {lab_pin.sym} 1500 430 0 0 {name=l92 lab=leg5p}
C {lab_pin.sym} 1480 400 0 0 {name=l93 lab=vss}
T {32 units} 1525 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=Ms5p W=8 L=0.15 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 580 0 1 {name=l94 lab=leg5p}
C {lab_pin.sym} 1480 550 0 0 {name=l95 lab=gate5}
C {lab_pin.sym} 1520 520 0 1 {name=l96 lab=ctap}
C {lab_pin.sym} 1520 550 0 1 {name=l97 lab=ctap}
T {32 units} 1545 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rfn W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=40}
C {lab_pin.sym} 0 770 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 0 830 0 0 {name=l99 lab=fixedn}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=vss}
T {fixed weight 40 units} 25 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=Msfn W=8 L=0.15 nf=2 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l101 lab=fixedn}
C {lab_pin.sym} -20 950 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l103 lab=ctap}
C {lab_pin.sym} 20 950 0 1 {name=l104 lab=ctap}
T {always on, tracks the coded switches} 45 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 800 0 0 {name=R0n W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 770 0 0 {name=l105 lab=inn}
C {lab_pin.sym} 250 830 0 0 {name=l106 lab=leg0n}
C {lab_pin.sym} 230 800 0 0 {name=l107 lab=vss}
T {unit 0.35 um leg, least pad capacitance} 275 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 950 0 0 {name=Ms0n W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 980 0 1 {name=l108 lab=leg0n}
C {lab_pin.sym} 230 950 0 0 {name=l109 lab=gate0}
C {lab_pin.sym} 270 920 0 1 {name=l110 lab=ctap}
C {lab_pin.sym} 270 950 0 1 {name=l111 lab=ctap}
T {about 1/4 of the leg, body on ctap} 295 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R1n W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 500 770 0 0 {name=l112 lab=inn}
C {lab_pin.sym} 500 830 0 0 {name=l113 lab=leg1n}
C {lab_pin.sym} 480 800 0 0 {name=l114 lab=vss}
T {2 units} 525 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 950 0 0 {name=Ms1n W=8 L=0.15 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 980 0 1 {name=l115 lab=leg1n}
C {lab_pin.sym} 480 950 0 0 {name=l116 lab=gate1}
C {lab_pin.sym} 520 920 0 1 {name=l117 lab=ctap}
C {lab_pin.sym} 520 950 0 1 {name=l118 lab=ctap}
T {2 units} 545 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 800 0 0 {name=R2n W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 750 770 0 0 {name=l119 lab=inn}
C {lab_pin.sym} 750 830 0 0 {name=l120 lab=leg2n}
C {lab_pin.sym} 730 800 0 0 {name=l121 lab=vss}
T {4 units} 775 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 950 0 0 {name=Ms2n W=8 L=0.15 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 980 0 1 {name=l122 lab=leg2n}
C {lab_pin.sym} 730 950 0 0 {name=l123 lab=gate2}
C {lab_pin.sym} 770 920 0 1 {name=l124 lab=ctap}
C {lab_pin.sym} 770 950 0 1 {name=l125 lab=ctap}
T {4 units} 795 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R3n W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1000 770 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 1000 830 0 0 {name=l127 lab=leg3n}
C {lab_pin.sym} 980 800 0 0 {name=l128 lab=vss}
T {8 units} 1025 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=Ms3n W=8 L=0.15 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 980 0 1 {name=l129 lab=leg3n}
C {lab_pin.sym} 980 950 0 0 {name=l130 lab=gate3}
C {lab_pin.sym} 1020 920 0 1 {name=l131 lab=ctap}
C {lab_pin.sym} 1020 950 0 1 {name=l132 lab=ctap}
T {8 units} 1045 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 800 0 0 {name=R4n W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 1250 770 0 0 {name=l133 lab=inn}
C {lab_pin.sym} 1250 830 0 0 {name=l134 lab=leg4n}
C {lab_pin.sym} 1230 800 0 0 {name=l135 lab=vss}
T {16 units} 1275 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 950 0 0 {name=Ms4n W=8 L=0.15 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 980 0 1 {name=l136 lab=leg4n}
C {lab_pin.sym} 1230 950 0 0 {name=l137 lab=gate4}
C {lab_pin.sym} 1270 920 0 1 {name=l138 lab=ctap}
C {lab_pin.sym} 1270 950 0 1 {name=l139 lab=ctap}
T {16 units} 1295 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R5n W=0.35 L=1.72 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 1500 770 0 0 {name=l140 lab=inn}
C {lab_pin.sym} 1500 830 0 0 {name=l141 lab=leg5n}
C {lab_pin.sym} 1480 800 0 0 {name=l142 lab=vss}
T {32 units} 1525 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 950 0 0 {name=Ms5n W=8 L=0.15 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 980 0 1 {name=l143 lab=leg5n}
C {lab_pin.sym} 1480 950 0 0 {name=l144 lab=gate5}
C {lab_pin.sym} 1520 920 0 1 {name=l145 lab=ctap}
C {lab_pin.sym} 1520 950 0 1 {name=l146 lab=ctap}
T {32 units} 1545 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Cd W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l147 lab=ctap}
C {lab_pin.sym} 0 1330 0 0 {name=l148 lab=vss}
T {centre-tap decoupling, 3.6 pF} 25 1290 0 0 0.2 0.2 {}
