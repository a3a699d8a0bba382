* ==============================================================================
* ip_kit_only.spice  -  an inverter and a load made of kit devices
* ==============================================================================
.subckt inv_load in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1 out mid vss sky130_fd_pr__res_high_po w=0.35 l=2
cw1 mid vss 5f
.ends inv_load
.subckt two_inv a y vdd vss
x1 a b vdd vss inv_load
x2 b y vdd vss inv_load
.ends two_inv
