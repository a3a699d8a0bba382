#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl  -  self-checking bench of rx_logic around the model
# ==============================================================================
# usage: tclsh benches/logic.tcl
# Works in SIGNOFF_DIR (build/logic outside signoff). Figures go to stdout as
# 'name = number'; each failed check is named on stderr. The cases after
# training run as children of this script, 'logic.tcl later NAME STATE'.

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lanelib.tcl]
source [file join $here logiclib.tcl]

set child [expr {[lindex $argv 0] eq "later"}]
if {$child && [llength $argv] != 3} {
    fail "usage: logic.tcl later NAME STATE"
}
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
set channel [file join $root build channel]
set fe [file join $root tests cases logic_fe.json]
file mkdir $work
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ------------------------------------------------------------------------------
# Cases and checks
# ------------------------------------------------------------------------------
set cases    0
set failures 0
set current  ""

proc check {condition message} {
    global failures current
    if {![uplevel 1 [list expr $condition]]} {
        incr failures
        puts stderr "logic: $current: $message"
    }
}

proc case {name body} {
    global cases current child
    if {$child} return
    set current $name
    uplevel 1 $body
    incr cases
}

# A case after training only reads the trained taps, so the parent collects
# these cases and runs each in a child; a child runs its own case alone.
set later {}
proc later_case {name body} {
    global child later current failures
    if {!$child} {
        lappend later $name
        return
    }
    if {$name ne [lindex $::argv 1]} return
    set current $name
    uplevel 1 $body
    puts "case_failures = $failures"
    exit 0
}

# number of distinct values of the fields over the rows (1 when held)
proc distinct {rows fields} {
    set seen [dict create]
    foreach row $rows {
        set key {}
        foreach name $fields {
            lappend key [logic_field $row $name]
        }
        dict set seen $key 1
    }
    return [dict size $seen]
}

proc count_rows {rows name value} {
    set count 0
    foreach row $rows {
        if {[logic_field $row $name] == $value} {
            incr count
        }
    }
    return $count
}

proc replay_clean {figures} {
    set total 0
    foreach name {decision_mismatches tap_mismatches code_mismatches pass_mismatches prbs_mismatches} {
        incr total [dict get $figures $name]
    }
    return [expr {$total == 0 && [dict get $figures words_checked] > 0}]
}

proc dump_of {dumps cycle address} {
    if {![dict exists $dumps $cycle $address]} {
        fail "no register dump of address $address at cycle $cycle"
    }
    return [dict get $dumps $cycle $address]
}

set held_fields {pre post h1 h2 dlev term cal_code}

# ------------------------------------------------------------------------------
# Model files: codes at the model's sampling instant and replica tables
# ------------------------------------------------------------------------------
set python [logic_python]
set codes [file join $work codes.txt]
set short [file join $work codes_short.txt]

# name, model arguments
set tables {
    good     {--threshold 30 --offset 2}
    high     {--threshold 45 --offset -3}
    stuck0   {--stuck 0}
    stuck1   {--stuck 1}
    open     {--open}
    edge     {--threshold 30 --offset 12}
    spread   {--threshold 32 --offset 13}
    rail     {--threshold 60 --offset 3}
}
foreach {name arguments} $tables {
    set table($name) [file join $work table_$name.txt]
}

if {$child} {
    logic_compiled_in $work
    set state [slurp [lindex $argv 2]]
    foreach name {trained frozen_at after} {
        if {[catch {dict get $state $name} value]} {
            fail "[lindex $argv 2] holds no $name"
        }
        set $name $value
    }
} else {
    # the tables run beside the stimulus and the compile
    set pipes {}
    foreach {name arguments} $tables {
        lappend pipes $name [open |[list $python -m model table --out $table($name) {*}$arguments 2>@1] r]
    }
    if {[catch {exec $python -m model stimulus --channel $channel --fe $fe --out $codes 2>@stderr} output]} {
        fail "model stimulus failed: $output"
    }
    spit $short [join [lrange [split [slurp $codes] "\n"] 0 [expr {16 * 127 - 1}]] "\n"]\n
    logic_compile $work
    foreach {name pipe} $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} problem]} {
            fail "model table $name failed: $output $problem"
        }
    }

    # reset test, every output known after reset
    if {[catch {exec vvp -n [file join $work tb_reset.vvp] 2>@1} output]} {
        fail "the reset test failed to run: $output"
    }
    if {![regexp -line {^reset_unknown_outputs = (\d+)$} $output -> unknown_outputs]} {
        fail "the reset test printed no count: $output"
    }
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
case reset {
    set run [logic_run $work reset $codes $table(good) {{1 dump 0 0}} 20]
    lassign [logic_log $run] words dumps
    set first [lindex $words 0]
    check {[logic_field $first term] == 32} "term_code [logic_field $first term] after reset, not mid code 32"
    check {[logic_field $first pd_now] == 0 && [logic_field $first codes_valid] == 0} "pd or codes_valid high after reset"
    # address, value after reset
    foreach {address expected} {0 1 1 0 2 1 3 0 4 0 5 0 6 0 7 64 8 8224 9 0 10 1 31 0} {
        set value [dump_of $dumps 1 $address]
        check {$value == $expected} "register $address reads $value after reset, not $expected"
    }
}

case calibration {
    set good [logic_calibrate $work $table(good)]
    lassign [logic_log [dict get $good run]] words
    check {[dict get $good term_code] == 30} "term_code [dict get $good term_code], the replica table's mean is 30"
    check {[dict get $good cal_ok] == 1 && [dict get $good cal_timeout] == 0} "calibration flags wrong"
    check {[dict get $good state] eq "RANGE"} "CAL ended in [dict get $good state]"
    check {[distinct [lrange $words 0 end] term] == 2} "term_code changed more than once"
    set end [logic_field [logic_first $words RANGE] cycle]
    check {[count_rows [rows_of $words 1 [expr {$end - 2}]] term 32] == $end - 2} "term_code left 32 before the searches ended"

    # cal_clk a square wave only while cal_en, the replica read of cal_swap too
    set toggles 1
    set previous {}
    foreach row $words {
        set clock [logic_field $row cal_clk]
        if {![logic_field $row cal_en]} {
            if {$clock || [logic_field $row cal_swap]} { set toggles 0 }
        } elseif {[llength $previous] && $clock == [logic_field $previous cal_clk] && [logic_field $previous cal_en]} {
            set toggles 0
        }
        set previous $row
    }
    check {$toggles} "cal_clk or cal_swap moved with cal_en low, or cal_clk missed a toggle"

    set high [logic_calibrate $work $table(high)]
    check {[dict get $high term_code] == 45 && [dict get $high cal_ok] == 1} "second replica calibrated to [dict get $high term_code], not 45"

    # searches 24 codes apart, the widest split taken
    set edge [logic_calibrate $work $table(edge)]
    check {[dict get $edge term_code] == 30 && [dict get $edge cal_ok] == 1} "searches 24 codes apart gave [dict get $edge term_code] and cal_ok [dict get $edge cal_ok]"
    puts "cal_us = [dict get $good cal_us]"
}

set flagged 0
foreach fault {stuck0 stuck1 open spread rail} {
    case cal_$fault {
        set result [logic_calibrate $work $table($fault)]
        lassign [logic_log [dict get $result run]] words
        set ok [expr {[dict get $result state] eq "FAIL" && [dict get $result cal_timeout] == 1
                      && [dict get $result cal_ok] == 0}]
        check {$ok} "calibration with $fault ended in [dict get $result state], time-out flag [dict get $result cal_timeout]"
        check {[count_rows $words term 32] == [llength $words]} "term_code left mid code with $fault"
        check {[logic_field [lindex $words end] cal_en] == 0} "calibration current still on in FAIL"
        check {[dict get $result cal_us] <= 1030 * $logic_word_us} "time-out after [dict get $result cal_us] us"
        incr flagged $ok
    }
}

case range_failure {
    set run [logic_run $work range_failure $codes $table(good) {{1 constant 3 0}} 2200 4]
    lassign [logic_log $run] words
    set last [lindex $words end]
    set status [logic_field $last status]
    check {[logic_state $last] eq "FAIL"} "no signal ended in [logic_state $last]"
    check {(($status >> 3) & 15) == 10} "flags [expr {($status >> 3) & 15}] with no signal, not range time-out and cal_ok"
    check {[count_rows $words restart 1] == 0} "ADAPT started with no signal"
}

case training {
    set trained [logic_train $work $codes $table(good)]
    lassign [logic_log [dict get $trained run]] words
    check {[dict get $trained state] eq "FROZEN"} "training ended in [dict get $trained state]"
    check {[dict get $trained flags] == 8} "flags [dict get $trained flags] after training, not cal_ok alone"
    check {[replay_clean $trained]} "logic and model differ: $trained"
    check {[dict get $trained training_us] < 100} "training took [dict get $trained training_us] us"
    set frozen_at [logic_field [logic_first $words FROZEN] cycle]
    check {[distinct [rows_of $words $frozen_at 99999] $held_fields] == 1} "taps moved in FROZEN"
    puts "training_us = [dict get $trained training_us]"
    foreach name {pre post h1 h2 dlev term_code} {
        puts "trained_$name = [dict get $trained $name]"
    }
}
if {!$child} {
    set frozen_at [expr {[dict get $trained training_us] / $logic_word_us}]
    set after [expr {int($frozen_at) + 60}]
}

later_case adapt_timeout {
    set result [logic_train $work $codes $table(good) adapt_timeout {{1 random 7 1}}]
    lassign [logic_log [dict get $result run]] words
    check {[dict get $result state] eq "FAIL" && [dict get $result flags] == 12} \
        "random codes ended in [dict get $result state] with flags [dict get $result flags]"
    check {[count_rows $words state 3] == 4160} "ADAPT lasted [count_rows $words state 3] words, its time-out is 4160"
    check {[replay_clean $result]} "logic and model differ: $result"
}

later_case frozen_random {
    set run [logic_run $work frozen_random $codes $table(good) [list [list $after random 11 0]] [expr {$after + 600}]]
    lassign [logic_log $run] words
    check {[distinct [rows_of $words $frozen_at 99999] $held_fields] == 1} "taps, dlev or codes moved under random codes"
    check {[replay_clean [logic_replay $run]]} "frozen decisions differ from the model"
}

later_case frozen_loaded {
    set taps [dict create pre [dict get $trained pre] post [dict get $trained post] \
        h1 [dict get $trained h1] h2 [dict get $trained h2] dlev [dict get $trained dlev]]
    set result [logic_frozen $work $short $taps]
    lassign [logic_log [dict get $result run]] words
    set loaded [rows_of $words 10 99999]
    check {[replay_clean $result]} "loaded-tap decisions differ from the model: $result"

    # the bits sent, after the two symbols of reset history
    set decided [dict get $result decisions]
    if {[catch {exec $python -m model prbs [string length $decided]} sent]} {
        fail "no PRBS7 from the model: $sent"
    }
    check {[string range $decided 2 end] eq [string range $sent 2 end]} "loaded taps decided other bits than were sent"
    check {[dict get $result prbs_errors] == 0} "[dict get $result prbs_errors] PRBS errors with trained taps"
    check {[distinct $loaded {pre post h1 h2 dlev}] == 1 && [logic_field [lindex $loaded 0] dlev] == [dict get $taps dlev]} "loaded taps did not hold"
    check {[logic_state [lindex $loaded 0]] eq "FROZEN"} "load did not freeze"
}

later_case capture {
    set actions [list [list $after write 0 2] [list [expr {$after + 100}] write 0 1]]
    set run [logic_run $work capture $codes $table(good) $actions [expr {$after + 200}]]
    lassign [logic_log $run] words
    set during [rows_of $words [expr {$after + 1}] [expr {$after + 100}]]
    set outside [concat [rows_of $words 1 $after] [rows_of $words [expr {$after + 101}] 99999]]
    check {[count_rows $during codes_valid 1] == [llength $during]} "codes_valid low in CAPTURE"
    check {[count_rows $outside codes_valid 1] == 0} "codes_valid high outside CAPTURE"
    check {[distinct [rows_of $words $frozen_at 99999] $held_fields] == 1} "taps moved in CAPTURE"
    check {[replay_clean [logic_replay $run]]} "captured codes or decisions differ from the model"
}

later_case idle_wake {
    set actions [list [list $after write 0 2] [list [expr {$after + 20}] write 0 3] \
        [list [expr {$after + 30}] dump 0 0] [list [expr {$after + 50}] write 1 4] \
        [list [expr {$after + 60}] dump 0 0]]
    set run [logic_run $work idle_wake $codes $table(good) $actions [expr {$after + 80}]]
    lassign [logic_log $run] words dumps
    set idle [rows_of $words [expr {$after + 21}] [expr {$after + 50}]]
    check {[count_rows $idle pd_now 1] == [llength $idle]} "pd low in IDLE"
    check {[count_rows [rows_of $words 1 [expr {$after + 20}]] pd_now 1] == 0} "pd high before IDLE"
    check {[count_rows [rows_of $words [expr {$after + 51}] 99999] pd_now 1] == 0} "pd high after wake"
    check {[dump_of $dumps [expr {$after + 30}] 0] == 3} "mode reads [dump_of $dumps [expr {$after + 30}] 0] in IDLE"
    check {[dump_of $dumps [expr {$after + 60}] 0] == 2} "wake returned to mode [dump_of $dumps [expr {$after + 60}] 0], not CAPTURE"
    check {[distinct [rows_of $words $frozen_at 99999] $held_fields] == 1} "taps, dlev or codes moved across IDLE and wake"
    check {[count_rows [rows_of $words [expr {$after + 51}] 99999] codes_valid 1] > 0} "no capture after wake"
}

later_case idle_in_training {
    set actions [list {500 write 0 3} [list $after write 1 4] [list [expr {$after + 10}] dump 0 0]]
    set run [logic_run $work idle_in_training $codes $table(good) $actions [expr {$after + 20}]]
    lassign [logic_log $run] words dumps
    set frozen_row [logic_first $words {FROZEN FAIL}]
    set ended [logic_field $frozen_row cycle]
    check {[logic_state $frozen_row] eq "FROZEN"} "training with IDLE pending ended in [logic_state $frozen_row]"
    check {[count_rows [rows_of $words 1 $ended] pd_now 1] == 0} "IDLE taken before the sequence ended"
    check {[count_rows [rows_of $words [expr {$ended + 2}] $after] pd_now 0] == 0} "IDLE not taken when the sequence ended"
    check {[dump_of $dumps [expr {$after + 10}] 0] == 1} "wake returned to mode [dump_of $dumps [expr {$after + 10}] 0], not FROZEN"
    check {[replay_clean [logic_replay $run]]} "training with IDLE pending differs from the model"
}

later_case prbs_injection {
    set flip [expr {$after + 40}]
    set actions [list [list $after write 1 8] [list $flip flip 0 0] [list [expr {$flip + 40}] write 1 8]]
    set run [logic_run $work prbs_injection $codes $table(good) $actions [expr {$flip + 60}]]
    lassign [logic_log $run] words
    set before [logic_field [lindex [rows_of $words $flip $flip] 0] errors]
    set hit [logic_field [lindex [rows_of $words [expr {$flip + 30}] [expr {$flip + 30}]] 0] errors]
    set cleared [logic_field [lindex $words end] errors]
    check {$before == 0} "$before errors before the injection"
    check {$hit >= 3} "$hit errors counted after one flipped code, a flip shows as at least 3"
    check {$cleared == 0} "error count $cleared after clearing"
    check {[replay_clean [logic_replay $run]]} "error count or decisions differ from the model"
    puts "prbs_injected_errors = $hit"
}

later_case undefined_writes {
    set actions [list [list $after dump 0 0] [list [expr {$after + 2}] write 0 5] \
        [list [expr {$after + 4}] dump 0 0] [list [expr {$after + 6}] write 31 65535] \
        [list [expr {$after + 8}] write 2 65535] [list [expr {$after + 10}] write 11 65535] \
        [list [expr {$after + 12}] write 0 7] [list [expr {$after + 14}] dump 0 0]]
    set run [logic_run $work undefined_writes $codes $table(good) $actions [expr {$after + 30}]]
    lassign [logic_log $run] words dumps
    foreach later [list [expr {$after + 4}] [expr {$after + 14}]] {
        for {set address 0} {$address < 32} {incr address} {
            if {$address == 9} continue
            set old [dump_of $dumps $after $address]
            set new [dump_of $dumps $later $address]
            check {$old == $new} "register $address went from $old to $new after an undefined write"
        }
    }
    check {[distinct [rows_of $words $frozen_at 99999] [concat $held_fields mode pd_now]] == 1} "an undefined write moved the lane"
}

later_case restart {
    set actions [list [list $after write 1 1] [list [expr {$after + 1200}] dump 0 0]]
    set run [logic_run $work restart $codes $table(good) $actions [expr {$after + 1210}]]
    lassign [logic_log $run] words dumps
    set again [rows_of $words [expr {$after + 1}] 99999]
    check {[llength [logic_first $again CAL]] && [logic_state [lindex $again end]] eq "FROZEN"} "restart did not train again"
    check {[dump_of $dumps [expr {$after + 1200}] 10] < 1200} "training cycles register reads [dump_of $dumps [expr {$after + 1200}] 10]"
    check {[replay_clean [logic_replay $run]]} "the second training differs from the model"
}

later_case tracking {
    set actions [list [list $after write 0 0]]
    set run [logic_run $work tracking $codes $table(good) $actions [expr {$after + 300}]]
    lassign [logic_log $run] words
    check {[replay_clean [logic_replay $run]]} "slow-gear tracking differs from the model"
    check {[distinct [rows_of $words [expr {$after + 2}] 99999] {dlev}] > 1} "no tap moved in mode ADAPT"
}

later_case saturation {
    set actions {{1 random 3 0} {2 write 3 31} {3 write 4 65504} {4 write 5 63} {5 write 6 65472}
                 {6 write 7 255} {8 write 1 2} {9 write 0 0}}
    set run [logic_run $work saturation $codes $table(good) $actions 400]
    lassign [logic_log $run] words
    set limits 0
    foreach row [rows_of $words 10 99999] {
        foreach {name low high} {pre -32 31 post -32 31 h1 -64 63 h2 -64 63 dlev 0 255} {
            set value [logic_field $row $name]
            if {$value < $low || $value > $high} {
                set limits 1
            }
        }
    }
    check {!$limits} "a tap left its range"
    check {[replay_clean [logic_replay $run]]} "tracking from the range limits differs from the model"
}

# ------------------------------------------------------------------------------
# Cases after training, four children at a time
# ------------------------------------------------------------------------------
# Each child prints its figures, its failed checks and its count of failures.
proc start_later {name} {
    global state outputs running
    set pipe [open |[list [info nameofexecutable] [file normalize [info script]] later $name $state 2>@1] r]
    fconfigure $pipe -blocking 0
    set outputs($name) ""
    fileevent $pipe readable [list later_output $name $pipe]
    incr running
}

proc later_output {name pipe} {
    global outputs problems running
    append outputs($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set problems($name) [expr {[catch {close $pipe} problem] ? $problem : ""}]
    incr running -1
}

set state [file join $work later_state.txt]
spit $state [list trained $trained frozen_at $frozen_at after $after]\n
set width   4
set queue   $later
set running 0
while {[llength $queue] || $running} {
    while {$running < $width && [llength $queue]} {
        start_later [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

foreach name $later {
    if {$problems($name) ne ""} {
        fail "case $name stopped: [string trim $outputs($name)] $problems($name)"
    }
    set counted 0
    foreach line [split [string trimright $outputs($name) "\n"] "\n"] {
        if {[regexp {^case_failures = (\d+)$} $line -> count]} {
            incr failures $count
            incr counted
        } elseif {[string match "logic: $name: *" $line]} {
            puts stderr $line
        } elseif {[regexp {^\w+ = \S+$} $line]} {
            puts $line
        } else {
            fail "case $name printed '$line'"
        }
    }
    if {$counted != 1} {
        fail "case $name printed $counted counts of failures"
    }
    incr cases
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts "cases = $cases"
puts "failures = $failures"
puts "cal_timeout_flagged = [expr {$flagged == 5}]"
puts "reset_unknown_outputs = $unknown_outputs"
