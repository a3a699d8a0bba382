v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=clk1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clk2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=clk3}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=pd}
C {opin.sym} -600 -200 0 0 {name=p6 lab=trk0}
C {opin.sym} -600 -160 0 0 {name=p7 lab=trk1}
C {opin.sym} -600 -120 0 0 {name=p8 lab=trk2}
C {opin.sym} -600 -80 0 0 {name=p9 lab=trk3}
C {opin.sym} -600 -40 0 0 {name=p10 lab=trkb0}
C {opin.sym} -600 0 0 0 {name=p11 lab=trkb1}
C {opin.sym} -600 40 0 0 {name=p12 lab=trkb2}
C {opin.sym} -600 80 0 0 {name=p13 lab=trkb3}
C {opin.sym} -600 120 0 0 {name=p14 lab=cmp0}
C {opin.sym} -600 160 0 0 {name=p15 lab=cmp1}
C {opin.sym} -600 200 0 0 {name=p16 lab=cmp2}
C {opin.sym} -600 240 0 0 {name=p17 lab=cmp3}
C {opin.sym} -600 280 0 0 {name=p18 lab=clk250}
C {opin.sym} -600 320 0 0 {name=p21 lab=eq0}
C {opin.sym} -600 360 0 0 {name=p22 lab=eq1}
C {opin.sym} -600 400 0 0 {name=p23 lab=eq2}
C {opin.sym} -600 440 0 0 {name=p24 lab=eq3}
C {opin.sym} -600 480 0 0 {name=p25 lab=eqb0}
C {opin.sym} -600 520 0 0 {name=p26 lab=eqb1}
C {opin.sym} -600 560 0 0 {name=p27 lab=eqb2}
C {opin.sym} -600 600 0 0 {name=p28 lab=eqb3}
C {iopin.sym} -600 640 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 680 0 0 {name=p20 lab=vss}
T {rx_clkbuf.sch  -  four-phase track, equalise and compare clocks} -600 -560 0 0 0.4 0.4 {}
T {each phase's compare clock fires the next phase's comparators,
and each equaliser waits for the enable of the phase before} -600 -500 0 0 0.2 0.2 {}

C {rx_clkphase.sym} 0 -300 0 0 {name=xph0}
N -100 -390 -160 -390 {lab=clk0}
C {lab_pin.sym} -160 -390 0 0 {name=l1 lab=clk0}
N -100 -360 -160 -360 {lab=pd}
C {lab_pin.sym} -160 -360 0 0 {name=l2 lab=pd}
N -100 -330 -160 -330 {lab=en3}
C {lab_pin.sym} -160 -330 0 0 {name=l3 lab=en3}
N -100 -240 -160 -240 {lab=vdd}
C {lab_pin.sym} -160 -240 0 0 {name=l4 lab=vdd}
N -100 -210 -160 -210 {lab=vss}
C {lab_pin.sym} -160 -210 0 0 {name=l5 lab=vss}
N 100 -390 160 -390 {lab=trk0}
C {lab_pin.sym} 160 -390 0 1 {name=l6 lab=trk0}
N 100 -360 160 -360 {lab=trkb0}
C {lab_pin.sym} 160 -360 0 1 {name=l7 lab=trkb0}
N 100 -330 160 -330 {lab=cmp1}
C {lab_pin.sym} 160 -330 0 1 {name=l8 lab=cmp1}
N 100 -300 160 -300 {lab=eq0}
C {lab_pin.sym} 160 -300 0 1 {name=l9 lab=eq0}
N 100 -270 160 -270 {lab=eqb0}
C {lab_pin.sym} 160 -270 0 1 {name=l10 lab=eqb0}
N 100 -240 160 -240 {lab=clk250}
C {lab_pin.sym} 160 -240 0 1 {name=l11 lab=clk250}
T {clk250 from phase 0} 300 -250 0 0 0.2 0.2 {}
N 100 -210 140 -210 {lab=en0}
N 140 -210 140 -50 {lab=en0}
N 140 -50 -220 -50 {lab=en0}
N -220 -50 -220 170 {lab=en0}
N -220 170 -100 170 {lab=en0}

C {rx_clkphase.sym} 0 200 0 0 {name=xph1}
N -100 110 -160 110 {lab=clk1}
C {lab_pin.sym} -160 110 0 0 {name=l12 lab=clk1}
N -100 140 -160 140 {lab=pd}
C {lab_pin.sym} -160 140 0 0 {name=l13 lab=pd}
N -100 260 -160 260 {lab=vdd}
C {lab_pin.sym} -160 260 0 0 {name=l14 lab=vdd}
N -100 290 -160 290 {lab=vss}
C {lab_pin.sym} -160 290 0 0 {name=l15 lab=vss}
N 100 110 160 110 {lab=trk1}
C {lab_pin.sym} 160 110 0 1 {name=l16 lab=trk1}
N 100 140 160 140 {lab=trkb1}
C {lab_pin.sym} 160 140 0 1 {name=l17 lab=trkb1}
N 100 170 160 170 {lab=cmp2}
C {lab_pin.sym} 160 170 0 1 {name=l18 lab=cmp2}
N 100 200 160 200 {lab=eq1}
C {lab_pin.sym} 160 200 0 1 {name=l19 lab=eq1}
N 100 230 160 230 {lab=eqb1}
C {lab_pin.sym} 160 230 0 1 {name=l20 lab=eqb1}
N 100 260 280 260 {lab=kd1}
C {sky130_fd_pr/nfet3_01v8.sym} 300 260 0 0 {name=Mk1c W=5 L=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 230 320 200 {lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l21 lab=vss}
N 320 290 320 320 {lab=vss}
C {lab_pin.sym} 320 320 0 1 {name=l22 lab=vss}
T {copy of the clk250 load} 440 250 0 0 0.2 0.2 {}
N 100 290 140 290 {lab=en1}
N 140 290 140 450 {lab=en1}
N 140 450 -220 450 {lab=en1}
N -220 450 -220 670 {lab=en1}
N -220 670 -100 670 {lab=en1}

C {rx_clkphase.sym} 0 700 0 0 {name=xph2}
N -100 610 -160 610 {lab=clk2}
C {lab_pin.sym} -160 610 0 0 {name=l23 lab=clk2}
N -100 640 -160 640 {lab=pd}
C {lab_pin.sym} -160 640 0 0 {name=l24 lab=pd}
N -100 760 -160 760 {lab=vdd}
C {lab_pin.sym} -160 760 0 0 {name=l25 lab=vdd}
N -100 790 -160 790 {lab=vss}
C {lab_pin.sym} -160 790 0 0 {name=l26 lab=vss}
N 100 610 160 610 {lab=trk2}
C {lab_pin.sym} 160 610 0 1 {name=l27 lab=trk2}
N 100 640 160 640 {lab=trkb2}
C {lab_pin.sym} 160 640 0 1 {name=l28 lab=trkb2}
N 100 670 160 670 {lab=cmp3}
C {lab_pin.sym} 160 670 0 1 {name=l29 lab=cmp3}
N 100 700 160 700 {lab=eq2}
C {lab_pin.sym} 160 700 0 1 {name=l30 lab=eq2}
N 100 730 160 730 {lab=eqb2}
C {lab_pin.sym} 160 730 0 1 {name=l31 lab=eqb2}
N 100 760 280 760 {lab=kd2}
C {sky130_fd_pr/nfet3_01v8.sym} 300 760 0 0 {name=Mk2c W=5 L=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 730 320 700 {lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l32 lab=vss}
N 320 790 320 820 {lab=vss}
C {lab_pin.sym} 320 820 0 1 {name=l33 lab=vss}
T {copy of the clk250 load} 440 750 0 0 0.2 0.2 {}
N 100 790 140 790 {lab=en2}
N 140 790 140 950 {lab=en2}
N 140 950 -220 950 {lab=en2}
N -220 950 -220 1170 {lab=en2}
N -220 1170 -100 1170 {lab=en2}

C {rx_clkphase.sym} 0 1200 0 0 {name=xph3}
N -100 1110 -160 1110 {lab=clk3}
C {lab_pin.sym} -160 1110 0 0 {name=l34 lab=clk3}
N -100 1140 -160 1140 {lab=pd}
C {lab_pin.sym} -160 1140 0 0 {name=l35 lab=pd}
N -100 1260 -160 1260 {lab=vdd}
C {lab_pin.sym} -160 1260 0 0 {name=l36 lab=vdd}
N -100 1290 -160 1290 {lab=vss}
C {lab_pin.sym} -160 1290 0 0 {name=l37 lab=vss}
N 100 1110 160 1110 {lab=trk3}
C {lab_pin.sym} 160 1110 0 1 {name=l38 lab=trk3}
N 100 1140 160 1140 {lab=trkb3}
C {lab_pin.sym} 160 1140 0 1 {name=l39 lab=trkb3}
N 100 1170 160 1170 {lab=cmp0}
C {lab_pin.sym} 160 1170 0 1 {name=l40 lab=cmp0}
N 100 1200 160 1200 {lab=eq3}
C {lab_pin.sym} 160 1200 0 1 {name=l41 lab=eq3}
N 100 1230 160 1230 {lab=eqb3}
C {lab_pin.sym} 160 1230 0 1 {name=l42 lab=eqb3}
N 100 1260 280 1260 {lab=kd3}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1260 0 0 {name=Mk3c W=5 L=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1230 320 1200 {lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l43 lab=vss}
N 320 1290 320 1320 {lab=vss}
C {lab_pin.sym} 320 1320 0 1 {name=l44 lab=vss}
T {copy of the clk250 load} 440 1250 0 0 0.2 0.2 {}
N 100 1290 160 1290 {lab=en3}
C {lab_pin.sym} 160 1290 0 1 {name=l45 lab=en3}
