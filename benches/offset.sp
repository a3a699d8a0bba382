rx_cmp trip point against the 75 mV threshold
* ==============================================================================
* offset.sp  -  comparator trip point under device mismatch
* ==============================================================================

.param MC_MM_SWITCH=1

* operating point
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
Vfe   vfe   0     {vdd}
Vaux  vaux  0     {vdd}
Vclk  clks  0     PULSE(0 {vdd} 'tstart + period/2' 60p 60p 'period/2 - 60p' {period})
Rclk  clks  clk   50

* front end as in the lane, pads at 1.2 V, mid code
.param tcode = 32
Vtx   tx    0     1.2
Rtxp  tx    rxp   50
Rtxn  tx    rxn   50
Xpadp rxp   corep vfe 0  rx_pad
Xpadn rxn   coren vfe 0  rx_pad
Vc0   code0 0     {vdd*(floor(tcode/1)  - 2*floor(tcode/2))}
Vc1   code1 0     {vdd*(floor(tcode/2)  - 2*floor(tcode/4))}
Vc2   code2 0     {vdd*(floor(tcode/4)  - 2*floor(tcode/8))}
Vc3   code3 0     {vdd*(floor(tcode/8)  - 2*floor(tcode/16))}
Vc4   code4 0     {vdd*(floor(tcode/16) - 2*floor(tcode/32))}
Vc5   code5 0     {vdd*(floor(tcode/32) - 2*floor(tcode/64))}
Xterm corep coren ctap code0 code1 code2 code3 code4 code5 vfe 0  rx_term

* bias, CTLE and ladder; vcm is the CTLE replica output
Iref  vaux  iref  100u
Vpd   pd    0     0
Xbias iref code0 code1 code2 code3 code4 code5 pd ictle isrc isnk vfe 0  rx_bias
Xctle corep coren ctlp ctln vcm ictle pd vfe 0  rx_ctle
Xlad  lm3 lm2 lm1 l0 lp1 lp2 lp3 vcm isrc isnk vfe 0  rx_ladder
Cwcp  ctlp  0     40f
Cwcn  ctln  0     40f

* stimulus levels follow vcm through a copy, so that the comparator kick
* returns to the bench and not into the CTLE replica
Ecm   vcmf  0     vcm 0  1

* differential ramp of 0.4 mV a cycle onto the hold capacitors
Vinp  sinp  vcmf  PWL(0 '(threshold - span)/2'  {tstart} '(threshold - span)/2'  {tstop} '(threshold + span)/2')
Vinn  sinn  vcmf  PWL(0 '-(threshold - span)/2' {tstart} '-(threshold - span)/2' {tstop} '-(threshold + span)/2')
Rinp  sinp  inp   1k
Rinn  sinn  inn   1k
Chp   inp   0     1p
Chn   inn   0     1p

* ladder taps one step above and below the centre
Vrp   srefp vcmf  'threshold/2'
Vrn   srefn vcmf  '-threshold/2'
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

.options klu
.tran 10p {tstop} 0 20p

.control
set num_threads=1
run

* q low after the first decisions, then its first rise
let qstart = -1
let tq = -1
meas tran qstart find v(q) at=8e-9
meas tran tq when v(q)=0.9 rise=1 td=8e-9
if qstart < -0.5 | qstart > 0.2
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

* common mode the comparator saw
let vcm_at = -1
meas tran vcm_at find v(vcm) at=$&mid
let vcm_v = vcm_at
echo "vcm_v = $&vcm_v"
quit 0
.endc
.end
