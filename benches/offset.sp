rx_cmp trip point against the 75 mV threshold
* ==============================================================================
* offset.sp  -  comparator trip point under device mismatch
* ==============================================================================

.param MC_MM_SWITCH=1

* operating point
.param vcm       = 1.05
.param threshold = 0.075
.param span      = 0.04
.param period    = 4e-9
.param cycles    = 200
.param tstart    = 2e-9
.param tstop     = 'tstart + cycles*period'

* supplies and clock, 60 ps edges through 50 ohm
Vdd   vdd   0     {vdd}
Vload vload 0     {vdd}
Vss   vss   0     0
Vclk  clks  0     PULSE(0 {vdd} 'tstart + period/2' 60p 60p 'period/2 - 60p' {period})
Rclk  clks  clk   50

* differential ramp of 0.4 mV a cycle onto the hold capacitors
Vinp  sinp  0     PWL(0 'vcm + (threshold - span)/2' {tstart} 'vcm + (threshold - span)/2' {tstop} 'vcm + (threshold + span)/2')
Vinn  sinn  0     PWL(0 'vcm - (threshold - span)/2' {tstart} 'vcm - (threshold - span)/2' {tstop} 'vcm - (threshold + span)/2')
Rinp  sinp  inp   1k
Rinn  sinn  inn   1k
Chp   inp   0     1p
Chn   inn   0     1p

* ladder taps one step above and below the centre
Vrp   srefp 0     'vcm + threshold/2'
Vrn   srefn 0     'vcm - threshold/2'
Rrp   srefp refp  500
Rrn   srefn refn  500
Crp   refp  0     2p
Crn   refn  0     2p

* comparator, outputs loaded by a logic input and wire each
X1    inp inn refp refn clk q qb vdd vss rx_cmp
Xlq   q   yq   vload vss  cmp_load
Xlqb  qb  yqb  vload vss  cmp_load
Cwq   q   0    2f
Cwqb  qb  0    2f

.subckt cmp_load a y vdd vss
Xp    y a vdd vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xn    y a vss vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

.tran 10p {tstop} 0 20p

.control
set num_threads=1
run

* q low after the first decisions, then its first rise
let qstart = -1
let tq = -1
meas tran qstart find v(q) at=8e-9
meas tran tq when v(q)=0.9 rise=1 td=8e-9
if qstart < 0 | qstart > 0.2
  echo "error: q not low at the start of the ramp"
  quit 1
end
if tq < 0
  echo "error: q never went high"
  quit 1
end

* The clock edges sit at 4 ns + k x 4 ns. The trip is taken half a cycle
* before the deciding edge, midway between the last low and the first high sample.
let edge = 4e-9 + 4e-9*floor((tq - 4e-9)/4e-9)
let mid = edge - 2e-9
let vdiff = v(inp) - v(inn)
let vtrip = -1
meas tran vtrip find vdiff at=$&mid
if vtrip < 0
  echo "error: no input value at the trip"
  quit 1
end
let offset_mv = (vtrip - 0.075)*1000
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
