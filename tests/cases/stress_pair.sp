stress measure case: a buffer of two inverters and a bare MOSFET
* ==============================================================================
* stress_pair.sp  -  kit MOSFETs two levels down and one at the top
* ==============================================================================
.include stress_inverter.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt buffer in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss inverter
.ends

Vdd vdd 0 1.8
xbuf a y vdd 0 buffer
M1 y a 0 0 sky130_fd_pr__nfet_01v8__model l=0.15 w=1
XR1 y vdd 0 sky130_fd_pr__res_high_po w=0.35 l=2
Cload y 0 10f

.control
save nointernals
run
write stress.raw
.endc
.end
