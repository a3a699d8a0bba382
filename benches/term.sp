termination impedance and return loss at the pads
* ==============================================================================
* term.sp  -  differential termination, codes 32, 0 and 63
* ==============================================================================

* supplies
Vdd    vdd   0  {vdd}

* pads driven differentially at 1.2 V CM
Vp     rxp   0  dc 1.2 ac 0.5
Vn     rxn   0  dc 1.2 ac 0.5 180

* pads, termination and the CTLE input behind them
Xpadp  rxp   corep  vdd 0  rx_pad
Xpadn  rxn   coren  vdd 0  rx_pad
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1
Vcode0 code0 0  {bit0*vdd}
Vcode1 code1 0  {bit1*vdd}
Vcode2 code2 0  {bit2*vdd}
Vcode3 code3 0  {bit3*vdd}
Vcode4 code4 0  {bit4*vdd}
Vcode5 code5 0  {bit5*vdd}
Xterm  corep coren ctap code0 code1 code2 code3 code4 code5 vdd 0  rx_term
Ibias  vdd   ibias  100u
Vpd    pd    0      0
Xctle  corep coren outp outn vcm ibias pd vdd 0  rx_ctle
XCloadp  outp 0  sky130_fd_pr__cap_mim_m3_1  W=30.7 L=30.7 MF=1 m=1
XCloadn  outn 0  sky130_fd_pr__cap_mim_m3_1  W=30.7 L=30.7 MF=1 m=1

.control
set num_threads=1

* mid code over the band
ac dec 40 10meg 1g
let zdiff = 1/(-i(vp))
let rdiff = real(zdiff)
let rl = 20*log10(mag((zdiff - 100)/(zdiff + 100)))
meas ac rdiff_ohm find rdiff at=10meg
meas ac rl_worst_db max rl from=50meg to=1g
echo "rdiff_ohm = $&rdiff_ohm"
echo "rl_worst_db = $&rl_worst_db"

* code 0, then code 1 for the largest step
alterparam bit5 = 0
reset
ac lin 1 10meg 10meg
let rdiff_code0_ohm = real(1/(-i(vp)))
echo "rdiff_code0_ohm = $&rdiff_code0_ohm"
alterparam bit0 = 1
reset
ac lin 1 10meg 10meg
let rdiff_code1_ohm = real(1/(-i(vp)))
let term_step_pct = 100*(ac2.rdiff_code0_ohm - rdiff_code1_ohm)/ac2.rdiff_code0_ohm
echo "term_step_pct = $&term_step_pct"

* code 63
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
alterparam bit5 = 1
reset
ac lin 1 10meg 10meg
let rdiff_code63_ohm = real(1/(-i(vp)))
echo "rdiff_code63_ohm = $&rdiff_code63_ohm"
.endc
.end
