* ==============================================================================
* offset_standins.spice  -  behavioural cells for the offset deck tests
* ==============================================================================

* ------------------------------------------------------------------------------
* comparator with a set offset and output level
* ------------------------------------------------------------------------------
* cmp_offset (V) is added to the threshold, and cmp_memory (V) more after a
* low decision or less after a high one. cmp_swing scales q and qb, so a
* value below 1 gives outputs with no logic level.
.subckt rx_cmp inp inn refp refn clk q qb vdd vss
Bsign  sign   0  V = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn) - v(refp) + v(refn) - cmp_offset + cmp_memory*(2*v(slave)/v(vdd) - 1))/1e-6))
Bclkb  clkb   0  V = v(vdd) - v(clk)
Smas   sign   master  clkb 0  closed_high
Cmas   master 0       10f
Bhold  held   0       V = v(master)
Ssla   held   slave   clk  0  closed_high
Csla   slave  0       10f
Bq     q      vss     V = cmp_swing*v(slave) + (1 - cmp_swing)*v(vdd)/2
Bqb    qb     vss     V = cmp_swing*(v(vdd) - v(slave)) + (1 - cmp_swing)*v(vdd)/2
.model closed_high sw vt=0.9 vh=0.05 ron=100 roff=1e12
.ends

* ------------------------------------------------------------------------------
* front end, 0.9 V common mode from the CTLE
* ------------------------------------------------------------------------------
.subckt rx_pad pad core vdd vss
Rpad   pad  core  10
Rcore  core vss   1meg
.ends

.subckt rx_term p n ctap c0 c1 c2 c3 c4 c5 vdd vss
Rp     p    ctap  50
Rn     n    ctap  50
Rtap   ctap vss   1meg
.ends

.subckt rx_bias iref c0 c1 c2 c3 c4 c5 pd ictle isrc isnk vdd vss
Riref  iref  vss  1k
Rictle ictle vss  1meg
Risrc  isrc  vss  1meg
Risnk  isnk  vss  1meg
.ends

.subckt rx_ctle inp inn outp outn vcm ictle pd vdd vss
Rtop   vdd  vcm   1k
Rbot   vcm  vss   1k
Routp  outp vss   1meg
Routn  outn vss   1meg
.ends

.subckt rx_ladder m3 m2 m1 z p1 p2 p3 vcm isrc isnk vdd vss
Rm3    m3   vss   1meg
Rm2    m2   vss   1meg
Rm1    m1   vss   1meg
Rz     z    vss   1meg
Rp1    p1   vss   1meg
Rp2    p2   vss   1meg
Rp3    p3   vss   1meg
.ends

* ------------------------------------------------------------------------------
* kit devices of the output loads
* ------------------------------------------------------------------------------
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
Cgate  g  s  1f
Rleak  d  s  1g
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
Cgate  g  s  1f
Rleak  d  s  1g
.ends
