v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_subadc.sch  -  track-and-hold into seven flash comparators} -300 -1260 0 0 0.4 0.4 {}
T {Comparator k trips where the held pair hp - hn crosses (k - 3) x 75 mV,
its reference pair taken from the shared ladder's taps.} -300 -1200 0 0 0.2 0.2 {}

C {iopin.sym} 500 -1100 3 0 {name=p_vdd lab=vdd}
N 500 -1100 500 900 {lab=vdd}
C {iopin.sym} 540 1100 1 0 {name=p_vss lab=vss}
N 540 -750 540 1100 {lab=vss}

C {ipin.sym} -200 -640 0 0 {name=p_lm3 lab=lm3}
C {ipin.sym} -200 -610 0 0 {name=p_lm2 lab=lm2}
C {ipin.sym} -200 -580 0 0 {name=p_lm1 lab=lm1}
C {ipin.sym} -200 -550 0 0 {name=p_l0 lab=l0}
C {ipin.sym} -200 -520 0 0 {name=p_lp1 lab=lp1}
C {ipin.sym} -200 -490 0 0 {name=p_lp2 lab=lp2}
C {ipin.sym} -200 -460 0 0 {name=p_lp3 lab=lp3}
T {ladder taps} -300 -700 0 0 0.25 0.25 {}

C {rx_th.sym} 0 40 0 0 {name=xth}
T {this phase's track-and-hold,
its held pair read by all seven} -80 250 0 0 0.2 0.2 {}
N -100 -50 -200 -50 {lab=inp}
C {ipin.sym} -200 -50 0 0 {name=p_inp lab=inp}
N -100 -20 -200 -20 {lab=inn}
C {ipin.sym} -200 -20 0 0 {name=p_inn lab=inn}
N -100 10 -200 10 {lab=trk}
C {ipin.sym} -200 10 0 0 {name=p_trk lab=trk}
N -100 40 -200 40 {lab=trkb}
C {ipin.sym} -200 40 0 0 {name=p_trkb lab=trkb}
N -100 70 -200 70 {lab=eq}
C {ipin.sym} -200 70 0 0 {name=p_eq lab=eq}
N -100 100 -200 100 {lab=eqb}
C {ipin.sym} -200 100 0 0 {name=p_eqb lab=eqb}
N -100 130 -200 130 {lab=vbt}
C {ipin.sym} -200 130 0 0 {name=p_vbt lab=vbt}
N -100 160 -160 160 {lab=vdd}
C {lab_pin.sym} -160 160 0 0 {name=l_thvdd lab=vdd}
N -100 190 -160 190 {lab=vss}
C {lab_pin.sym} -160 190 0 0 {name=l_thvss lab=vss}

N 100 -50 300 -50 {lab=hp}
N 100 -20 340 -20 {lab=hn}
C {opin.sym} 300 -1000 3 0 {name=p_hp lab=hp}
N 300 -1000 300 750 {lab=hp}
C {opin.sym} 340 -1000 3 0 {name=p_hn lab=hn}
N 340 -1000 340 780 {lab=hn}
C {ipin.sym} 420 -1000 1 0 {name=p_cmp lab=cmp}
N 420 -1000 420 870 {lab=cmp}
T {netlisted xth, xc0 to xc6 as the lane listed them,
which keeps a mismatch sample's draw} 920 -1000 0 0 0.2 0.2 {}

C {rx_cmp.sym} 800 840 0 0 {name=xc0}
T {threshold -225 mV} 920 890 0 0 0.2 0.2 {}
N 300 750 700 750 {lab=hp}
N 340 780 700 780 {lab=hn}
N 660 810 700 810 {lab=lm3}
C {lab_pin.sym} 660 810 0 0 {name=l_c0p lab=lm3}
N 660 840 700 840 {lab=lp3}
C {lab_pin.sym} 660 840 0 0 {name=l_c0n lab=lp3}
N 420 870 700 870 {lab=cmp}
N 500 900 700 900 {lab=vdd}
N 540 930 700 930 {lab=vss}
N 900 810 980 810 {lab=t0}
C {opin.sym} 980 810 0 0 {name=p_t0 lab=t0}
C {noconn.sym} 900 870 0 1 {name=n_c0}

C {rx_cmp.sym} 800 560 0 0 {name=xc1}
T {threshold -150 mV} 920 610 0 0 0.2 0.2 {}
N 300 470 700 470 {lab=hp}
N 340 500 700 500 {lab=hn}
N 660 530 700 530 {lab=lm2}
C {lab_pin.sym} 660 530 0 0 {name=l_c1p lab=lm2}
N 660 560 700 560 {lab=lp2}
C {lab_pin.sym} 660 560 0 0 {name=l_c1n lab=lp2}
N 420 590 700 590 {lab=cmp}
N 500 620 700 620 {lab=vdd}
N 540 650 700 650 {lab=vss}
N 900 530 980 530 {lab=t1}
C {opin.sym} 980 530 0 0 {name=p_t1 lab=t1}
C {noconn.sym} 900 590 0 1 {name=n_c1}

C {rx_cmp.sym} 800 280 0 0 {name=xc2}
T {threshold -75 mV} 920 330 0 0 0.2 0.2 {}
N 300 190 700 190 {lab=hp}
N 340 220 700 220 {lab=hn}
N 660 250 700 250 {lab=lm1}
C {lab_pin.sym} 660 250 0 0 {name=l_c2p lab=lm1}
N 660 280 700 280 {lab=lp1}
C {lab_pin.sym} 660 280 0 0 {name=l_c2n lab=lp1}
N 420 310 700 310 {lab=cmp}
N 500 340 700 340 {lab=vdd}
N 540 370 700 370 {lab=vss}
N 900 250 980 250 {lab=t2}
C {opin.sym} 980 250 0 0 {name=p_t2 lab=t2}
C {noconn.sym} 900 310 0 1 {name=n_c2}

C {rx_cmp.sym} 800 0 0 0 {name=xc3}
T {threshold 0 mV} 920 50 0 0 0.2 0.2 {}
N 300 -90 700 -90 {lab=hp}
N 340 -60 700 -60 {lab=hn}
N 660 -30 700 -30 {lab=l0}
C {lab_pin.sym} 660 -30 0 0 {name=l_c3p lab=l0}
N 660 0 700 0 {lab=l0}
C {lab_pin.sym} 660 0 0 0 {name=l_c3n lab=l0}
N 420 30 700 30 {lab=cmp}
N 500 60 700 60 {lab=vdd}
N 540 90 700 90 {lab=vss}
N 900 -30 980 -30 {lab=t3}
C {opin.sym} 980 -30 0 0 {name=p_t3 lab=t3}
C {noconn.sym} 900 30 0 1 {name=n_c3}

C {rx_cmp.sym} 800 -280 0 0 {name=xc4}
T {threshold +75 mV} 920 -230 0 0 0.2 0.2 {}
N 300 -370 700 -370 {lab=hp}
N 340 -340 700 -340 {lab=hn}
N 660 -310 700 -310 {lab=lp1}
C {lab_pin.sym} 660 -310 0 0 {name=l_c4p lab=lp1}
N 660 -280 700 -280 {lab=lm1}
C {lab_pin.sym} 660 -280 0 0 {name=l_c4n lab=lm1}
N 420 -250 700 -250 {lab=cmp}
N 500 -220 700 -220 {lab=vdd}
N 540 -190 700 -190 {lab=vss}
N 900 -310 980 -310 {lab=t4}
C {opin.sym} 980 -310 0 0 {name=p_t4 lab=t4}
C {noconn.sym} 900 -250 0 1 {name=n_c4}

C {rx_cmp.sym} 800 -560 0 0 {name=xc5}
T {threshold +150 mV} 920 -510 0 0 0.2 0.2 {}
N 300 -650 700 -650 {lab=hp}
N 340 -620 700 -620 {lab=hn}
N 660 -590 700 -590 {lab=lp2}
C {lab_pin.sym} 660 -590 0 0 {name=l_c5p lab=lp2}
N 660 -560 700 -560 {lab=lm2}
C {lab_pin.sym} 660 -560 0 0 {name=l_c5n lab=lm2}
N 420 -530 700 -530 {lab=cmp}
N 500 -500 700 -500 {lab=vdd}
N 540 -470 700 -470 {lab=vss}
N 900 -590 980 -590 {lab=t5}
C {opin.sym} 980 -590 0 0 {name=p_t5 lab=t5}
C {noconn.sym} 900 -530 0 1 {name=n_c5}

C {rx_cmp.sym} 800 -840 0 0 {name=xc6}
T {threshold +225 mV} 920 -790 0 0 0.2 0.2 {}
N 300 -930 700 -930 {lab=hp}
N 340 -900 700 -900 {lab=hn}
N 660 -870 700 -870 {lab=lp3}
C {lab_pin.sym} 660 -870 0 0 {name=l_c6p lab=lp3}
N 660 -840 700 -840 {lab=lm3}
C {lab_pin.sym} 660 -840 0 0 {name=l_c6n lab=lm3}
N 420 -810 700 -810 {lab=cmp}
N 500 -780 700 -780 {lab=vdd}
N 540 -750 700 -750 {lab=vss}
N 900 -870 980 -870 {lab=t6}
C {opin.sym} 980 -870 0 0 {name=p_t6 lab=t6}
C {noconn.sym} 900 -810 0 1 {name=n_c6}
