#!/usr/bin/env tclsh
# ==============================================================================
# term.tcl  -  termination calibration and input match
# ==============================================================================
# usage: tclsh benches/term.tcl
# Runs at the corner that signoff gives through SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_DIR. Figures go to stdout as 'name = number', nothing else does.

set root [pwd]
set benches [file dirname [file normalize [info script]]]
source [file join $benches lanelib.tcl]
source [file join $benches termlib.tcl]
source [file join $benches logiclib.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work    $::env(SIGNOFF_DIR)
set vdd     $::env(SIGNOFF_VDD)
set ngspice_niceness 10

# ------------------------------------------------------------------------------
# Replica decisions and the logic's calibration at each input common mode
# ------------------------------------------------------------------------------
# The switches' gate drive is held from the centre tap, so the code should
# not move with the transmitter's common mode; each common mode is still
# calibrated as it would be in the field, the bench's 1.2 V first.
# A mismatch sample runs at 1.2 V alone, because it judges the replica's
# comparator offset, which the common mode does not change.
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
set commons [expr {$sample ? {1v2 1.2} : {1v2 1.2 1v1 1.1 1v3 1.3}}]
set codes [dict create]
set calibrated 1
foreach {name common} $commons {
    set table [file join $work decisions_$name.txt]
    lassign [replica_decisions [file join $work replica_$name] $header $netlist $vdd $table $common] \
        decisions seconds
    puts stderr "term: replica decisions at $common V took $seconds s of analysis"

    set calibration [logic_calibrate [file join $work logic] $table]
    foreach key {term_code cal_ok} {
        if {![dict exists $calibration $key] || ![string is integer -strict [dict get $calibration $key]]} {
            fail "the logic's calibration at $common V gave no $key"
        }
    }
    dict set codes $name [dict get $calibration term_code]
    set calibrated [expr {$calibrated && [dict get $calibration cal_ok]}]

    set suffix [expr {$name eq "1v2" ? "" : "_$name"}]
    puts "cal_code_swap0$suffix = [search_code $decisions 0]"
    puts "cal_code_swap1$suffix = [search_code $decisions 1]"
    puts "term_code$suffix = [dict get $calibration term_code]"
}
puts "cal_ok = $calibrated"

# ------------------------------------------------------------------------------
# Termination at the pads, CTLE input behind it
# ------------------------------------------------------------------------------
# Each common mode at its own code; at the corner itself also mid code as
# from reset, the ends of the range and the largest step, from code 0 to 1.
# A mismatch sample judges the calibrated code alone.
set cases {}
foreach {name common} $commons {
    lappend cases [list $name [dict get $codes $name] $common]
}
if {!$sample} {
    lappend cases {mid 32 1.2} {code0 0 1.2} {code1 1 1.2} {code63 63 1.2}
}

set deck "termination impedance and return loss at the pads\n"
append deck ".include \"$header\"\n.include \"$netlist\"\n"
append deck {
.param tcode = 32
.param common = 1.2

* supplies
vsupply vdd 0 {vdd}

* pads driven differentially
vp     rxp   0  dc {common} ac 0.5
vn     rxn   0  dc {common} ac 0.5 180

* term code bits
vc0    code0  0  {vdd*(floor(tcode/1)  - 2*floor(tcode/2))}
vc1    code1  0  {vdd*(floor(tcode/2)  - 2*floor(tcode/4))}
vc2    code2  0  {vdd*(floor(tcode/4)  - 2*floor(tcode/8))}
vc3    code3  0  {vdd*(floor(tcode/8)  - 2*floor(tcode/16))}
vc4    code4  0  {vdd*(floor(tcode/16) - 2*floor(tcode/32))}
vc5    code5  0  {vdd*(floor(tcode/32) - 2*floor(tcode/64))}

* pads, termination and the CTLE input behind them
xpadp  rxp   corep  vdd 0  rx_pad
xpadn  rxn   coren  vdd 0  rx_pad
xterm  corep coren ctap code0 code1 code2 code3 code4 code5 vdd 0  rx_term
ibias  vdd   ibias  100u
vpd    pd    0      0
xctle  corep coren outp outn vcm ibias pd vdd 0  rx_ctle
xloadp outp 0  sky130_fd_pr__cap_mim_m3_1  W=30.7 L=30.7 MF=1 m=1
xloadn outn 0  sky130_fd_pr__cap_mim_m3_1  W=30.7 L=30.7 MF=1 m=1

.control
set num_threads=1
}
foreach case $cases {
    lassign $case name code common
    append deck "\n* $name\nalterparam tcode = $code\nalterparam common = $common\nreset\n"
    append deck "ac dec 40 10meg 1g\n"
    append deck "let zdiff = 2/(i(vn) - i(vp))\nlet rdiff = real(zdiff)\n"
    append deck "let rl = 20*log10(mag((zdiff - 100)/(zdiff + 100)))\n"
    append deck "meas ac rdiff_$name find rdiff at=10meg\n"
    append deck "meas ac rl_$name max rl from=50meg to=1g\n"
    append deck "echo \"rdiff_$name = \$&rdiff_$name\"\necho \"rl_$name = \$&rl_$name\"\n"
}
append deck "quit\n.endc\n.end\n"

set output [run_ngspice [file join $work match] match $deck "the termination deck"]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set resistances [dict create]
set losses [dict create]
set named [dict keys $codes]
if {!$sample} {
    lappend named mid
}
foreach name $named {
    set rdiff [figure $output rdiff_$name]
    set loss [figure $output rl_$name]
    puts [format "rdiff_%s_ohm = %.3f" $name $rdiff]
    puts [format "rl_%s_db = %.3f" $name $loss]
    if {$name ne "mid"} {
        dict set resistances $name $rdiff
        dict set losses $name $loss
    }
}
puts [format "rdiff_ohm = %.3f" [worst_rdiff $resistances]]
puts [format "rl_worst_db = %.3f" [worst_return_loss $losses]]

if {!$sample} {
    set code0 [figure $output rdiff_code0]
    set code1 [figure $output rdiff_code1]
    puts [format "rdiff_code0_ohm = %.3f" $code0]
    puts [format "rdiff_code63_ohm = %.3f" [figure $output rdiff_code63]]
    puts [format "term_step_pct = %.3f" [expr {100.0 * ($code0 - $code1) / $code0}]]
}

# ------------------------------------------------------------------------------
# ADC thresholds at each common mode's calibrated code
# ------------------------------------------------------------------------------
# The ladder current follows the code, so each common mode is judged at the
# code calibrated there. A mismatch sample judges the replica alone.
if {!$sample} {
    set ladder [slurp [file join $benches ladder_op.sp]]
    set errors [dict create]
    foreach {name common} $commons {
        set code [dict get $codes $name]
        set deck [ladder_deck $ladder $header $netlist $code $common]
        set output [run_ngspice [file join $work ladder_$name] ladder $deck "the ladder deck at $common V"]
        if {[figure $output term_code] != $code} {
            fail "the ladder deck at $common V ran at code [figure $output term_code], not $code"
        }
        set error [figure $output thr_error_mv]
        puts [format "thr_error_%s_mv = %.3f" $name $error]
        dict set errors $name $error
    }
    puts [format "thr_error_mv = %.3f" [worst_threshold_error $errors]]
}
