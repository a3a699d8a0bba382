v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_boost.sch  -  boost rail for the boosted track and equaliser switches} -560 -620 0 0 0.4 0.4 {}
T {Each switch's boost capacitor takes its bottom plate to vbt while the switch conducts,} -560 -570 0 0 0.2 0.2 {}
T {so the gate charge comes from vdd through Mf and not from the CTLE output.} -560 -545 0 0 0.2 0.2 {}
C {ipin.sym} -560 -140 0 0 {name=p1 lab=pd}
C {opin.sym} 560 -120 0 0 {name=p2 lab=vbt}
C {iopin.sym} -560 -400 0 1 {name=p3 lab=vdd}
C {iopin.sym} -560 200 0 1 {name=p4 lab=vss}
N -560 -400 560 -400 {lab=vdd}
N -560 200 560 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=Menp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static, gate of Mf only} -360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=Menn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, Mf off when pd} -360 -40 0 0 0.15 0.15 {}
N -380 -230 -380 -400 {lab=vdd}
N -380 -200 -350 -200 {lab=vdd}
N -350 -200 -350 -230 {lab=vdd}
N -350 -230 -380 -230 {lab=vdd}
N -380 -170 -380 -140 {lab=en}
N -380 -140 -380 -110 {lab=en}
N -380 -50 -380 200 {lab=vss}
N -380 -80 -350 -80 {lab=vss}
N -350 -80 -350 -50 {lab=vss}
N -350 -50 -380 -50 {lab=vss}
N -420 -200 -440 -200 {lab=pd}
N -440 -200 -440 -140 {lab=pd}
N -440 -140 -440 -80 {lab=pd}
N -440 -80 -420 -80 {lab=pd}
N -560 -140 -440 -140 {lab=pd}
N -380 -140 -100 -140 {lab=en}
N -100 -140 -100 -200 {lab=en}
N -100 -200 -20 -200 {lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Mf W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt follower, 40 um: gm about 10 mS at the rail's 1 mA} 40 -270 0 0 0.15 0.15 {}
N 20 -230 20 -400 {lab=vdd}
N 20 -200 60 -200 {lab=vss}
C {lab_pin.sym} 60 -200 0 1 {name=l1 lab=vss}
N 20 -170 20 -120 {lab=vbt}
N 20 -120 200 -120 {lab=vbt}
N 200 -120 400 -120 {lab=vbt}
N 400 -120 560 -120 {lab=vbt}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=Rb W=1.41 L=44 model=res_high_po spiceprefix=X mult=1}
T {about 10 kohm, 0.1 mA floor for the follower} 220 -20 0 0 0.15 0.15 {}
N 200 -120 200 -90 {lab=vbt}
N 200 -30 200 200 {lab=vss}
N 180 -60 160 -60 {lab=vss}
N 160 -60 160 0 {lab=vss}
N 160 0 200 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=Cd W=32 L=32 MF=5 model=cap_mim_m3_1 spiceprefix=X}
T {10 pF: one phase's two gates drop vbt about 60 mV} 420 -20 0 0 0.15 0.15 {}
N 400 -120 400 -90 {lab=vbt}
N 400 -30 400 200 {lab=vss}
