#!/usr/bin/env tclsh
# ==============================================================================
# lane.tcl  -  block characterisation, training and the transistor lane
# ==============================================================================
# usage: tclsh benches/lane.tcl lane|model
# Runs at the corner that signoff gives through SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_DIR. Figures go to stdout as 'name = number', nothing else does.

set root [pwd]
source [file join [file dirname [file normalize [info script]]] lanelib.tcl]
source [file join [file dirname [file normalize [info script]]] logiclib.tcl]
source [file join [file dirname [file normalize [info script]]] termlib.tcl]

set mode [lindex $argv 0]
if {$mode ni {lane model}} {
    puts stderr "usage: lane.tcl lane|model"
    exit 2
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work    $::env(SIGNOFF_DIR)
set corner  $::env(SIGNOFF_CORNER)
set vdd     $::env(SIGNOFF_VDD)
set channel [file join $root build channel]
if {$mode eq "model"} {
    set ngspice_niceness 10
}
set deck_store [file join $root build deck_store]
set python  [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
if {![file exists [file join $channel channel.spice]]} {
    fail "no bench channel in $channel; build it first (make channel)"
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
set ui_ns       1.0
set tx_start_ns 2.0
set skip        8        ;# symbols before the compared ones (start-up, equaliser history)
set compared    128      ;# at least 127 compared bits, one PRBS7 period, whole words of the logic
set segments    2        ;# lane transients run at once, each on its share of the bits
set overlap     6        ;# symbols after a segment's compared ones that it keeps for seam_mv
set tail        12       ;# symbols sent after the last compared one
set step_ns     0.010    ;# linearised grid of the lane waveforms
set capture_ns  1.6      ;# clk250 delay from the lane's pin to rx_retime's flip-flops
set scan_to_ns  3.5      ;# longest clk250 delay scanned for the capture range

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
# A deck is its title line, the corner header and cells, then its own body.
# ngspice starts in the run folder, where the deck writes its data files.
proc start_deck {name deck {extra {}} {may_fail {}}} {
    global work header netlist
    set lines [split $deck "\n"]
    set text [lindex $lines 0]\n
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    foreach path $extra {
        append text ".include \"$path\"\n"
    }
    append text [join [lrange $lines 1 end] "\n"]
    return [start_ngspice [file join $work $name] deck $text $name $may_fail]
}

proc run_deck {name deck {extra {}} {may_fail {}}} {
    return [finish_ngspice [start_deck $name $deck $extra $may_fail]]
}

proc deck {name} {
    return [slurp [file join $::root benches $name]]
}

proc json_list {values} {
    return "\[[join $values {, }]\]"
}

# ------------------------------------------------------------------------------
# Block characterisation at the corner
# ------------------------------------------------------------------------------
# termination code from the replica and the logic's calibration
set table [file join $work decisions.txt]
replica_decisions [file join $work replica] $header $netlist $vdd $table
set calibration [logic_calibrate [file join $work logic] $table]
if {![dict get $calibration cal_ok]} {
    fail "the logic's calibration failed at this corner; see [dict get $calibration run]"
}
set term_code [dict get $calibration term_code]

# ADC thresholds at that code, and the front end, run while the clock deck
# and the track-and-hold residue follow, since only the residue's deck waits
# on the hold instant
set ladder [ladder_deck [deck ladder_op.sp] $header $netlist $term_code 1.2]
set ladder_run [start_ngspice [file join $work ladder] deck $ladder ladder]
set frontend [deck frontend_ac.sp]
regsub -line {^\.param\s+tcode\s*=.*$} $frontend ".param tcode=$term_code" frontend
set frontend_run [start_deck frontend $frontend]

# The clock deck to 12 ns gives the hold instant alone; the clock_hold bench
# runs it whole.
set clock [deck clock_hold.sp]
if {![regsub -line {^\.param\s+tstop\s*=.*$} $clock ".param tstop = 12n" clock]} {
    fail "clock_hold.sp has no tstop parameter"
}
set output [run_deck clock_hold $clock]
set clock_to_hold [figure $output clk_to_hold_ns]

# ------------------------------------------------------------------------------
# Track-and-hold residue at the corner
# ------------------------------------------------------------------------------
set memory_symbols 48
set memory_skip    8          ;# holds before the hold capacitors have settled
set memory_edge_ns 0.25
set memory_swing   0.08       ;# incident wave a side, CTLE output within its linear range
set memory_peak_ns 0.6        ;# front-end pulse peak after the half-height of its edge

if {[catch {exec $python -m model prbs $memory_symbols} pattern]} {
    fail "no PRBS7 from the model: $pattern"
}
lassign [tx_pwl [split [string trim $pattern] ""] $tx_start_ns $ui_ns $memory_edge_ns 1.2 $memory_swing] memory_p memory_n
set memory_phase [bench_phase $tx_start_ns [expr {$memory_edge_ns / 2 + $memory_peak_ns}] $clock_to_hold]
set memory [deck th_memory.sp]
foreach {line text} [list \
        {^\.param\s+tcode\s*=.*$}    ".param tcode = $term_code" \
        {^\.param\s+clkphase\s*=.*$} ".param clkphase = [format %.4f $memory_phase]" \
        {^\.param\s+tstop\s*=.*$}    ".param tstop = [expr {$tx_start_ns + $memory_symbols + 4}]n" \
        {^Vdp\s.*$}                 "Vdp    dp  0  PWL([join $memory_p { }])" \
        {^Vdn\s.*$}                 "Vdn    dn  0  PWL([join $memory_n { }])"] {
    if {![regsub -line $line $memory $text memory]} {
        fail "th_memory.sp has no line matching $line"
    }
}
set memory_run [start_deck th_memory $memory]

set output [finish_ngspice $ladder_run]
puts "thr_error_mv = [figure $output thr_error_mv]"
set thresholds {}
for {set j 0} {$j < 7} {incr j} {
    lappend thresholds [figure $output thr${j}_mv]
}
puts "term_code = $term_code"

set output [finish_ngspice $frontend_run]
foreach name {ctle_boost_db ctle_bw_ghz ctle_dc_gain} {
    puts "$name = [figure $output $name]"
}
lassign [read_table [file join $work frontend frontend.txt] 3] names rows
set freqs {}
set reals {}
set imags {}
foreach row $rows {
    lassign $row f re im
    lappend freqs $f
    lappend reals $re
    lappend imags $im
}
if {[llength $rows] < 40} {
    fail "frontend.txt has [llength $rows] rows, too few for a response"
}
puts "clk_to_hold_ns = $clock_to_hold"

# The front-end response is taken at a tracking hold capacitor, so the model
# applies no tracking pole of its own. The track-and-hold residue is fitted
# against this response, and fe.json is the response with the residue.
set response [file join $work response.json]
spit $response "{\n  \"corner\": \"$corner\",\n  \"freq_hz\": [json_list $freqs],\n  \"h_re\": [json_list $reals],\n  \"h_im\": [json_list $imags],\n  \"thresholds_mv\": [json_list $thresholds],\n  \"clock_to_hold_ns\": $clock_to_hold,\n  \"track_tau_ns\": 0,\n  \"term_code\": $term_code\n}\n"

set output [finish_ngspice $memory_run]
puts "clkbuf_power_mw = [figure $output clkbuf_power_mw]"

set fe [file join $work fe.json]
if {[catch {exec $python -m model.hold --response $response \
        --record [file join $work th_memory th_memory.txt] --symbols $memory_symbols \
        --start-ns $tx_start_ns --edge-ns $memory_edge_ns --swing $memory_swing \
        --vdd $vdd --skip $memory_skip --out $fe 2>@stderr} fitted]} {
    fail "track-and-hold residue fit failed: $fitted"
}
foreach line [split $fitted "\n"] {
    if {[regexp {^\s*\w+\s*=\s*\S+\s*$} $line]} {
        puts $line
    }
}

# ------------------------------------------------------------------------------
# Model: pulse response, sampling phase and trained taps
# ------------------------------------------------------------------------------
# The model's own taps choose the phase and are printed as model_*; the taps
# in force are those that the logic trains below.
set taps [file join $work taps.json]
if {[catch {exec $python -m model train --channel $channel --fe $fe --out $taps 2>@stderr} trained]} {
    fail "model training failed: $trained"
}
foreach line [split $trained "\n"] {
    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
    if {$name in {pre post h1 h2 dlev training_us}} {
        set name model_$name
    }
    puts "$name = $value"
}
set delay_ns [json_number $taps sample_delay_ns]

# ------------------------------------------------------------------------------
# Logic closed around the model: reset to frozen taps
# ------------------------------------------------------------------------------
set logic_dir [file join $work logic]
set codes [file join $work model_codes.txt]
if {[catch {exec $python -m model stimulus --channel $channel --fe $fe --out $codes \
        --delay $delay_ns 2>@stderr} written]} {
    fail "no model codes for the logic: $written"
}

proc check_training_replay {trained} {
    foreach name {decision_mismatches tap_mismatches code_mismatches pass_mismatches prbs_mismatches} {
        if {[dict get $trained $name] != 0} {
            fail "the logic's training differs from the model's equaliser: $name = [dict get $trained $name]"
        }
    }
}

set trained [logic_train $logic_dir $codes $table]
check_training_replay $trained
if {[dict get $trained term_code] != $term_code} {
    fail "the logic trained at term_code [dict get $trained term_code], the blocks at $term_code"
}

# A training that ends in FAIL leaves no frozen taps for the lane transient.
# The model bench runs the logic on to the end of its window instead, and
# gives that window as the training time, a lower bound, because FAIL holds
# until a restart.
set training_us [dict get $trained training_us]
if {[dict get $trained state] ne "FROZEN"} {
    set ended "the logic ended training in [dict get $trained state], flags [dict get $trained flags]"
    if {$mode eq "lane"} {
        fail $ended
    }
    puts stderr "lane: $ended"
    set whole [logic_train $logic_dir $codes $table train_whole {} -1]
    check_training_replay $whole
    lassign [logic_log [dict get $whole run]] words
    set training_us [logic_unfrozen_us $words]
}
puts "training_us = $training_us"
foreach name {pre post h1 h2 dlev} {
    puts "$name = [dict get $trained $name]"
}
if {$mode eq "model"} {
    exit 0
}

# ------------------------------------------------------------------------------
# Transistor lane: PRBS7 through TX pad, channel, RX pads and the analog path
# ------------------------------------------------------------------------------
# No other bench runs the lane transient, so its segments stay out of the
# store that the block decks share.
set deck_store ""
set symbols [expr {$skip + $compared + $tail}]
if {[catch {exec $python -m model prbs $symbols} bits]} {
    fail "no PRBS7 from the model: $bits"
}
set bits [split [string trim $bits] ""]
if {[llength $bits] != $symbols || [regexp {[^01]} [join $bits ""]]} {
    fail "the model gave no PRBS7 of $symbols bits"
}

set phase [bench_phase $tx_start_ns $delay_ns $clock_to_hold]
set per [expr {$compared / $segments}]
if {$per * $segments != $compared || $per % 4} {
    fail "$compared compared bits do not split into $segments segments of whole clock cycles"
}
set window_from [expr {$tx_start_ns + $delay_ns + $skip * $ui_ns}]
set window_to   [expr {$window_from + $per * $ui_ns}]

set therm {}
for {set k 0} {$k < 4} {incr k} {
    for {set j 0} {$j < 7} {incr j} {
        lappend therm t${k}_$j
    }
}
set probes {}
foreach node $therm {
    lappend probes v($node)
}
for {set k 0} {$k < 4} {incr k} {
    lappend probes v(xlane.h${k}p) v(xlane.h${k}n)
}
lappend probes v(xlane.ctlp) v(xlane.ctln) v(clk250)
set clk250_column [llength $probes]

# A segment runs 8 ns past the sampling instant of its last kept symbol. The
# clk250 edge that takes a conversion comes within 3.5 ns of that instant,
# and the capture range is scanned to 3.5 ns after the edge.
proc segment_stop_ns {segment} {
    global segments skip per overlap tx_start_ns delay_ns ui_ns
    lassign [segment_symbols $segment $segments $skip $per $overlap] from to
    return [expr {$tx_start_ns + $delay_ns + $to * $ui_ns + 8.0}]
}

# one deck a segment, its PRBS7 from symbol FIRST of the whole pattern
proc lane_deck {segment} {
    global bits skip per tail tx_start_ns ui_ns phase term_code therm probes step_ns window_from window_to
    set first [expr {$segment * $per}]
    set stop_ns [segment_stop_ns $segment]
    set sent [lrange $bits $first [expr {$first + $skip + $per + $tail - 1}]]
    lassign [tx_pwl $sent $tx_start_ns $ui_ns 0.060 1.2 0.4 1] pwl_p pwl_n

    set body "bazora lane, PRBS7 through pads and channel\n"
    append body "\n* supply, bias and controls\n"
    append body "vsupply  vdd 0 {vdd}\n"
    append body "iref     vdd iref 100u\n"
    append body "vpd      pd  0 0\n"
    for {set b 0} {$b < 6} {incr b} {
        append body "vtc$b     tcs$b 0 [expr {($term_code >> $b) & 1 ? "{vdd}" : 0}]\n"
        append body "rtc$b     tcs$b tc$b 100\n"
    }
    append body "\n* bench clocks, 250 MHz, 100 ps edges, 50 ohm\n"
    for {set k 0} {$k < 4} {incr k} {
        append body "vclk$k    clks$k 0 PULSE(0 {vdd} [format %.4fn [expr {$phase + $k}]] 100p 100p 1.9n 4n)\n"
        append body "rclk$k    clks$k clk$k 50\n"
    }
    append body "\n* transmitter, 800 mVppd into 100 ohm, 60 ps edges, 250 fF pads\n"
    append body "vtxp     txsp 0 PWL([join $pwl_p { }])\n"
    append body "vtxn     txsn 0 PWL([join $pwl_n { }])\n"
    append body "rtxp     txsp txp 50\nrtxn     txsn txn 50\n"
    append body "ctxp     txp 0 250f\nctxn     txn 0 250f\n"
    append body "xchannel txp txn rxp rxn bench_channel\n"
    append body "\n* lane and its logic loads\n"
    append body "xlane rxp rxn clk0 clk1 clk2 clk3 iref pd tc0 tc1 tc2 tc3 tc4 tc5\n+ [join $therm { }]\n+ clk250 vdd 0\n+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_en cal_swap cal_clk cal_out\n+ rref rref_return bazora_lane\n"

    # calibration replica idle, bench rref to its return pin
    foreach node {cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_en cal_swap cal_clk} {
        append body "r_$node $node 0 100\n"
    }
    append body "rref rref rref_return 50.0\ncl_cal_out cal_out 0 5f\n"
    # each comparator output: 5 fF of wire and the 1.98 fF D input of
    # rx_retime's sky130_fd_sc_hd__dfrtp_1 (typical Liberty)
    foreach node $therm {
        append body "cl_$node $node 0 7f\n"
    }
    append body "cl_clk250 clk250 0 30f\n"
    # KLU factors the lane matrix about five times faster than Sparse 1.3, and the
    # deck runs no .noise, which KLU breaks. Without its own maximum, the .tran step
    # caps ngspice's time step at the 10 ps output grid, so the cap is set apart at
    # 25 ps, below the channel's shortest T-line delay (40 ps).
    append body "\n* supply energy over the compared symbols\n"
    append body ".options klu\n"
    append body ".tran [format %.3fn $step_ns] [format %.3fn $stop_ns] 0 25p\n"
    append body ".meas tran charge integ i(vsupply) from=[format %.4fn $window_from] to=[format %.4fn $window_to]\n"
    append body ".save [join $probes { }] i(vsupply)\n"
    append body ".control\nset num_threads=1\nrun\nlinearize [join $probes { }]\n"
    append body "set wr_singlescale\nset wr_vecnames\nwrdata lane.txt [join $probes { }]\nrusage all\nquit\n.endc\n.end\n"
    return $body
}

# The segments run at once. Each sends the last symbols of the one before it
# as its own settling symbols, and every line, the model's too, rests at the
# common mode before its first symbol. A segment whose line rested at its
# first bit's level held its samples 16 to 31 mV off one whole run at tt,
# because the channel's slow tail carried that level (design note 5.20).
set lane_includes [list [file join $channel channel.spice] [file join $root spice bazora_lane.spice]]
set runs {}
for {set segment 0} {$segment < $segments} {incr segment} {
    lappend runs [start_deck lane_$segment [lane_deck $segment] $lane_includes]
}
# ------------------------------------------------------------------------------
# Codes and held voltages at each sampling instant
# ------------------------------------------------------------------------------
set charge 0.0
set lane_seconds 0.0
set kept {}
set kept_captured {}
set kept_pin {}
set kept_passes {}
for {set segment 0} {$segment < $segments} {incr segment} {
    set output [finish_ngspice [lindex $runs $segment]]
    set charge [expr {$charge + [figure $output charge]}]
    # ngspice's analysis time is the wall time of its one thread, which stands
    # for CPU time when no more jobs run than there are cores
    if {![regexp {Total analysis time \(seconds\)\s*=\s*(\S+)} $output -> seconds] || ![is_number $seconds]} {
        fail "lane segment $segment printed no analysis time"
    }
    set lane_seconds [expr {$lane_seconds + $seconds}]

    # Sub-ADC k holds at phase + k + 2 + 4m + clock_to_hold, decides 1 ns
    # later, and its latches are read 2.5 ns after that.
    set first [expr {$segment * $per}]
    lassign [segment_symbols $segment $segments $skip $per $overlap] from to
    lassign [read_table [file join $work lane_$segment lane.txt] [expr {1 + [llength $probes]}]] names rows
    check_run_end $rows [expr {[segment_stop_ns $segment] * 1e-9}] [expr {$step_ns * 1e-9}]

    # rx_retime takes sub-ADCs 0 and 3 on the rising edge of clk250 and 1 and
    # 2 on the falling edge, each at the first such edge after its compare
    # edge, so that one rising edge closes four consecutive symbols.
    set rising [clock_edges $rows $clk250_column [expr {$vdd / 2.0}] rise]
    set falling [clock_edges $rows $clk250_column [expr {$vdd / 2.0}] fall]
    set found {}
    set captured {}
    set pin {}
    set passes [dict create]
    for {set m -2} {4 * $m < $skip + $per + $tail + 8} {incr m} {
        for {set k 0} {$k < 4} {incr k} {
            set edge_ns [expr {$phase + $k + 2.0 + 4.0 * $m}]
            set n [symbol_at [expr {$edge_ns + $clock_to_hold}] $tx_start_ns $delay_ns $ui_ns]
            if {$n < $from || $n > $to} continue
            set hold_s [expr {($edge_ns + $clock_to_hold + 0.4) * 1e-9}]
            set read_s [expr {($edge_ns + 3.5) * 1e-9}]
            set column [expr {1 + 7 * $k}]
            set reference [latch_bits $rows $read_s $column 7 $vdd]
            set code [thermometer_code $reference]
            set held_column [expr {29 + 2 * $k}]
            set held [expr {1000.0 * ([sample $rows $hold_s $held_column] - [sample $rows $hold_s [expr {$held_column + 1}]])}]
            lappend found [list [expr {$first + $n}] $code [format %.3f $held]]

            set edges [expr {$k == 0 || $k == 3 ? $rising : $falling}]
            set edge [own_edge $edges [expr {($edge_ns + 1.0) * 1e-9}]]
            set at_delay [latch_bits $rows [expr {$edge + $capture_ns * 1e-9}] $column 7 $vdd]
            set at_pin [latch_bits $rows $edge $column 7 $vdd]
            lappend captured [list [expr {$first + $n}] [thermometer_code $at_delay] [format %.3f $held]]
            lappend pin [list [expr {$first + $n}] [thermometer_code $at_pin] [format %.3f $held]]
            dict set passes [expr {$first + $n}] \
                [capture_passes $rows $edge $column $reference $vdd 0.0 $scan_to_ns $step_ns]
        }
    }
    set rows [lsort -integer -index 0 $found]
    write_samples [file join $work lane_$segment samples.csv] $rows
    lappend kept $rows
    lappend kept_captured [lsort -integer -index 0 $captured]
    lappend kept_pin [lsort -integer -index 0 $pin]
    lappend kept_passes $passes
}
set energy [energy_pj_bit $charge $vdd $compared]

# ------------------------------------------------------------------------------
# One sequence of samples, and the seams between the segments
# ------------------------------------------------------------------------------
# A symbol that two segments keep takes the later segment's sample, so that
# each segment gives its own compared symbols and seam_mv measures the
# samples in use just after the join.
set joined [join_segments $kept]
set ordered [dict get $joined rows]
write_samples [file join $work samples.csv] $ordered
set listing "segment,first,from,to\n"
set segment 0
foreach range [dict get $joined ranges] {
    append listing "lane_$segment,[expr {$segment * $per}],[join $range ,]\n"
    incr segment
}
spit [file join $work segments.csv] $listing

set seam [seam_error $kept]
puts [format "seam_mv = %.2f" [dict get $seam seam_mv]]
puts [format "seam_step_mv = %.2f" [dict get $seam step_mv]]
puts "seam_codes = [dict get $seam codes]"
puts "seam_symbols = [dict get $seam symbols]"

# ------------------------------------------------------------------------------
# ADC thresholds in situ, from the held voltages and their codes
# ------------------------------------------------------------------------------
set in_situ [adc_threshold_error [read_samples [file join $work samples.csv]] \
        [expr {[lindex $ordered 0 0] + $skip}]]
puts [format "adc_threshold_mv = %.2f" [dict get $in_situ error_mv]]
puts "adc_threshold_codes = [dict get $in_situ disagree]"

# ------------------------------------------------------------------------------
# Capture at clk250: the range of clock-tree delays
# ------------------------------------------------------------------------------
# Every symbol in use is judged, from the segment whose sample it takes.
set pass_strings {}
set wrong_at_pin 0
set segment 0
foreach range [dict get $joined ranges] {
    lassign $range from to
    for {set n $from} {$n <= $to} {incr n} {
        set passes [dict get [lindex $kept_passes $segment] $n]
        lappend pass_strings $passes
        if {[string index $passes 0] eq "0"} {
            incr wrong_at_pin
        }
    }
    incr segment
}
lassign [capture_range $pass_strings 0.0 $step_ns] least most capture_runs
if {$most >= $scan_to_ns - $step_ns / 2} {
    fail "every capture still takes its own conversion at the end of the scan, $scan_to_ns ns"
}
puts [format "capture_least_ns = %.2f" $least]
puts [format "capture_most_ns = %.2f" $most]
puts "capture_runs = $capture_runs"
puts "capture_ns = $capture_ns"
puts "captures_wrong_pin = $wrong_at_pin"
puts "captures = [llength $pass_strings]"

# ------------------------------------------------------------------------------
# Logic with frozen taps on the captured codes, against the bits sent
# ------------------------------------------------------------------------------
set taps_in_force [dict create]
foreach name {pre post h1 h2 dlev} {
    dict set taps_in_force $name [dict get $trained $name]
}

# The logic decides whole words, so mid-scale codes follow the last sampled
# symbol up to the next word. The last compared symbol still has its own
# successor, and no decision on the padding is compared.
proc decide_frozen {rows name} {
    global work skip compared bits logic_dir taps_in_force
    set first [lindex $rows 0 0]
    set lines {}
    foreach row $rows {
        lappend lines [lindex $row 1]
    }
    if {[llength $lines] < $skip + $compared + 1} {
        fail "the lane gave [llength $lines] codes, fewer than $skip settling, $compared compared and one after"
    }
    set real_words [expr {([llength $lines] - 1) / 16}]
    while {([llength $lines] - 1) % 16} {
        lappend lines 3
    }
    set codes [file join $work lane_codes_$name.txt]
    spit $codes [join $lines "\n"]\n
    set frozen [logic_frozen $logic_dir $codes $taps_in_force frozen_$name]
    foreach field {decision_mismatches tap_mismatches code_mismatches} {
        if {[dict get $frozen $field] != 0} {
            fail "the logic and the model's equaliser disagree on the $name codes: $field = [dict get $frozen $field]"
        }
    }
    set decided [dict get $frozen decisions]
    if {[string length $decided] < $skip + $compared} {
        fail "the logic decided [string length $decided] symbols, fewer than $skip settling and $compared compared"
    }
    set errors 0
    set count 0
    for {set i $skip} {$i < $skip + $compared} {incr i} {
        incr count
        if {[string index $decided $i] != [lindex $bits [expr {$first + $i}]]} {
            incr errors
        }
    }
    return [dict create errors $errors bits $count frozen $frozen real_words $real_words]
}

set captured [dict get [join_segments $kept_captured] rows]
write_samples [file join $work samples_captured.csv] $captured
set decided [decide_frozen $captured captured]
set errors [dict get $decided errors]
set bits_compared [dict get $decided bits]
set at_pin [decide_frozen [dict get [join_segments $kept_pin] rows] pin]

# the model's equaliser on the same codes, with the logic's taps
set logic_taps [file join $work logic_taps.json]
set text "\{\n  \"sample_delay_ns\": $delay_ns"
dict for {name value} $taps_in_force {
    append text ",\n  \"$name\": $value"
}
spit $logic_taps "$text\n\}\n"
if {[catch {exec $python -m model judge --channel $channel --fe $fe --taps $logic_taps \
        --samples [file join $work samples_captured.csv] --skip $skip 2>@stderr} judged]} {
    fail "judging the lane failed: $judged"
}
if {[figure $judged errors] != $errors || [figure $judged bits] != $bits_compared} {
    fail "the model's equaliser counts [figure $judged errors] errors in [figure $judged bits] bits, the logic $errors in $bits_compared"
}
puts "errors = $errors"
puts "bits = $bits_compared"
puts "errors_pin = [dict get $at_pin errors]"

# the checker's count after the last word of sampled codes alone
set frozen [dict get $decided frozen]
set last [expr {[dict get $frozen first_cycle] + [dict get $decided real_words] - 1}]
lassign [logic_log [dict get $frozen run]] words
set rows [rows_of $words $last $last]
if {[llength $rows] != 1} {
    fail "no word of the frozen run after its last sampled codes"
}
puts "prbs_checker_errors = [logic_field [lindex $rows 0] errors]"
foreach name {eye_model_mv eye_transistor_mv eye_error_pct sample_error_mv} {
    puts "$name = [figure $judged $name]"
}
puts [format "energy_pj_bit = %.3f" $energy]
puts [format "lane_seconds = %.1f" $lane_seconds]
puts [format "lane_seconds_per_bit = %.2f" [expr {$lane_seconds / $compared}]]
