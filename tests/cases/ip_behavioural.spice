* ==============================================================================
* ip_behavioural.spice  -  a cell with a behavioural amplifier inside
* ==============================================================================
.subckt amp_ideal inp inn out vdd vss
e1 out vss inp inn 10
r1 out vss 1k
.ends amp_ideal
