ladder_op  reference ladder and bias at the termination's code
* ==============================================================================
* ladder_op.sp  -  ladder thresholds, currents and power
* ==============================================================================
* A code from 0 to 63 in tcode is taken as the calibrated one. With tcode at
* -1 the deck searches for the code that brings rx_term nearest 100 ohm at
* the corner, with no comparator offset, and takes the thresholds there.
* The pads sit at the transmitter's common mode in common (V).

.param tcode  = -1
.param common = 1.2

* supplies and controls, CTLE and front end on their own supply
Vdd    vdd    0      {vdd}
Vfe    vfe    0      {vdd}
Vaux   vaux   0      {vdd}
Iref   vaux   iref   100u
Vpd    pd     0      0
Vgiven tgiven 0      {tcode}

* term code bits
Vc0    code0  0      {vdd*(floor(tcode/1)  - 2*floor(tcode/2))}
Vc1    code1  0      {vdd*(floor(tcode/2)  - 2*floor(tcode/4))}
Vc2    code2  0      {vdd*(floor(tcode/4)  - 2*floor(tcode/8))}
Vc3    code3  0      {vdd*(floor(tcode/8)  - 2*floor(tcode/16))}
Vc4    code4  0      {vdd*(floor(tcode/16) - 2*floor(tcode/32))}
Vc5    code5  0      {vdd*(floor(tcode/32) - 2*floor(tcode/64))}

* bias
Xbias  iref code0 code1 code2 code3 code4 code5 pd ictle isrc_b isnk_b vdd 0  rx_bias
Vctl   ictle_b ictle 0
Vsrc   isrc_b isrc   0
Vsnk   isnk   isnk_b 0

* termination alone at the pad common mode, 100 mV across
Vtp    tp     0      {common+0.05}
Vtn    tn     0      {common-0.05}
Xterm  tp tn tctap code0 code1 code2 code3 code4 code5 vdd 0  rx_term

* front end as in the lane, pads at the common mode; vcm is the CTLE replica
* output. Etx mirrors the drive about the common mode, so a sweep of Vtx
* swings the pads differentially.
Vmid   mid    0      {common}
Vtx    tx     mid    0
Etx    txn    mid    tx   mid  -1
Rtxp   tx     rxp    50
Rtxn   txn    rxn    50
Xpadp  rxp    corep  vfe 0  rx_pad
Xpadn  rxn    coren  vfe 0  rx_pad
Xtfe   corep coren ctap code0 code1 code2 code3 code4 code5 vfe 0  rx_term
Xctle  corep coren ctlp ctln vcm ictle_b pd vfe 0  rx_ctle
Cwcp   ctlp   0      40f
Cwcn   ctln   0      40f

* ladder
Xlad   lm3 lm2 lm1 l0 lp1 lp2 lp3 vcm isrc isnk vdd 0  rx_ladder

.control
set num_threads=1

* given code, or the search
let given = -1
let best = -1
let besterr = 1e9
let code = 0
op
let given = v(tgiven)
if given >= 0
  if given > 63 | given - floor(given) > 0
    echo "error: tcode must be an integer from 0 to 63"
    quit 1
  end
  let best = given
else
  while code < 64
    alterparam tcode = $&code
    reset
    op
    let rdiff = 0.1/i(vtn)
    let err = abs(rdiff - 100)
    if err < besterr
      let besterr = err
      let best = code
    end
    let code = code + 1
  end
end
if best < 0
  echo "error: no termination code found"
  quit 1
end
alterparam tcode = $&best
reset
op
let term_code = best
let rdiff = 0.1/i(vtn)
echo "term_code = $&term_code"
echo "term_rdiff_ohm = $&rdiff"

* thresholds, refp minus refn of comparator j
let thr0 = 1000*(v(lm3) - v(lp3))
let thr1 = 1000*(v(lm2) - v(lp2))
let thr2 = 1000*(v(lm1) - v(lp1))
let thr3 = 1000*(v(l0)  - v(l0))
let thr4 = 1000*(v(lp1) - v(lm1))
let thr5 = 1000*(v(lp2) - v(lm2))
let thr6 = 1000*(v(lp3) - v(lm3))
echo "thr0_mv = $&thr0"
echo "thr1_mv = $&thr1"
echo "thr2_mv = $&thr2"
echo "thr3_mv = $&thr3"
echo "thr4_mv = $&thr4"
echo "thr5_mv = $&thr5"
echo "thr6_mv = $&thr6"
let e0 = abs(thr0 + 225)
let e1 = abs(thr1 + 150)
let e2 = abs(thr2 + 75)
let e4 = abs(thr4 - 75)
let e5 = abs(thr5 - 150)
let e6 = abs(thr6 - 225)
let thr_error_mv = max(max(max(e0, e1), max(e2, e4)), max(e5, e6))
echo "thr_error_mv = $&thr_error_mv"

* centre against the CTLE output, currents and power
* The power is all that rx_bias draws from vdd, the CTLE tail reference included.
let ctle_cm_v = (v(ctlp) + v(ctln))/2
let vcm_v = v(vcm)
let cm    = 1000*(v(l0) - ctle_cm_v)
let power = -1000*v(vdd)*i(vdd)
let isrc  = 1e6*i(vsrc)
let isnk  = 1e6*i(vsnk)
let ilad  = (isrc + isnk)/2
let skew  = 100*(isrc - isnk)/ilad
let ictle = -1e6*i(vctl)
echo "ctle_cm_v = $&ctle_cm_v"
echo "vcm_v = $&vcm_v"
echo "ladder_cm_mv = $&cm"
echo "ladder_power_mw = $&power"
echo "ilad_ua = $&ilad"
echo "isrc_ua = $&isrc"
echo "isnk_ua = $&isnk"
echo "ilad_mismatch_pct = $&skew"
echo "ictle_ua = $&ictle"

* vcm and l0 against the CTLE output common mode at 300 mV differential out
dc Vtx 0 0.6 0.005
let swing = v(ctlp) - v(ctln)
let vcm_error = 1000*(v(vcm) - (v(ctlp) + v(ctln))/2)
let ladder_error = 1000*(v(l0) - (v(ctlp) + v(ctln))/2)
meas dc vcm_swing_mv find vcm_error when swing=0.3
meas dc ladder_cm_swing_mv find ladder_error when swing=0.3
echo "vcm_swing_mv = $&vcm_swing_mv"
echo "ladder_cm_swing_mv = $&ladder_cm_swing_mv"
.endc

.end
