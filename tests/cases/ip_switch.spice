* ==============================================================================
* ip_switch.spice  -  an ideal switch and a code model inside a cell
* ==============================================================================
.subckt sw_ideal a b ctl vss
s1 a b ctl vss swmod
a1 ctl out d_buf_model
.model swmod sw vt=0.9
.ends sw_ideal
