* ==============================================================================
* stress_inverter.spice  -  inverter of kit devices, included by stress_pair.sp
* ==============================================================================
.subckt inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.15 W=2 nf=1 $ body on the supply
.ends inverter
