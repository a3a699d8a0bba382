ladder_op  reference ladder and bias at the termination's code
* ==============================================================================
* ladder_op.sp  -  ladder thresholds, currents and power
* ==============================================================================
* The calibration loop is not in this deck. It stands in with a search for the
* code that brings rx_term nearest 100 ohm at the corner, with no comparator
* offset, and takes the thresholds at that code.

.param tcode = 32

* supplies and controls
Vdd    vdd    0      {vdd}
Vaux   vaux   0      {vdd}
Iref   vaux   iref   100u
Vpd    pd     0      0

* term code bits
Vc0    code0  0      {vdd*(floor(tcode/1)  - 2*floor(tcode/2))}
Vc1    code1  0      {vdd*(floor(tcode/2)  - 2*floor(tcode/4))}
Vc2    code2  0      {vdd*(floor(tcode/4)  - 2*floor(tcode/8))}
Vc3    code3  0      {vdd*(floor(tcode/8)  - 2*floor(tcode/16))}
Vc4    code4  0      {vdd*(floor(tcode/16) - 2*floor(tcode/32))}
Vc5    code5  0      {vdd*(floor(tcode/32) - 2*floor(tcode/64))}

* bias, ictle into a CTLE tail diode
Xbias  iref code0 code1 code2 code3 code4 code5 pd ictle isrc_b isnk_b vdd 0  rx_bias
XMtail ictle ictle 0 0  sky130_fd_pr__nfet_01v8  W=10 L=1 nf=1 m=1
Vsrc   isrc_b isrc   0
Vsnk   isnk   isnk_b 0

* termination alone, 1.2 V common mode, 100 mV across
Vtp    tp     0      1.25
Vtn    tn     0      1.15
Xterm  tp tn tctap code0 code1 code2 code3 code4 code5 vdd 0  rx_term

* ladder
Xlad   lm3 lm2 lm1 l0 lp1 lp2 lp3 vcm isrc isnk vdd 0  rx_ladder

* CTLE common mode stand-in, 1.05 V behind 1 kohm, and an unloaded twin
XRat   vaux   vcm    0  sky130_fd_pr__res_high_po  W=1.41 L=6.23 m=1
XRab   vcm    0      0  sky130_fd_pr__res_high_po  W=1.41 L=9.21 m=1
XRbt   vaux   vcm0   0  sky130_fd_pr__res_high_po  W=1.41 L=6.23 m=1
XRbb   vcm0   0      0  sky130_fd_pr__res_high_po  W=1.41 L=9.21 m=1

.control
set num_threads=1

* code search
let best = -1
let besterr = 1e9
let code = 0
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

* centre pull, currents and power
* The power is all that rx_bias draws from vdd, the CTLE tail reference included.
let cm    = 1000*(v(l0) - v(vcm0))
let power = -1000*v(vdd)*i(vdd)
let isrc  = 1e6*i(vsrc)
let isnk  = 1e6*i(vsnk)
let ilad  = (isrc + isnk)/2
let skew  = 100*(isrc - isnk)/ilad
echo "ladder_cm_mv = $&cm"
echo "ladder_power_mw = $&power"
echo "ilad_ua = $&ilad"
echo "isrc_ua = $&isrc"
echo "isnk_ua = $&isnk"
echo "ilad_mismatch_pct = $&skew"
.endc

.end
