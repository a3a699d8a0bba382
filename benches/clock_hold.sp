clock_hold: rx_clkbuf driving four rx_th
* ==============================================================================
* clock_hold.sp  -  clock to hold instant, tracking and pedestal
* ==============================================================================

* supplies, clock buffers on their own source
Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vclk   vddclk 0  {vdd}

* bench clocks through 50 ohm, clkK lags clk0 by K ns
Vs0    s0  0  PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
Vs1    s1  0  PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
Vs2    s2  0  PULSE(0 {vdd} 3n 100p 100p 1.9n 4n)
Vs3    s3  0  PULSE(0 {vdd} 4n 100p 100p 1.9n 4n)
Rs0    s0  clk0  50
Rs1    s1  clk1  50
Rs2    s2  clk2  50
Rs3    s3  clk3  50
* pd toggles from 14 ns, each edge 65 ps later in the clock cycle than the last
Vpd    pd  0  PWL(0 0
+      14.000n 0  14.100n {vdd}  18.065n {vdd}  18.165n 0
+      22.130n 0  22.230n {vdd}  26.195n {vdd}  26.295n 0
+      30.260n 0  30.360n {vdd}  34.325n {vdd}  34.425n 0
+      38.390n 0  38.490n {vdd}  42.455n {vdd}  42.555n 0
+      46.520n 0  46.620n {vdd}  50.585n {vdd}  50.685n 0
+      54.650n 0  54.750n {vdd}  58.715n {vdd}  58.815n 0
+      62.780n 0  62.880n {vdd}  66.845n {vdd}  66.945n 0
+      70.910n 0  71.010n {vdd}  74.975n {vdd}  75.075n 0)

Xclk   clk0 clk1 clk2 clk3 pd trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3
+      cmp0 cmp1 cmp2 cmp3 clk250 eq0 eq1 eq2 eq3 eqb0 eqb1 eqb2 eqb3 vddclk vss  rx_clkbuf

* clk250 load, logic plus wire
XLk    vss clk250 vss vss  sky130_fd_pr__nfet_01v8  W=5 L=0.8 nf=1 mult=1 m=1

* boost rail for the boosted switches
Xboost pd vbt vdd vss  rx_boost

* common mode from the CTLE's replica at the corner, its input at 1.2 V
Vcmi   cmi   0  1.2
Rcmp   cmi   ctip  50
Rcmn   cmi   ctin  50
Ibias  vdd   ibias  100u
Xctle  ctip ctin ctop cton vcm ibias vss vdd vss  rx_ctle
Ccop   ctop  0  2p
Ccon   cton  0  2p
Ecm    cm    0  vcm 0  1

* inputs from a 70 ohm source about that common mode
* phase 0 steps from -150 mV to +150 mV differential 0.75 ns into tracking,
* after its equaliser has let go,
* phases 1 and 2 hold +-300 mV, phase 3 makes the same step as phase 0 at
* 1.35 V, the highest hold common mode, where the switch's body effect is
* largest
Vi0p   u0p cm  PWL(0 -0.075 6.5n -0.075 6.51n 0.075)
Vi0n   u0n cm  PWL(0 0.075 6.5n 0.075 6.51n -0.075)
Vi1p   u1p cm  0.15
Vi1n   u1n cm  -0.15
Vi2p   u2p cm  -0.15
Vi2n   u2n cm  0.15
Vcm3   cm3   0  1.35
Vi3p   u3p cm3  PWL(0 -0.075 9.5n -0.075 9.51n 0.075)
Vi3n   u3n cm3  PWL(0 0.075 9.5n 0.075 9.51n -0.075)
Ri0p   u0p in0p  70
Ri0n   u0n in0n  70
Ri1p   u1p in1p  70
Ri1n   u1n in1n  70
Ri2p   u2p in2p  70
Ri2n   u2n in2n  70
Ri3p   u3p in3p  70
Ri3n   u3n in3n  70

* track-and-holds
Xth0   in0p in0n out0p out0n trk0 trkb0 eq0 eqb0 vbt vdd vss  rx_th
Xth1   in1p in1n out1p out1n trk1 trkb1 eq1 eqb1 vbt vdd vss  rx_th
Xth2   in2p in2n out2p out2n trk2 trkb2 eq2 eqb2 vbt vdd vss  rx_th
Xth3   in3p in3n out3p out3n trk3 trkb3 eq3 eqb3 vbt vdd vss  rx_th

* phase 1's centre comparator decides 1 mV from its own held pair, its sign
* flipping every cycle so that the latch switches at each compare edge
Vd1p   ud1p cm  PWL(0 -0.0005 3.5n -0.0005 3.55n 0.0005 7.5n 0.0005 7.55n -0.0005
+      11.5n -0.0005 11.55n 0.0005)
Vd1n   ud1n cm  PWL(0 0.0005 3.5n 0.0005 3.55n -0.0005 7.5n -0.0005 7.55n 0.0005
+      11.5n 0.0005 11.55n -0.0005)
Rd1p   ud1p dec1p  70
Rd1n   ud1n dec1n  70
Cd1p   dec1p 0  1.17p
Cd1n   dec1n 0  1.17p
Cq13   q13  0  5f
Cqb13  qb13 0  5f

* ladder taps at 37.5 mV steps around the common mode
Vlp3   lp3 cm  0.1125
Vlp2   lp2 cm  0.075
Vlp1   lp1 cm  0.0375
Vl0    l0  cm  0
Vlm1   lm1 cm  -0.0375
Vlm2   lm2 cm  -0.075
Vlm3   lm3 cm  -0.1125

* seven comparators on every track-and-hold, but phase 1's centre one
* decides the 1 mV pair above
Xc00   out0p out0n lm3 lp3 cmp0 q00 qb00 vdd vss  rx_cmp
Xc01   out0p out0n lm2 lp2 cmp0 q01 qb01 vdd vss  rx_cmp
Xc02   out0p out0n lm1 lp1 cmp0 q02 qb02 vdd vss  rx_cmp
Xc03   out0p out0n l0  l0  cmp0 q03 qb03 vdd vss  rx_cmp
Xc04   out0p out0n lp1 lm1 cmp0 q04 qb04 vdd vss  rx_cmp
Xc05   out0p out0n lp2 lm2 cmp0 q05 qb05 vdd vss  rx_cmp
Xc06   out0p out0n lp3 lm3 cmp0 q06 qb06 vdd vss  rx_cmp

Xc10   out1p out1n lm3 lp3 cmp1 q10 qb10 vdd vss  rx_cmp
Xc11   out1p out1n lm2 lp2 cmp1 q11 qb11 vdd vss  rx_cmp
Xc12   out1p out1n lm1 lp1 cmp1 q12 qb12 vdd vss  rx_cmp
Xc13   dec1p dec1n l0  l0  cmp1 q13 qb13 vdd vss  rx_cmp
Xc14   out1p out1n lp1 lm1 cmp1 q14 qb14 vdd vss  rx_cmp
Xc15   out1p out1n lp2 lm2 cmp1 q15 qb15 vdd vss  rx_cmp
Xc16   out1p out1n lp3 lm3 cmp1 q16 qb16 vdd vss  rx_cmp

Xc20   out2p out2n lm3 lp3 cmp2 q20 qb20 vdd vss  rx_cmp
Xc21   out2p out2n lm2 lp2 cmp2 q21 qb21 vdd vss  rx_cmp
Xc22   out2p out2n lm1 lp1 cmp2 q22 qb22 vdd vss  rx_cmp
Xc23   out2p out2n l0  l0  cmp2 q23 qb23 vdd vss  rx_cmp
Xc24   out2p out2n lp1 lm1 cmp2 q24 qb24 vdd vss  rx_cmp
Xc25   out2p out2n lp2 lm2 cmp2 q25 qb25 vdd vss  rx_cmp
Xc26   out2p out2n lp3 lm3 cmp2 q26 qb26 vdd vss  rx_cmp

Xc30   out3p out3n lm3 lp3 cmp3 q30 qb30 vdd vss  rx_cmp
Xc31   out3p out3n lm2 lp2 cmp3 q31 qb31 vdd vss  rx_cmp
Xc32   out3p out3n lm1 lp1 cmp3 q32 qb32 vdd vss  rx_cmp
Xc33   out3p out3n l0  l0  cmp3 q33 qb33 vdd vss  rx_cmp
Xc34   out3p out3n lp1 lm1 cmp3 q34 qb34 vdd vss  rx_cmp
Xc35   out3p out3n lp2 lm2 cmp3 q35 qb35 vdd vss  rx_cmp
Xc36   out3p out3n lp3 lm3 cmp3 q36 qb36 vdd vss  rx_cmp

* KLU, and a 25 ps step cap, below the 100 ps clock edges; with Sparse 1.3
* a 10 ps cap was needed against a time-step failure at 19 ns.
* A run to 12 ns gives the hold instant alone, for the lane bench; the whole
* run adds the pd toggles from 14 ns.
.param tstop = 80n
.csparam tstop = {tstop}
.options klu
.tran 10p {tstop} 0 25p

.control
set num_threads=1
run

* an aborted run leaves the record short
let missing = 0
if vecmax(time) < tstop - 0.1e-9
  let missing = 1
end

* thresholds, and a value no measure returns
let half  = v(vdd)[0] / 2
let lo    = v(vdd)[0] * 0.1
let hi    = v(vdd)[0] * 0.9
let unset = -1e30

* clock to hold instant, tracking start, comparator reset, second cycle
* The hold instant is taken where the boosted gate falls to 0.5 V over the
* held node, because the boosted switch lets go tens of ps after trk.
let switch_vth = 0.5
let release0 = v(xth0.gp) - v(out0p)
let release1 = v(xth1.gp) - v(out1p)
let release2 = v(xth2.gp) - v(out2p)
let release3 = v(xth3.gp) - v(out3p)
foreach k 0 1 2 3
  let rise_at = (4.5 + $k) * 1e-9
  let fall_at = (6.5 + $k) * 1e-9
  let other = ($k + 2) % 4
  let hold_$k = unset
  let track_$k = unset
  let gap_$k = unset
  let clock_at = unset
  let release_at = unset
  meas tran clock_at   when v(clk$k)=$&half fall=1 td=$&fall_at
  meas tran release_at when release$k=$&switch_vth fall=1 td=$&fall_at
  if (clock_at > unset) & (release_at > unset)
    let hold_$k = release_at - clock_at
  end
  meas tran track_$k trig v(clk$k) val=$&half rise=1 td=$&rise_at targ v(trk$k) val=$&half rise=1 td=$&rise_at
  meas tran gap_$k   trig v(trk$&other) val=$&half fall=1 td=$&rise_at targ v(trk$k) val=$&half rise=1 td=$&rise_at
  let missing = missing + (hold_$k = unset) + (track_$k = unset) + (gap_$k = unset)
end
if tstop < 14e-9
  if missing > 0
    echo "clock_hold_failed = $&missing"
    quit 1
  end
  let clk_to_hold_ns = hold_0 * 1e9
  echo "clk_to_hold_ns = $&clk_to_hold_ns"
  quit 0
end
foreach k 0 1 2 3
  let j = ($k + 3) % 4
  let fall_at = (6.5 + j) * 1e-9
  let reset_$k = unset
  let rgap_$k = unset
  meas tran reset_$k trig v(clk$&j) val=$&half fall=1 td=$&fall_at targ v(cmp$k) val=$&half fall=1 td=$&fall_at
  meas tran rgap_$k  trig v(trk$&j) val=$&half fall=1 td=$&fall_at targ v(cmp$k) val=$&half fall=1 td=$&fall_at
  let missing = missing + (reset_$k = unset) + (rgap_$k = unset)
end

* equaliser: opens after the compare edge, closes before tracking starts
foreach k 0 1 2 3
  let open_at = (3.5 + $k) * 1e-9
  let rise_at = (4.5 + $k) * 1e-9
  let open_$k = unset
  let ngap_$k = unset
  let pgap_$k = unset
  meas tran open_$k trig v(cmp$k) val=$&half rise=1 td=$&open_at targ v(eq$k) val=$&half rise=1 td=$&open_at
  meas tran ngap_$k trig v(eq$k) val=$&half fall=1 td=$&rise_at targ v(trk$k) val=$&half rise=1 td=$&rise_at
  meas tran pgap_$k trig v(eqb$k) val=$&half rise=1 td=$&rise_at targ v(trk$k) val=$&half rise=1 td=$&rise_at
  let missing = missing + (open_$k = unset) + (ngap_$k = unset) + (pgap_$k = unset)
end

* tracking step to +150 mV: from whatever level v0 it starts, the output
* crosses v0 + 20 % and v0 + 80 % of the way ln 4 time constants apart
let step0 = v(out0p) - v(out0n)
let step3 = v(out3p) - v(out3n)
foreach k 0 3
  let step_at = (6.5 + $k) * 1e-9
  let v0 = unset
  let t10 = unset
  let t90 = unset
  meas tran v0 find step$k at=$&step_at
  let level20 = v0 + 0.2 * (0.15 - v0)
  let level80 = v0 + 0.8 * (0.15 - v0)
  meas tran t10 when step$k=$&level20 rise=1 td=$&step_at
  meas tran t90 when step$k=$&level80 rise=1 td=$&step_at
  let missing = missing + (v0 = unset) + (t10 = unset) + (t90 = unset)
  let tau_$k = (t90 - t10) / ln(4)
end

* 1 mV decision against the equaliser of the same phase: the latch output at
* half supply, and the held pair of phase 1 once it has lost 1 % of its value.
* The comparators' kick takes about 2.5 % at the compare edge, so the held
* value is read 0.3 ns later and must lie within 5 % of the value at the edge.
* The first compare edge is left out, because the latch's state before it is
* whatever the operating point gave, and a decision that matches it moves
* nothing.
let out1 = v(out1p) - v(out1n)
let margin = 1
let slowest = 0
let earliest = 1
foreach n 2 3
  let edge_at = (0.5 + 4 * $n) * 1e-9
  let compare = unset
  meas tran compare when v(cmp1)=$&half rise=1 td=$&edge_at
  let decide = unset
  let edge = unset
  let held = unset
  let shorted = unset
  if compare > unset
    let settled_at = compare + 0.3e-9
    meas tran decide when v(q13)=$&half cross=1 td=$&compare
    meas tran edge find out1 at=$&compare
    meas tran held find out1 at=$&settled_at
    let level = 0.99 * held
    meas tran shorted when out1=$&level fall=1 td=$&settled_at
  end
  let missing = missing + (compare = unset) + (decide = unset) + (shorted = unset)
  let missing = missing + (held < 0.1) + (abs(held - edge) > 0.05 * abs(edge))
  let margin = min(margin, shorted - decide)
  let slowest = max(slowest, decide - compare)
  let earliest = min(earliest, shorted - compare)
end

* step across the hold instant, from 50 ps before trk leaves 90 % to 300 ps after
let out2 = v(out2p) - v(out2n)
let pre1 = unset
let pre2 = unset
let post1 = unset
let post2 = unset
let edge1 = unset
let edge2 = unset
meas tran edge1 when v(trk1)=$&hi fall=1 td=7.9n
meas tran edge2 when v(trk2)=$&hi fall=1 td=8.9n
let missing = missing + (edge1 = unset) + (edge2 = unset)
let before1 = edge1 - 50e-12
let before2 = edge2 - 50e-12
let after1  = edge1 + 300e-12
let after2  = edge2 + 300e-12
meas tran pre1  find out1 at=$&before1
meas tran pre2  find out2 at=$&before2
meas tran post1 find out1 at=$&after1
meas tran post2 find out2 at=$&after2
let missing = missing + (pre1 = unset) + (pre2 = unset) + (post1 = unset) + (post2 = unset)
* the common mode of the same held pairs, which the comparators' trip follows
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
let precm1 = unset
let precm2 = unset
let postcm1 = unset
let postcm2 = unset
meas tran precm1  find cm1 at=$&before1
meas tran precm2  find cm2 at=$&before2
meas tran postcm1 find cm1 at=$&after1
meas tran postcm2 find cm2 at=$&after2
let missing = missing + (precm1 = unset) + (precm2 = unset) + (postcm1 = unset) + (postcm2 = unset)

* edges at the loads and trk against trkb
let trk_fall = unset
let trkb_rise = unset
let cmp_rise = unset
let cross = unset
meas tran trk_fall  trig v(trk0) val=$&hi fall=1 td=6.5n targ v(trk0) val=$&lo fall=1 td=6.5n
meas tran trkb_rise trig v(trkb0) val=$&lo rise=1 td=6.5n targ v(trkb0) val=$&hi rise=1 td=6.5n
meas tran cmp_rise  trig v(cmp1) val=$&lo rise=1 td=4.5n targ v(cmp1) val=$&hi rise=1 td=4.5n
meas tran cross trig v(trk0) val=$&half fall=1 td=6.5n targ v(trkb0) val=$&half rise=1 td=6.5n
let missing = missing + (trk_fall = unset) + (trkb_rise = unset) + (cmp_rise = unset) + (cross = unset)

* clock buffer supply over one period
let iclk = unset
meas tran iclk avg i(vclk) from=8n to=12n
let missing = missing + (iclk = unset)

* pd gating, narrowest pulse above 10 % of vdd on every gated clock
let narrowest = 1
let pulses = 0
foreach net trk0 trk1 trk2 trk3 cmp0 cmp1 cmp2 cmp3
  let i = 1
  while i < 40
    let up = unset
    meas tran up when v($net)=$&lo rise=$&i td=14n
    if up = unset
      break
    end
    let down = unset
    meas tran down when v($net)=$&lo fall=1 td=$&up
    if down = unset
      break
    end
    let narrowest = min(narrowest, down - up)
    let pulses = pulses + 1
    let i = i + 1
  end
end

* equaliser pulses while pd toggles, against a steady pulse of phase 0;
* a pulse cut short by its enable shows as a ratio below 1
let eq_up = unset
let eq_down = unset
meas tran eq_up when v(eq0)=$&lo rise=1 td=6n
meas tran eq_down when v(eq0)=$&lo fall=1 td=$&eq_up
let missing = missing + (eq_up = unset) + (eq_down = unset)
let eq_narrowest = 1
let eq_pulses = 0
foreach net eq0 eq1 eq2 eq3
  let i = 1
  while i < 40
    let up = unset
    meas tran up when v($net)=$&lo rise=$&i td=14n
    if up = unset
      break
    end
    let down = unset
    meas tran down when v($net)=$&lo fall=1 td=$&up
    if down = unset
      break
    end
    let eq_narrowest = min(eq_narrowest, down - up)
    let eq_pulses = eq_pulses + 1
    let i = i + 1
  end
end
let missing = missing + (eq_pulses = 0)

* clk250 keeps running while pd is high
let ticks = 0
let refs = 0
let i = 1
while i < 40
  let up = unset
  meas tran up when v(clk250)=$&half rise=$&i td=14n
  if up = unset
    break
  end
  let ticks = ticks + 1
  let i = i + 1
end
let i = 1
while i < 40
  let up = unset
  meas tran up when v(clk0)=$&half rise=$&i td=14n
  if up = unset
    break
  end
  let refs = refs + 1
  let i = i + 1
end
let missing = missing + (pulses = 0) + (refs = 0)

if missing > 0
  echo "clock_hold_failed = $&missing"
  quit 1
end

let holds = vector(4)
let holds[0] = hold_0
let holds[1] = hold_1
let holds[2] = hold_2
let holds[3] = hold_3
let tracks = vector(4)
let tracks[0] = track_0
let tracks[1] = track_1
let tracks[2] = track_2
let tracks[3] = track_3
let gaps = vector(4)
let gaps[0] = gap_0
let gaps[1] = gap_1
let gaps[2] = gap_2
let gaps[3] = gap_3
let rgaps = vector(4)
let rgaps[0] = rgap_0
let rgaps[1] = rgap_1
let rgaps[2] = rgap_2
let rgaps[3] = rgap_3
let opens = vector(4)
let opens[0] = open_0
let opens[1] = open_1
let opens[2] = open_2
let opens[3] = open_3
let eqgaps = vector(8)
let eqgaps[0] = ngap_0
let eqgaps[1] = ngap_1
let eqgaps[2] = ngap_2
let eqgaps[3] = ngap_3
let eqgaps[4] = pgap_0
let eqgaps[5] = pgap_1
let eqgaps[6] = pgap_2
let eqgaps[7] = pgap_3
let resets = vector(4)
let resets[0] = reset_0
let resets[1] = reset_1
let resets[2] = reset_2
let resets[3] = reset_3

* figures
let clk_to_hold_ns = hold_0 * 1e9
let skew_ps        = (vecmax(holds) - vecmin(holds)) * 1e12
let bbm_track_ps   = vecmin(tracks) * 1e12
let bbm_reset_ps   = vecmin(resets) * 1e12
let bbm_track_hold_ps = vecmin(gaps) * 1e12
let bbm_reset_hold_ps = vecmin(rgaps) * 1e12
let eq_after_compare_ns = vecmin(opens) * 1e9
let eq_track_gap_ps = vecmin(eqgaps) * 1e12
let gate_min_pulse_ns = narrowest * 1e9
let gate_pulses    = pulses
let eq_width_ns    = (eq_down - eq_up) * 1e9
let eq_min_pulse_ns = eq_narrowest * 1e9
let eq_gate_ratio  = eq_narrowest / (eq_down - eq_up)
let clk250_missing = refs - ticks
let track_tau_ns   = max(tau_0, tau_3) * 1e9
let track_tau_cm_ns = tau_0 * 1e9
let track_tau_high_ns = tau_3 * 1e9
let decide_margin_ps = margin * 1e12
let decide_1mv_ns  = slowest * 1e9
let eq_shorts_ns   = earliest * 1e9
let pedestal_mv    = max(abs(post1 - pre1), abs(post2 - pre2)) * 1e3
let pedestal_cm_mv = (postcm1 - precm1) * 1e3
if abs(postcm2 - precm2) > abs(postcm1 - precm1)
  let pedestal_cm_mv = (postcm2 - precm2) * 1e3
end
let track_error_mv = max(abs(pre1 - 0.3), abs(pre2 + 0.3)) * 1e3
let held_error_mv  = max(abs(post1 - 0.3), abs(post2 + 0.3)) * 1e3
let clkbuf_power_mw = -iclk * v(vdd)[0] * 1e3
let trk_fall_ps    = trk_fall * 1e12
let trkb_rise_ps   = trkb_rise * 1e12
let cmp_rise_ps    = cmp_rise * 1e12
let trk_cross_ps   = cross * 1e12
foreach k 0 1 2 3
  let v = hold_$k * 1e9
  echo "clk_to_hold_ns_$k = $&v"
  let v = track_$k * 1e12
  echo "bbm_track_ps_$k = $&v"
  let v = reset_$k * 1e12
  echo "bbm_reset_ps_$k = $&v"
end
echo "clk_to_hold_ns = $&clk_to_hold_ns"
echo "skew_ps = $&skew_ps"
echo "bbm_track_ps = $&bbm_track_ps"
echo "bbm_reset_ps = $&bbm_reset_ps"
echo "track_tau_ns = $&track_tau_ns"
echo "track_tau_cm_ns = $&track_tau_cm_ns"
echo "track_tau_high_ns = $&track_tau_high_ns"
echo "decide_margin_ps = $&decide_margin_ps"
echo "decide_1mv_ns = $&decide_1mv_ns"
echo "eq_shorts_ns = $&eq_shorts_ns"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_cm_mv = $&pedestal_cm_mv"
echo "track_error_mv = $&track_error_mv"
echo "held_error_mv = $&held_error_mv"
echo "clkbuf_power_mw = $&clkbuf_power_mw"
echo "bbm_track_hold_ps = $&bbm_track_hold_ps"
echo "bbm_reset_hold_ps = $&bbm_reset_hold_ps"
echo "eq_after_compare_ns = $&eq_after_compare_ns"
echo "eq_track_gap_ps = $&eq_track_gap_ps"
echo "gate_min_pulse_ns = $&gate_min_pulse_ns"
echo "gate_pulses = $&gate_pulses"
echo "eq_width_ns = $&eq_width_ns"
echo "eq_min_pulse_ns = $&eq_min_pulse_ns"
echo "eq_gate_ratio = $&eq_gate_ratio"
echo "eq_gate_pulses = $&eq_pulses"
echo "clk250_missing = $&clk250_missing"
echo "trk_fall_ps = $&trk_fall_ps"
echo "trkb_rise_ps = $&trkb_rise_ps"
echo "cmp_rise_ps = $&cmp_rise_ps"
echo "trk_cross_ps = $&trk_cross_ps"
quit 0
.endc

.end
