v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 880 60 1 0 {name=p_inp lab=inp}
C {ipin.sym} 3920 60 1 0 {name=p_inn lab=inn}
C {opin.sym} 1700 -220 3 0 {name=p_outp lab=outp}
C {opin.sym} 3100 -220 3 0 {name=p_outn lab=outn}
C {iopin.sym} -200 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p_vss lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p_trk lab=trk}
N -400 -540 -360 -540 {lab=trk}
C {lab_pin.sym} -360 -540 0 1 {name=l_trk lab=trk}
C {ipin.sym} -400 -500 0 0 {name=p_trkb lab=trkb}
N -400 -500 -360 -500 {lab=trkb}
C {lab_pin.sym} -360 -500 0 1 {name=l_trkb lab=trkb}
C {ipin.sym} -400 -460 0 0 {name=p_eq lab=eq}
N -400 -460 -360 -460 {lab=eq}
C {lab_pin.sym} -360 -460 0 1 {name=l_eq lab=eq}
C {ipin.sym} -400 -420 0 0 {name=p_eqb lab=eqb}
N -400 -420 -360 -420 {lab=eqb}
C {lab_pin.sym} -360 -420 0 1 {name=l_eqb lab=eqb}
C {ipin.sym} -400 -380 0 0 {name=p_vbt lab=vbt}
N -400 -380 -360 -380 {lab=vbt}
C {lab_pin.sym} -360 -380 0 1 {name=l_vbt lab=vbt}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Mpup L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=Mpp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -360 0 0 {name=Mpgp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -420 0 0 {name=Mgatep L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -580 0 0 {name=Mtopp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -400 0 0 {name=Cbp W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=Mbotp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -120 0 0 {name=Mcasp L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Moffp L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 0 {name=Mbtp L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -100 0 0 {name=Mswp L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=Mdupp L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=Mdump L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Chp W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=Mpue L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -360 0 0 {name=Mpe L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -360 0 0 {name=Mpge L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -420 0 0 {name=Mgatee L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -580 0 0 {name=Mtope L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -400 0 0 {name=Cbe W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -100 0 0 {name=Mbote L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -120 0 0 {name=Mcase L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 0 0 0 {name=Moffe L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -60 0 0 {name=Mbte L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -100 0 0 {name=Meq L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -500 0 1 {name=Mpun L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -360 0 1 {name=Mpn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 -360 0 1 {name=Mpgn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -420 0 1 {name=Mgaten L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -580 0 1 {name=Mtopn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 -400 0 1 {name=Cbn W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -100 0 1 {name=Mbotn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -120 0 1 {name=Mcasn L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4440 0 0 1 {name=Moffn L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -60 0 1 {name=Mbtn L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 -100 0 1 {name=Mswn L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3520 100 0 1 {name=Mdupn L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -100 0 1 {name=Mdumn L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 1 {name=Chn W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {small, only holds Mgate off} 30 -460 0 0 0.15 0.15 {}
T {small, only starts the boost} 30 -320 0 0 0.15 0.15 {}
T {small, holds Mgate on once boosted} 190 -320 0 0 0.15 0.15 {}
T {wide, so the gate follows the clock} 390 -380 0 0 0.15 0.15 {}
T {small, a whole hold phase to recharge} 590 -540 0 0 0.15 0.15 {}
T {0.97 pF, gate at 0.8 of vdd plus vbt} 590 -356 0 0 0.15 0.15 {}
T {small, a whole hold phase to empty} 590 -60 0 0 0.15 0.15 {}
T {keeps Moff within vdd when boosted} 390 -80 0 0 0.15 0.15 {}
T {16 um, gate down fast: release within 20 ps over the swing} 390 40 0 0 0.15 0.15 {}
T {8 um, plate up to vbt in 30 ps} 790 -20 0 0 0.15 0.15 {}
T {32 um: tau 0.25 ns at ss and 1.35 V, a third less charge than 48} 990 -60 0 0 0.15 0.15 {}
T {holes for the switch's electrons, held cm within 4 mV} 1310 140 0 0 0.15 0.15 {}
T {full size: the switch gate swings past vdd} 1430 -60 0 0 0.15 0.15 {}
T {1.17 pF, over 70 x comparator input} 1610 44 0 0 0.15 0.15 {}
T {small, only holds Mgate off} 2030 -460 0 0 0.15 0.15 {}
T {small, only starts the boost} 2030 -320 0 0 0.15 0.15 {}
T {small, holds Mgate on once boosted} 2190 -320 0 0 0.15 0.15 {}
T {wide, so the gate follows the clock} 2390 -380 0 0 0.15 0.15 {}
T {small, a whole hold phase to recharge} 2590 -540 0 0 0.15 0.15 {}
T {as in the track switch} 2590 -356 0 0 0.15 0.15 {}
T {small, a whole hold phase to empty} 2590 -60 0 0 0.15 0.15 {}
T {keeps Moff within vdd when boosted} 2390 -80 0 0 0.15 0.15 {}
T {8 um, less load on eqb, so the gate rises early} 2390 40 0 0 0.15 0.15 {}
T {as in the track switch} 2790 -20 0 0 0.15 0.15 {}
T {as the track switch, shorts within the pulse} 1870 -60 0 0 0.15 0.15 {}
T {small, only holds Mgate off} 4790 -460 0 0 0.15 0.15 {}
T {small, only starts the boost} 4790 -320 0 0 0.15 0.15 {}
T {small, holds Mgate on once boosted} 4630 -320 0 0 0.15 0.15 {}
T {wide, so the gate follows the clock} 4430 -380 0 0 0.15 0.15 {}
T {small, a whole hold phase to recharge} 4230 -540 0 0 0.15 0.15 {}
T {0.97 pF, gate at 0.8 of vdd plus vbt} 4230 -356 0 0 0.15 0.15 {}
T {small, a whole hold phase to empty} 4230 -60 0 0 0.15 0.15 {}
T {keeps Moff within vdd when boosted} 4430 -80 0 0 0.15 0.15 {}
T {16 um, gate down fast: release within 20 ps over the swing} 4430 40 0 0 0.15 0.15 {}
T {8 um, plate up to vbt in 30 ps} 4030 -20 0 0 0.15 0.15 {}
T {32 um: tau 0.25 ns at ss and 1.35 V, a third less charge than 48} 3830 -60 0 0 0.15 0.15 {}
T {holes for the switch's electrons, held cm within 4 mV} 3510 140 0 0 0.15 0.15 {}
T {full size: the switch gate swings past vdd} 3390 -60 0 0 0.15 0.15 {}
T {1.17 pF, over 70 x comparator input} 3210 44 0 0 0.15 0.15 {}
N 20 -500 40 -500 {lab=vdd}
N 20 -360 40 -360 {lab=vss}
N 180 -360 200 -360 {lab=vss}
N 380 -420 400 -420 {lab=tp}
N 580 -580 600 -580 {lab=tp}
N 580 -100 600 -100 {lab=vss}
N 380 -120 400 -120 {lab=vss}
N 380 0 400 0 {lab=vss}
N 20 -700 20 -530 {lab=vdd}
N 580 -700 580 -610 {lab=vdd}
N 580 -70 580 300 {lab=vss}
N 380 30 380 300 {lab=vss}
N 20 -470 20 -420 {lab=pp}
N 20 -420 20 -390 {lab=pp}
N 20 -420 180 -420 {lab=pp}
N 180 -420 340 -420 {lab=pp}
N 180 -420 180 -390 {lab=pp}
N 20 -330 20 -300 {lab=bp}
N 20 -300 180 -300 {lab=bp}
N 180 -300 580 -300 {lab=bp}
N 580 -300 780 -300 {lab=bp}
N 180 -330 180 -300 {lab=bp}
N 580 -370 580 -300 {lab=bp}
N 580 -300 580 -130 {lab=bp}
N 380 -480 380 -450 {lab=tp}
N 380 -480 400 -480 {lab=tp}
N 400 -480 580 -480 {lab=tp}
N 380 -420 400 -420 {lab=tp}
N 400 -480 400 -420 {lab=tp}
N 580 -550 580 -520 {lab=tp}
N 580 -520 580 -480 {lab=tp}
N 580 -480 580 -430 {lab=tp}
N 580 -580 600 -580 {lab=tp}
N 600 -580 600 -520 {lab=tp}
N 580 -520 600 -520 {lab=tp}
N 380 -390 380 -260 {lab=gp}
N 380 -260 380 -150 {lab=gp}
N 120 -360 140 -360 {lab=gp}
N 120 -360 120 -260 {lab=gp}
N 120 -260 380 -260 {lab=gp}
N 380 -260 520 -260 {lab=gp}
N 520 -260 720 -260 {lab=gp}
N 520 -580 540 -580 {lab=gp}
N 520 -580 520 -260 {lab=gp}
N 380 -90 380 -30 {lab=xp}
N 780 -60 800 -60 {lab=vss}
N 780 -300 780 -90 {lab=bp}
N 720 -60 740 -60 {lab=gp}
N 720 -260 720 -60 {lab=gp}
N 780 -30 780 0 {lab=vbt}
N 980 -100 1000 -100 {lab=vss}
N 1300 100 1320 100 {lab=vdd}
N 1300 40 1300 70 {lab=outp}
N 1300 40 1500 40 {lab=outp}
N 1300 130 1300 160 {lab=outp}
N 1300 160 1500 160 {lab=outp}
N 1420 -100 1440 -100 {lab=vss}
N 720 -260 920 -260 {lab=gp}
N 920 -260 920 -100 {lab=gp}
N 920 -100 940 -100 {lab=gp}
N 880 0 980 0 {lab=inp}
N 980 -70 980 0 {lab=inp}
N 880 0 880 60 {lab=inp}
N 980 -180 980 -130 {lab=outp}
N 980 -180 1140 -180 {lab=outp}
N 1140 -180 1420 -180 {lab=outp}
N 1420 -180 1500 -180 {lab=outp}
N 1500 -180 1600 -180 {lab=outp}
N 1600 -180 1700 -180 {lab=outp}
N 1420 -180 1420 -130 {lab=outp}
N 1600 -180 1600 -30 {lab=outp}
N 1500 -180 1500 -40 {lab=outp}
N 1500 -40 1500 40 {lab=outp}
N 1500 40 1500 160 {lab=outp}
N 1420 -70 1420 -40 {lab=outp}
N 1420 -40 1500 -40 {lab=outp}
N 1700 -220 1700 -180 {lab=outp}
N 1600 30 1600 300 {lab=vss}
N 2020 -500 2040 -500 {lab=vdd}
N 2020 -360 2040 -360 {lab=vss}
N 2180 -360 2200 -360 {lab=vss}
N 2380 -420 2400 -420 {lab=te}
N 2580 -580 2600 -580 {lab=te}
N 2580 -100 2600 -100 {lab=vss}
N 2380 -120 2400 -120 {lab=vss}
N 2380 0 2400 0 {lab=vss}
N 2020 -700 2020 -530 {lab=vdd}
N 2580 -700 2580 -610 {lab=vdd}
N 2580 -70 2580 300 {lab=vss}
N 2380 30 2380 300 {lab=vss}
N 2020 -470 2020 -420 {lab=pe}
N 2020 -420 2020 -390 {lab=pe}
N 2020 -420 2180 -420 {lab=pe}
N 2180 -420 2340 -420 {lab=pe}
N 2180 -420 2180 -390 {lab=pe}
N 2020 -330 2020 -300 {lab=be}
N 2020 -300 2180 -300 {lab=be}
N 2180 -300 2580 -300 {lab=be}
N 2580 -300 2780 -300 {lab=be}
N 2180 -330 2180 -300 {lab=be}
N 2580 -370 2580 -300 {lab=be}
N 2580 -300 2580 -130 {lab=be}
N 2380 -480 2380 -450 {lab=te}
N 2380 -480 2400 -480 {lab=te}
N 2400 -480 2580 -480 {lab=te}
N 2380 -420 2400 -420 {lab=te}
N 2400 -480 2400 -420 {lab=te}
N 2580 -550 2580 -520 {lab=te}
N 2580 -520 2580 -480 {lab=te}
N 2580 -480 2580 -430 {lab=te}
N 2580 -580 2600 -580 {lab=te}
N 2600 -580 2600 -520 {lab=te}
N 2580 -520 2600 -520 {lab=te}
N 2380 -390 2380 -260 {lab=ge}
N 2380 -260 2380 -150 {lab=ge}
N 2120 -360 2140 -360 {lab=ge}
N 2120 -360 2120 -260 {lab=ge}
N 2120 -260 2380 -260 {lab=ge}
N 2380 -260 2520 -260 {lab=ge}
N 2520 -260 2720 -260 {lab=ge}
N 2520 -580 2540 -580 {lab=ge}
N 2520 -580 2520 -260 {lab=ge}
N 2380 -90 2380 -30 {lab=xe}
N 2780 -60 2800 -60 {lab=vss}
N 2780 -300 2780 -90 {lab=be}
N 2720 -60 2740 -60 {lab=ge}
N 2720 -260 2720 -60 {lab=ge}
N 2780 -30 2780 0 {lab=vbt}
N 1860 -100 1880 -100 {lab=vss}
N 1800 -100 1820 -100 {lab=ge}
N 1800 -260 1800 -100 {lab=ge}
N 1800 -260 2120 -260 {lab=ge}
N 1860 -180 1860 -130 {lab=outp}
N 1860 -70 1860 240 {lab=outn}
N 4760 -500 4780 -500 {lab=vdd}
N 4760 -360 4780 -360 {lab=vss}
N 4600 -360 4620 -360 {lab=vss}
N 4400 -420 4420 -420 {lab=tn}
N 4200 -580 4220 -580 {lab=tn}
N 4200 -100 4220 -100 {lab=vss}
N 4400 -120 4420 -120 {lab=vss}
N 4400 0 4420 0 {lab=vss}
N 4780 -700 4780 -530 {lab=vdd}
N 4220 -700 4220 -610 {lab=vdd}
N 4220 -70 4220 300 {lab=vss}
N 4420 30 4420 300 {lab=vss}
N 4780 -470 4780 -420 {lab=pn}
N 4780 -420 4780 -390 {lab=pn}
N 4620 -420 4780 -420 {lab=pn}
N 4460 -420 4620 -420 {lab=pn}
N 4620 -420 4620 -390 {lab=pn}
N 4780 -330 4780 -300 {lab=bn}
N 4620 -300 4780 -300 {lab=bn}
N 4220 -300 4620 -300 {lab=bn}
N 4020 -300 4220 -300 {lab=bn}
N 4620 -330 4620 -300 {lab=bn}
N 4220 -370 4220 -300 {lab=bn}
N 4220 -300 4220 -130 {lab=bn}
N 4420 -480 4420 -450 {lab=tn}
N 4400 -480 4420 -480 {lab=tn}
N 4220 -480 4400 -480 {lab=tn}
N 4400 -420 4420 -420 {lab=tn}
N 4400 -480 4400 -420 {lab=tn}
N 4220 -550 4220 -520 {lab=tn}
N 4220 -520 4220 -480 {lab=tn}
N 4220 -480 4220 -430 {lab=tn}
N 4200 -580 4220 -580 {lab=tn}
N 4200 -580 4200 -520 {lab=tn}
N 4200 -520 4220 -520 {lab=tn}
N 4420 -390 4420 -260 {lab=gn}
N 4420 -260 4420 -150 {lab=gn}
N 4660 -360 4680 -360 {lab=gn}
N 4680 -360 4680 -260 {lab=gn}
N 4420 -260 4680 -260 {lab=gn}
N 4280 -260 4420 -260 {lab=gn}
N 4080 -260 4280 -260 {lab=gn}
N 4260 -580 4280 -580 {lab=gn}
N 4280 -580 4280 -260 {lab=gn}
N 4420 -90 4420 -30 {lab=xn}
N 4000 -60 4020 -60 {lab=vss}
N 4020 -300 4020 -90 {lab=bn}
N 4060 -60 4080 -60 {lab=gn}
N 4080 -260 4080 -60 {lab=gn}
N 4020 -30 4020 0 {lab=vbt}
N 3800 -100 3820 -100 {lab=vss}
N 3480 100 3500 100 {lab=vdd}
N 3500 40 3500 70 {lab=outn}
N 3300 40 3500 40 {lab=outn}
N 3500 130 3500 160 {lab=outn}
N 3300 160 3500 160 {lab=outn}
N 3360 -100 3380 -100 {lab=vss}
N 3880 -260 4080 -260 {lab=gn}
N 3880 -260 3880 -100 {lab=gn}
N 3860 -100 3880 -100 {lab=gn}
N 3820 0 3920 0 {lab=inn}
N 3820 -70 3820 0 {lab=inn}
N 3920 0 3920 60 {lab=inn}
N 3820 -180 3820 -130 {lab=outn}
N 3660 -180 3820 -180 {lab=outn}
N 3380 -180 3660 -180 {lab=outn}
N 3300 -180 3380 -180 {lab=outn}
N 3200 -180 3300 -180 {lab=outn}
N 3100 -180 3200 -180 {lab=outn}
N 3380 -180 3380 -130 {lab=outn}
N 3200 -180 3200 -30 {lab=outn}
N 3300 -180 3300 -40 {lab=outn}
N 3300 -40 3300 40 {lab=outn}
N 3300 40 3300 160 {lab=outn}
N 3380 -70 3380 -40 {lab=outn}
N 3300 -40 3380 -40 {lab=outn}
N 3100 -220 3100 -180 {lab=outn}
N 3200 30 3200 300 {lab=vss}
N 1700 -180 1860 -180 {lab=outp}
N 3300 160 3300 240 {lab=outn}
N 1860 240 3300 240 {lab=outn}
N -200 -700 20 -700 {lab=vdd}
N 20 -700 580 -700 {lab=vdd}
N 580 -700 2020 -700 {lab=vdd}
N 2020 -700 2580 -700 {lab=vdd}
N 2580 -700 4220 -700 {lab=vdd}
N 4220 -700 4780 -700 {lab=vdd}
N 4780 -700 5000 -700 {lab=vdd}
N -200 300 380 300 {lab=vss}
N 380 300 580 300 {lab=vss}
N 580 300 1600 300 {lab=vss}
N 1600 300 2380 300 {lab=vss}
N 2380 300 2580 300 {lab=vss}
N 2580 300 3200 300 {lab=vss}
N 3200 300 4220 300 {lab=vss}
N 4220 300 4420 300 {lab=vss}
N 4420 300 5000 300 {lab=vss}
C {lab_pin.sym} -20 -500 0 0 {name=l0 lab=trk}
C {lab_pin.sym} 40 -500 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 40 -360 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 200 -360 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l5 lab=trkb}
C {lab_pin.sym} 600 -100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 340 -120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 -120 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=trkb}
C {lab_pin.sym} 400 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 800 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=vbt}
C {lab_pin.sym} 1000 -100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l14 lab=trkb}
C {lab_pin.sym} 1320 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l16 lab=trkb}
C {lab_pin.sym} 1440 -100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1980 -500 0 0 {name=l18 lab=eq}
C {lab_pin.sym} 2040 -500 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1980 -360 0 0 {name=l20 lab=eq}
C {lab_pin.sym} 2040 -360 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2200 -360 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2540 -100 0 0 {name=l23 lab=eqb}
C {lab_pin.sym} 2600 -100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2340 -120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2400 -120 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2340 0 0 0 {name=l27 lab=eqb}
C {lab_pin.sym} 2400 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2800 -60 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2780 0 0 1 {name=l30 lab=vbt}
C {lab_pin.sym} 1880 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 4820 -500 0 1 {name=l32 lab=trk}
C {lab_pin.sym} 4760 -500 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 4820 -360 0 1 {name=l34 lab=trk}
C {lab_pin.sym} 4760 -360 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 4600 -360 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 4260 -100 0 1 {name=l37 lab=trkb}
C {lab_pin.sym} 4200 -100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 4460 -120 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 4400 -120 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 4460 0 0 1 {name=l41 lab=trkb}
C {lab_pin.sym} 4400 0 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 4000 -60 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 4020 0 0 0 {name=l44 lab=vbt}
C {lab_pin.sym} 3800 -100 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 3540 100 0 1 {name=l46 lab=trkb}
C {lab_pin.sym} 3480 100 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 3420 -100 0 1 {name=l48 lab=trkb}
C {lab_pin.sym} 3360 -100 0 0 {name=l49 lab=vss}
C {lab_wire.sym} 300 -260 0 0 {name=w_gp lab=gp}
C {lab_wire.sym} 2300 -260 0 0 {name=w_ge lab=ge}
C {lab_wire.sym} 4500 -260 0 0 {name=w_gn lab=gn}
T {rx_th.sch  -  track-and-hold with boosted switch gates and equaliser} -200 -900 0 0 0.5 0.5 {}
T {generated by scripts/draw_rx_th.py} -200 -840 0 0 0.25 0.25 {}
T {track switch, positive side} 0 -770 0 0 0.35 0.35 {}
T {equaliser} 2000 -770 0 0 0.35 0.35 {}
T {track switch, negative side} 3200 -770 0 0 0.35 0.35 {}
