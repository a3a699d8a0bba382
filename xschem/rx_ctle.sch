v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_ctle.sch  -  CTLE with source degeneration and common-mode replica} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {opin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 180 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Md W=24 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {mirror unit, 100 uA} 45 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mpd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vss}
T {power-down clamp on the mirror gate} 295 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1 W=5 L=0.15 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=sourcep}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {lvt pair for tail headroom at 1.1 V input} 45 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 250 0 0 {name=M2 W=5 L=0.15 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 230 250 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 270 280 0 1 {name=l15 lab=sourcen}
C {lab_pin.sym} 270 250 0 1 {name=l16 lab=vss}
T {matches M1} 295 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mt1 W=24 L=0.25 nf=4 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=sourcep}
C {lab_pin.sym} -20 450 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=vss}
T {30 units, 3 mA a side} 45 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 450 0 0 {name=Mt2 W=24 L=0.25 nf=4 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 420 0 1 {name=l21 lab=sourcen}
C {lab_pin.sym} 230 450 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 270 480 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 450 0 1 {name=l24 lab=vss}
T {matches Mt1} 295 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=Rl1 W=2.85 L=11.7 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 500 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 500 130 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 480 100 0 0 {name=l27 lab=vss}
T {sets output CM near 1.1 V} 525 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 100 0 0 {name=Rl2 W=2.85 L=11.7 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 650 70 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 650 130 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 630 100 0 0 {name=l30 lab=vss}
T {matches Rl1} 675 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 350 0 0 {name=Rs W=1.41 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 320 0 0 {name=l31 lab=sourcep}
C {lab_pin.sym} 500 380 0 0 {name=l32 lab=sourcen}
C {lab_pin.sym} 480 350 0 0 {name=l33 lab=vss}
T {DC gain about 0.66} 525 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 350 0 0 {name=Cs1 W=20.5 L=20.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 650 320 0 0 {name=l34 lab=sourcep}
C {lab_pin.sym} 650 380 0 0 {name=l35 lab=sourcen}
T {zero low enough for 9 dB at 500 MHz into the hold load} 675 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 350 0 0 {name=Cs2 W=20.5 L=20.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 320 0 0 {name=l36 lab=sourcen}
C {lab_pin.sym} 800 380 0 0 {name=l37 lab=sourcep}
T {mirrored plates for symmetry} 825 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=Rr W=2.85 L=11.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1000 130 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 980 100 0 0 {name=l40 lab=vss}
T {one load unit, 1/6 scale} 1025 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=Mra W=5 L=0.15 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} 980 250 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1020 280 0 1 {name=l43 lab=sourcer}
C {lab_pin.sym} 1020 250 0 1 {name=l44 lab=vss}
T {replica half pair, gates at input CM} 1045 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 250 0 0 {name=Mrb W=5 L=0.15 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l45 lab=vcm}
C {lab_pin.sym} 1230 250 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1270 280 0 1 {name=l47 lab=sourcer}
C {lab_pin.sym} 1270 250 0 1 {name=l48 lab=vss}
T {matches Mra} 1295 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=Mtr W=24 L=0.25 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l49 lab=sourcer}
C {lab_pin.sym} 980 450 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1020 480 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=l52 lab=vss}
T {5 units, 1/6 of a side} 1045 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 450 0 0 {name=Cv W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1250 420 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 1250 480 0 0 {name=l54 lab=vss}
T {quiets vcm against kickback} 1275 440 0 0 0.2 0.2 {}
