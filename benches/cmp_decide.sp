rx_cmp decision time, energy and input capacitance
* ==============================================================================
* cmp_decide.sp  -  1 mV decision, energy and input load
* ==============================================================================

* operating point
.param od     = 0.001
.param chold  = 700f
.param ctap   = 2p

* supplies, load supply kept apart from the comparator
Vdd   vdd   0     {vdd}
Vload vload 0     {vdd}
Vss   vss   0     0
Vfe   vfe   0     {vdd}
Vaux  vaux  0     {vdd}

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

* clock, 60 ps edges through 50 ohm
Vclk  clks  0     PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Rclk  clks  clk   50

* held samples, sign changing every second cycle as in random data
Vinp  sinp  vcmf  PULSE('-od/2' 'od/2'  3.5n 50p 50p 7.95n 16n)
Vinn  sinn  vcmf  PULSE('od/2'  '-od/2' 3.5n 50p 50p 7.95n 16n)
Rinp  sinp  inp   1k
Rinn  sinn  inn   1k
Chp   inp   0     {chold}
Chn   inn   0     {chold}

* ladder tap at the centre, both references
Vref  sref  vcmf  0
Rrp   sref  refp  500
Rrn   sref  refn  500
Crp   refp  0     {ctap}
Crn   refn  0     {ctap}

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

* second copy whose decision flips every cycle
Vdd4  vdd4  0     {vdd}
Vclk4 clks4 0     PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Rclk4 clks4 clk4  50
Vinp4 sinp4 vcmf  PULSE('-od/2' 'od/2'  3.5n 50p 50p 3.95n 8n)
Vinn4 sinn4 vcmf  PULSE('od/2'  '-od/2' 3.5n 50p 50p 3.95n 8n)
Rinp4 sinp4 inp4  1k
Rinn4 sinn4 inn4  1k
Chp4  inp4  0     {chold}
Chn4  inn4  0     {chold}
X4    inp4 inn4 refp refn clk4 q4 qb4 vdd4 vss rx_cmp
Xlq4  q4  yq4  vload vss  cmp_load
Xlqb4 qb4 yqb4 vload vss  cmp_load
Cwq4  q4  0    2f
Cwqb4 qb4 0    2f

* input capacitance, one copy in reset and one held after a decision
Vtri  tri   vcmf  PWL(0 -0.005 12n -0.005 14n 0.005 16n -0.005)
Vamr  tri   inr   0
Vame  tri   ine   0
Vcm   cm    vcmf  0
Vlow  cml   vcmf  -20m
Vhold clkh  0     PWL(0 0 1n 0 1.06n {vdd})
X2    inr cm  cm  cm  vss  q2 qb2 vdd vss rx_cmp
X3    ine cml cm  cm  clkh q3 qb3 vdd vss rx_cmp

.tran 2p 30n 0 10p

.control
set num_threads=1
run

* supply level for the thresholds
let vsupply = -1
meas tran vsupply find v(vdd) at=13n
if vsupply <= 0
  echo "error: no supply level"
  quit 1
end
let half = vsupply/2

* decision time from the clock edge, both signs
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(clk) val=$&half rise=6 targ v(q) val=$&half rise=1 td=20.5n
meas tran fall_s trig v(clk) val=$&half rise=4 targ v(q) val=$&half fall=1 td=12.5n
if rise_s <= 0 | fall_s <= 0 | rise_s > 2n | fall_s > 2n
  echo "error: no decision within the evaluation phase"
  quit 1
end
let decide_rise_ns = rise_s*1e9
let decide_fall_ns = fall_s*1e9
let decide_ns = decide_rise_ns
if decide_fall_ns > decide_rise_ns
  let decide_ns = decide_fall_ns
end
echo "decide_rise_ns = $&decide_rise_ns"
echo "decide_fall_ns = $&decide_fall_ns"
echo "decide_ns = $&decide_ns"

* common mode the comparators saw
let vcm_at = -1
meas tran vcm_at find v(vcm) at=13n
let vcm_v = vcm_at
echo "vcm_v = $&vcm_v"

* supply energy over four decisions, two of them flipping q
let charge = 0
let charge4 = 0
meas tran charge integ i(vdd) from=13n to=29n
meas tran charge4 integ i(vdd4) from=13n to=29n
if charge >= 0 | charge4 >= 0
  echo "error: no supply charge"
  quit 1
end
let energy_fj = -charge*vsupply/4*1e15
let energy_flip_fj = -charge4*vsupply/4*1e15
echo "energy_fj = $&energy_fj"
echo "energy_flip_fj = $&energy_flip_fj"

* input capacitance from the ramp current, up minus down
let iup_r = 0
let idn_r = 0
let iup_e = 0
let idn_e = 0
meas tran iup_r avg i(vamr) from=12.5n to=13.5n
meas tran idn_r avg i(vamr) from=14.5n to=15.5n
meas tran iup_e avg i(vame) from=12.5n to=13.5n
meas tran idn_e avg i(vame) from=14.5n to=15.5n
let slope = 0.01/2e-9
let cin_reset_ff = (iup_r - idn_r)/(2*slope)*1e15
let cin_eval_ff = (iup_e - idn_e)/(2*slope)*1e15
if cin_reset_ff <= 0 | cin_eval_ff <= 0
  echo "error: no input ramp current"
  quit 1
end
let cin_ff = cin_eval_ff
if cin_reset_ff > cin_eval_ff
  let cin_ff = cin_reset_ff
end
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_ff = $&cin_ff"
quit 0
.endc
.end
