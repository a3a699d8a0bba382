# ==============================================================================
# logiclib.tcl  -  Icarus harness of rx_logic
# ==============================================================================
# Needs fail, slurp and spit from lanelib.tcl. Every proc fails loudly on a
# missing or garbled file, a simulation that stops early or an unread log.

set logic_root [file dirname [file dirname [file normalize [info script]]]]
set logic_compiled {}

# clk62 cycle and the sequencer of rx_logic
set logic_word_us 0.016
set logic_train_words 6400    ;# 102.4 us, past the time-outs' 99.3 us
set logic_states  {RESET CAL RANGE ADAPT FROZEN FAIL}
set logic_fields  {cycle state mode pd restart pre post h1 h2 dlev term cal_code cal_en
                   cal_swap cal_clk status errors codes_valid pd_now word codes}

proc logic_python {} {
    return [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
}

# ------------------------------------------------------------------------------
# Compile once a folder
# ------------------------------------------------------------------------------
proc logic_compile {folder} {
    global logic_root logic_compiled
    if {$folder in $logic_compiled} return
    file mkdir $folder
    set sources [lsort [glob -nocomplain [file join $logic_root rtl *.sv]]]
    if {[llength $sources] < 10} {
        fail "rtl/ holds [llength $sources] SystemVerilog files, not the ten modules"
    }
    foreach bench {tb_lane tb_reset} {
        set testbench [file join $logic_root benches logic $bench.sv]
        if {[catch {exec iverilog -g2012 -o [file join $folder $bench.vvp] \
                {*}$sources $testbench >& [file join $folder $bench.compile.log]}]} {
            fail "iverilog failed on $bench; see [file join $folder $bench.compile.log]"
        }
    }
    lappend logic_compiled $folder
}

# A child of a bench uses the testbenches that its parent compiled.
proc logic_compiled_in {folder} {
    global logic_compiled
    foreach bench {tb_lane tb_reset} {
        if {![file exists [file join $folder $bench.vvp]]} {
            fail "no compiled $bench in $folder"
        }
    }
    lappend logic_compiled $folder
}

# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------
proc logic_check_lines {path pattern count what} {
    set text [slurp $path]
    set lines [split [string trimright $text "\n"] "\n"]
    if {$text eq "" || ![llength $lines]} {
        fail "$path: empty $what file"
    }
    set number 0
    foreach line $lines {
        incr number
        if {![regexp $pattern $line]} {
            fail "$path:$number: '$line' is not a $what line"
        }
    }
    if {$count ne "" && [llength $lines] != $count} {
        fail "$path: [llength $lines] lines, a $what file has $count"
    }
    return [llength $lines]
}

proc logic_check_codes {path} {
    return [logic_check_lines $path {^[0-7]$} {} codes]
}

proc logic_check_table {path} {
    return [logic_check_lines $path {^[01x]$} 128 "decision table"]
}

# ------------------------------------------------------------------------------
# One simulation
# ------------------------------------------------------------------------------
# ACTIONS is a list of {cycle verb a b}: write ADDR DATA, dump, file FROM,
# random SEED KIND (KIND 1 draws from codes 1, 2, 5, 6), constant CODE, flip.
# Returns the run folder.
proc logic_run {folder name codes table actions cycles {settle -1}} {
    logic_compile $folder
    logic_check_codes $codes
    logic_check_table $table
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set text ""
    foreach action $actions {
        if {[llength $action] != 4} {
            fail "action '$action' is not {cycle verb a b}"
        }
        append text [join $action " "]\n
    }
    spit [file join $run actions.txt] $text
    set arguments [list +codes=[file normalize $codes] +table=[file normalize $table] \
        +log=[file join $run words.log] +sent=[file join $run sent.txt] \
        +actions=[file join $run actions.txt] +cycles=$cycles]
    if {$settle >= 0} {
        lappend arguments +settle=$settle
    }
    if {[catch {exec vvp -n [file join $folder tb_lane.vvp] {*}$arguments \
            >& [file join $run vvp.log]}]} {
        fail "vvp failed on $name; see [file join $run vvp.log]"
    }
    if {[regexp -line -nocase {^(vvp error|error:|xxxx).*$} [slurp [file join $run vvp.log]] problem]} {
        fail "vvp reported on $name: $problem"
    }
    return $run
}

# Word lines as lists of integers in the order of logic_fields, and the
# register dumps as a dict of cycle -> address -> value.
proc logic_log {run} {
    global logic_fields
    set path [file join $run words.log]
    set words {}
    set dumps [dict create]
    set ended 0
    set number 0
    foreach line [split [slurp $path] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {$ended} {
            fail "$path:$number: text after the end line"
        }
        switch -- [lindex $fields 0] {
            w {
                if {[llength $fields] != [llength $logic_fields] + 1} {
                    fail "$path:$number: a word line of [llength $fields] fields"
                }
                set row {}
                foreach value [lrange $fields 1 end-2] {
                    if {![string is integer -strict $value]} {
                        fail "$path:$number: '$value' is not an integer"
                    }
                    lappend row $value
                }
                foreach value [lrange $fields end-1 end] {
                    if {![string is xdigit -strict $value]} {
                        fail "$path:$number: '$value' is not hexadecimal"
                    }
                    lappend row [expr "0x$value"]
                }
                lappend words $row
            }
            r {
                if {[llength $fields] != 4 || ![string is integer -strict [join [lrange $fields 1 end] ""]]} {
                    fail "$path:$number: garbled dump line"
                }
                dict set dumps [lindex $fields 1] [lindex $fields 2] [lindex $fields 3]
            }
            end {
                set ended 1
            }
            default {
                fail "$path:$number: unexpected line '$line'"
            }
        }
    }
    if {!$ended} {
        fail "$path: no end line, the simulation stopped early"
    }
    if {![llength $words]} {
        fail "$path: no word lines"
    }
    return [list $words $dumps]
}

proc logic_field {row name} {
    return [lindex $row [lsearch -exact $::logic_fields $name]]
}

# state after the edge of a word line, by name
proc logic_state {row} {
    return [lindex $::logic_states [expr {[logic_field $row status] & 7}]]
}

# the model's replay of a run: figures as a dict
proc logic_replay {run} {
    set command [list [logic_python] -m model check-logic --log [file join $run words.log] \
        --sent [file join $run sent.txt] --actions [file join $run actions.txt]]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "model check of $run failed: $output"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {words_checked decision_mismatches tap_mismatches code_mismatches
                  pass_mismatches prbs_mismatches} {
        if {![dict exists $figures $name]} {
            fail "model check of $run printed no $name"
        }
    }
    return $figures
}

# first word line whose state after its edge is one of STATES, or {}
proc logic_first {words states} {
    foreach row $words {
        if {[logic_state $row] in $states} {
            return $row
        }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Procs of the interface
# ------------------------------------------------------------------------------
# Calibration alone, codes held at mid scale.
# Returns term_code, cal_ok, cal_timeout (0/1), cal_us (reset to the end of
# CAL), state at the end, and the run folder.
proc logic_calibrate {folder table} {
    file mkdir $folder
    set codes [file join $folder mid_codes.txt]
    spit $codes [string repeat "3\n" 16]
    set run [logic_run $folder calibrate_[file rootname [file tail $table]] $codes $table \
        {{0 constant 3 0}} 1200 4]
    lassign [logic_log $run] words
    set last [lindex $words end]
    set status [logic_field $last status]
    set ended [logic_first $words {RANGE FAIL}]
    if {$ended eq ""} {
        fail "calibration in $run neither ended nor timed out"
    }
    return [dict create term_code [logic_field $last term] \
        cal_ok [expr {($status >> 6) & 1}] cal_timeout [expr {($status >> 3) & 1}] \
        cal_us [expr {[logic_field $ended cycle] * $::logic_word_us}] \
        state [logic_state $ended] run $run]
}

# Reset to the end of the sequence on the model's codes.
# Returns term_code, pre, post, h1, h2, dlev, training_us (reset to FROZEN
# or FAIL), state, flags (status bits 3..6), log (the per-word log) and the
# model's replay figures (decision_mismatches and the others). The run stops
# SETTLE words after FROZEN or FAIL, or with SETTLE -1 at its whole length.
proc logic_train {folder codes table {name train} {actions {}} {settle 16}} {
    set run [logic_run $folder $name $codes $table $actions $::logic_train_words $settle]
    lassign [logic_log $run] words
    set ended [logic_first $words {FROZEN FAIL}]
    if {$ended eq ""} {
        fail "training in $run never ended"
    }
    set last [lindex $words end]
    set result [dict create state [logic_state $ended] \
        training_us [expr {[logic_field $ended cycle] * $::logic_word_us}] \
        flags [expr {([logic_field $last status] >> 3) & 15}] \
        log [file join $run words.log] run $run]
    foreach name {term pre post h1 h2 dlev} {
        dict set result [string map {term term_code} $name] [logic_field $last $name]
    }
    return [dict merge $result [logic_replay $run]]
}

# Reset to the end of a training run that never froze its taps (us), from
# its word lines. FAIL holds until a restart, so a run that fails and then
# goes on to its whole length bounds the time to frozen taps from below.
proc logic_unfrozen_us {words} {
    global logic_train_words logic_word_us
    if {![llength $words]} {
        fail "logic_unfrozen_us: no word lines"
    }
    set frozen [logic_first $words FROZEN]
    if {$frozen ne ""} {
        fail "the taps froze at word [logic_field $frozen cycle], so the run has a training time"
    }
    set last [lindex $words end]
    if {[logic_state $last] ne "FAIL"} {
        fail "the run ended in [logic_state $last], not in FAIL"
    }
    if {[logic_field $last cycle] < $logic_train_words} {
        fail "the run stopped at word [logic_field $last cycle], short of its $logic_train_words"
    }
    return [expr {[logic_field $last cycle] * $logic_word_us}]
}

# Taps loaded by register writes, frozen without training, codes fed once.
# TAPS is a dict of pre, post, h1, h2, dlev. The file's first code opens the
# first word after the load. Returns words (the per-word log), first_cycle
# (its line for that word), decisions (a string of 0/1, one per code that has
# a successor in the file), prbs_errors (errors register at the end) and the
# model's replay figures.
proc logic_frozen {folder codes taps {name frozen}} {
    set actions {{1 constant 3 0}}
    set address 3
    foreach tap {pre post h1 h2 dlev} {
        if {![dict exists $taps $tap]} {
            fail "logic_frozen: no tap $tap in '$taps'"
        }
        lappend actions [list [expr {$address - 1}] write $address [expr {[dict get $taps $tap] & 0xFFFF}]]
        incr address
    }
    set count [logic_check_codes $codes]
    if {$count < 32} {
        fail "$codes: $count codes, logic_frozen needs two words"
    }

    # The file starts 9 codes early, at its tail, so that its first code is
    # the first of the word after the load edge of cycle 9.
    lappend actions [list 6 file [expr {$count - 9}] 0] {8 write 1 2}
    set first_cycle 10
    set words_fed [expr {($count - 1) / 16}]
    set run [logic_run $folder $name $codes [logic_mid_table $folder] $actions \
        [expr {$first_cycle + $words_fed + 2}]]
    lassign [logic_log $run] words
    set file [split [string trim [slurp $codes]] "\n"]
    set decisions ""
    foreach row [rows_of $words $first_cycle [expr {$first_cycle + $words_fed - 1}]] {
        set packed [logic_field $row codes]
        set word [logic_field $row word]
        set index [expr {16 * ([logic_field $row cycle] - $first_cycle)}]
        for {set symbol 0} {$symbol < 16} {incr symbol} {
            if {(($packed >> (3 * $symbol)) & 7) != [lindex $file [expr {$index + $symbol}]]} {
                fail "$run: word of cycle [logic_field $row cycle] does not hold codes $index.. of $codes"
            }
            append decisions [expr {($word >> $symbol) & 1}]
        }
    }
    set result [dict create words [file join $run words.log] run $run first_cycle $first_cycle \
        decisions $decisions prbs_errors [logic_field [lindex $words end] errors]]
    return [dict merge $result [logic_replay $run]]
}

# word lines with cycle in [from, to]
proc rows_of {words from to} {
    set rows {}
    foreach row $words {
        set cycle [logic_field $row cycle]
        if {$cycle >= $from && $cycle <= $to} {
            lappend rows $row
        }
    }
    return $rows
}

# a replica that calibrates to mid code, for runs that don't test it
proc logic_mid_table {folder} {
    file mkdir $folder
    set table [file join $folder mid_table.txt]
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [expr {$code <= 32}]
    }
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [expr {$code > 32}]
    }
    spit $table [join $lines "\n"]\n
    return $table
}
