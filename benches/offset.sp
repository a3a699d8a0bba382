rx_cmp trip point against the 75 mV threshold, staircase search
* ==============================================================================
* offset.sp  -  comparator trip point under device mismatch
* ==============================================================================

.param MC_MM_SWITCH=1

* threshold, search span and clock period, also for the control block
.param threshold = 0.075
.param span      = 0.04
.param period    = 4e-9
.csparam threshold = threshold
.csparam span      = span
.csparam period    = period

* supplies and clock, 60 ps edges through 50 ohm, rising at k x 4 ns
Vdd   vdd   0     {vdd}
Vload vload 0     {vdd}
Vss   vss   0     0
Vfe   vfe   0     {vdd}
Vaux  vaux  0     {vdd}
Vclk  clks  0     PULSE(0 {vdd} {period} 60p 60p 'period/2 - 60p' {period})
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

* differential input onto the hold capacitors, set by the search below
Vinp  sinp  vcmf  0
Vinn  sinn  vcmf  0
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

* The transient covers 40 edges, the most a search may use, and the control
* block stops it before and after each edge.
.options klu
.tran 10p 170n 0 20p
.save v(inp) v(inn) v(q) v(qb) v(vcm) v(vdd)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* search settings (V, s)
* ------------------------------------------------------------------------------
let stages = 4
let lead   = 20e-12
let settle = 1.2e-9
let limit  = 40

* stops before and after each edge
let edge = 1
while edge le limit
  let tread = edge*period - lead
  let tdecide = edge*period + settle
  stop when time = $&tread
  stop when time = $&tdecide
  let edge = edge + 1
end

* first edge at the bottom of the span
let target = threshold - span
let level = target/2
alter vinp dc = $&level
let level = -target/2
alter vinn dc = $&level
run

* ------------------------------------------------------------------------------
* staircase search, one decision an edge
* ------------------------------------------------------------------------------
* The trip point moves with the comparator's previous decision, so it is
* taken as on a slow ramp, between a low decision and a high one at the next
* level up. The input climbs from the bottom of the span in steps of span/4
* until q goes high, then again from the last low level in steps four times
* finer. A level that decides high after a high is stepped down until it
* decides low.
* The input moves 1.2 ns after an edge and settles for only 2.8 time
* constants of the hold capacitors, so each decision is paired with the
* difference read on the capacitors 20 ps before its edge.
let step = span/4
let stage = 1
let decisions = 0
let previous = 1
let vlow = 0
let vhigh = 0
let lastlow = target
let done = 0
while done eq 0

  * input before the edge
  let edge = decisions + 1
  let last = length(time) - 1
  let tread = edge*period - lead
  if abs(time[last] - tread) gt 1e-12
    echo "error: run not stopped before edge $&edge"
    quit 1
  end
  let vin = v(inp)[last] - v(inn)[last]

  * decision after it
  resume
  let last = length(time) - 1
  let tdecide = edge*period + settle
  if abs(time[last] - tdecide) gt 1e-12
    echo "error: run not stopped after edge $&edge"
    quit 1
  end
  let vsupply = v(vdd)[last]
  let vq = v(q)[last]
  let vqb = v(qb)[last]
  if vq gt 0.2*vsupply and vq lt 0.8*vsupply
    echo "error: q at $&vq V after edge $&edge, no logic level"
    quit 1
  end
  if vqb gt 0.2*vsupply and vqb lt 0.8*vsupply
    echo "error: qb at $&vqb V after edge $&edge, no logic level"
    quit 1
  end
  let up = vq gt 0.5*vsupply
  let upb = vqb gt 0.5*vsupply
  if up eq upb
    echo "error: q and qb equal after edge $&edge"
    quit 1
  end
  let decisions = decisions + 1
  if decisions eq 1 and up
    echo "error: q high at the bottom of the span, $&vin V"
    quit 1
  end

  * next level
  if up eq 0
    let lastlow = target
    let vlow = vin
    let target = target + step
    if target gt threshold + span + step/2
      echo "error: q never went high within the span"
      quit 1
    end
  else
    if previous eq 0
      let vhigh = vin
      if stage ge stages
        let done = 1
      else
        let stage = stage + 1
        let step = step/4
        let target = lastlow
      end
    else
      let target = target - step
    end
  end
  let previous = up

  * apply and run to the next edge
  if done eq 0
    if decisions ge limit
      echo "error: no trip point within $&limit decisions"
      quit 1
    end
    let level = target/2
    alter vinp dc = $&level
    let level = -target/2
    alter vinn dc = $&level
    resume
  end
end

* ------------------------------------------------------------------------------
* results
* ------------------------------------------------------------------------------
* trip midway between the last low and the first high decision
let trip = (vlow + vhigh)/2
let offset_mv = (trip - threshold)*1000
let last = length(time) - 1
let vcm_v = v(vcm)[last]
echo "search: $&decisions decisions, low at $&vlow V, high at $&vhigh V"
echo "offset_mv = $&offset_mv"
echo "vcm_v = $&vcm_v"
quit 0
.endc
.end
