v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=refp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=refn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=clk}
C {opin.sym} -600 -200 0 0 {name=p6 lab=q}
C {opin.sym} -600 -160 0 0 {name=p7 lab=qb}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {rx_cmp.sch  -  StrongARM comparator with reference pair and SR latch} -600 -560 0 0 0.4 0.4 {}
T {clocked tail and input pairs} -340 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=Mtail L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -280 -400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -280 -430 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -280 -370 0 1 {name=l4 lab=vss}
T {4 um for 0.73 ns at ss, 1 mV} -210 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=Minp L=0.6 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -240 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -280 -240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -280 -270 0 1 {name=l7 lab=da}
C {lab_pin.sym} -280 -210 0 1 {name=l8 lab=tail}
T {1.8 um2 for 7 mV offset sigma} -210 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=Minn L=0.6 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -80 0 0 {name=l9 lab=inn}
C {lab_pin.sym} -280 -80 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -280 -110 0 1 {name=l11 lab=db}
C {lab_pin.sym} -280 -50 0 1 {name=l12 lab=tail}
T {1.8 um2 for 7 mV offset sigma} -210 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 80 0 0 {name=Mrefp L=0.6 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 80 0 0 {name=l13 lab=refp}
C {lab_pin.sym} -280 80 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -280 50 0 1 {name=l15 lab=db}
C {lab_pin.sym} -280 110 0 1 {name=l16 lab=tail}
T {same as input pair, unity threshold gain} -210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=Mrefn L=0.6 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 240 0 0 {name=l17 lab=refn}
C {lab_pin.sym} -280 240 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -280 210 0 1 {name=l19 lab=da}
C {lab_pin.sym} -280 270 0 1 {name=l20 lab=tail}
T {same as input pair, unity threshold gain} -210 230 0 0 0.2 0.2 {}
T {regenerative pair and precharge} 220 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=Mna L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -400 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 280 -400 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 280 -430 0 1 {name=l23 lab=xa}
C {lab_pin.sym} 280 -370 0 1 {name=l24 lab=da}
T {L 0.3 halves mismatch of L 0.15} 350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -240 0 0 {name=Mnb L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -240 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 280 -240 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 -270 0 1 {name=l27 lab=xb}
C {lab_pin.sym} 280 -210 0 1 {name=l28 lab=db}
T {L 0.3 halves mismatch of L 0.15} 350 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -80 0 0 {name=Mpa L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -80 0 0 {name=l29 lab=xb}
C {lab_pin.sym} 280 -80 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 280 -110 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 -50 0 1 {name=l32 lab=xa}
T {restores high side, little offset weight} 350 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 80 0 0 {name=Mpb L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 80 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 280 80 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 280 50 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 280 110 0 1 {name=l36 lab=xb}
T {restores high side, little offset weight} 350 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=Mrxa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 240 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 280 240 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 280 210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 280 270 0 1 {name=l40 lab=xa}
T {minimum, resets within 1 ns at ss} 350 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=Mrxb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 280 400 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 280 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 430 0 1 {name=l44 lab=xb}
T {minimum, resets within 1 ns at ss} 350 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 560 0 0 {name=Mrda L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 560 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 280 560 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 280 530 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 280 590 0 1 {name=l48 lab=da}
T {minimum, resets within 1 ns at ss} 350 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=Mrdb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 720 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 280 720 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 280 690 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 750 0 1 {name=l52 lab=db}
T {minimum, resets within 1 ns at ss} 350 710 0 0 0.2 0.2 {}
T {NAND latch} 780 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 0 {name=Mlpa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -400 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 840 -400 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 840 -430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 840 -370 0 1 {name=l56 lab=sq}
T {minimum load on the decision node} 910 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -240 0 0 {name=Mlpqa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -240 0 0 {name=l57 lab=sqb}
C {lab_pin.sym} 840 -240 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 840 -270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 840 -210 0 1 {name=l60 lab=sq}
T {minimum, latch holds only} 910 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -80 0 0 {name=Mlna L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l61 lab=xa}
C {lab_pin.sym} 840 -80 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 840 -110 0 1 {name=l63 lab=na}
C {lab_pin.sym} 840 -50 0 1 {name=l64 lab=vss}
T {set input at the rail, no state-dependent load} 910 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=Mlnqa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 80 0 0 {name=l65 lab=sqb}
C {lab_pin.sym} 840 80 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 840 50 0 1 {name=l67 lab=sq}
C {lab_pin.sym} 840 110 0 1 {name=l68 lab=na}
T {minimum, latch holds only} 910 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 240 0 0 {name=Mlpb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 240 0 0 {name=l69 lab=xb}
C {lab_pin.sym} 840 240 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 840 210 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 840 270 0 1 {name=l72 lab=sqb}
T {minimum load on the decision node} 910 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=Mlpqb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 400 0 0 {name=l73 lab=sq}
C {lab_pin.sym} 840 400 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 840 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 840 430 0 1 {name=l76 lab=sqb}
T {minimum, latch holds only} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 560 0 0 {name=Mlnb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 560 0 0 {name=l77 lab=xb}
C {lab_pin.sym} 840 560 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 840 530 0 1 {name=l79 lab=nb}
C {lab_pin.sym} 840 590 0 1 {name=l80 lab=vss}
T {set input at the rail, no state-dependent load} 910 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 720 0 0 {name=Mlnqb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l81 lab=sq}
C {lab_pin.sym} 840 720 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 840 690 0 1 {name=l83 lab=sqb}
C {lab_pin.sym} 840 750 0 1 {name=l84 lab=nb}
T {minimum, latch holds only} 910 710 0 0 0.2 0.2 {}
T {output inverters} 1340 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -400 0 0 {name=Mqp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -400 0 0 {name=l85 lab=sqb}
C {lab_pin.sym} 1400 -400 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1400 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1400 -370 0 1 {name=l88 lab=q}
T {drives one logic input and wire} 1470 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -240 0 0 {name=Mqn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -240 0 0 {name=l89 lab=sqb}
C {lab_pin.sym} 1400 -240 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1400 -270 0 1 {name=l91 lab=q}
C {lab_pin.sym} 1400 -210 0 1 {name=l92 lab=vss}
T {drives one logic input and wire} 1470 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -80 0 0 {name=Mqbp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -80 0 0 {name=l93 lab=sq}
C {lab_pin.sym} 1400 -80 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1400 -110 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1400 -50 0 1 {name=l96 lab=qb}
T {drives one logic input and wire} 1470 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 80 0 0 {name=Mqbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 80 0 0 {name=l97 lab=sq}
C {lab_pin.sym} 1400 80 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1400 50 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 1400 110 0 1 {name=l100 lab=vss}
T {drives one logic input and wire} 1470 70 0 0 0.2 0.2 {}
