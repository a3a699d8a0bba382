# ==============================================================================
# lanelib.tcl  -  measurements and file handling of the lane bench
# ==============================================================================

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# the last 'name = number' line of an ngspice output
proc figure {output name} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        fail "no figure '$name' in the ngspice output"
    }
    set value [lindex $found end]
    if {![is_number $value]} {
        fail "figure '$name' is not a number: $value"
    }
    return $value
}

# a finite decimal number, as SPICE prints it
proc is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

proc json_number {path key} {
    set text [slurp $path]
    if {![regexp "\"$key\"\\s*:\\s*(\[-+0-9.eE]+)" $text -> value] || ![is_number $value]} {
        fail "$path has no number '$key'"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Waveform table written by wrdata on a uniform grid
# ------------------------------------------------------------------------------
# Returns {names rows}, each row a list of numbers, time first.
proc read_table {path columns} {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    gets $handle head
    set names [regexp -all -inline {\S+} $head]
    if {[llength $names] != $columns} {
        close $handle
        fail "$path has [llength $names] columns, not $columns"
    }
    set rows {}
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $columns} {
            close $handle
            fail "$path: a row of [llength $words] values"
        }
        foreach word $words {
            if {![is_number $word]} {
                close $handle
                fail "$path: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    close $handle
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two rows"
    }
    return [list $names $rows]
}

# Fails unless the table reaches STOP, less one grid step (all in s): a
# transient that ngspice ends early still writes what it has.
proc check_run_end {rows stop grid} {
    set reached [lindex $rows end 0]
    if {$reached < $stop - $grid} {
        fail [format "the transient stopped at %.4g s of %.4g s" $reached $stop]
    }
}

# value of a column at a time, from the nearest point of the uniform grid
proc sample {rows time column} {
    set first [lindex $rows 0 0]
    set grid [expr {([lindex $rows end 0] - $first) / ([llength $rows] - 1)}]
    set index [expr {int(round(($time - $first) / $grid))}]
    if {$index < 0 || $index >= [llength $rows]} {
        fail "sample at $time s lies outside the run"
    }
    return [lindex $rows $index $column]
}

# ------------------------------------------------------------------------------
# Timing of the quarter-rate lane (ns)
# ------------------------------------------------------------------------------
# Bench delay of clk0 so that a hold instant lands on the model's sampling
# instant. Sub-ADC k holds at phase + k + 2 + 4m + clock_to_hold.
proc bench_phase {tx_start delay clock_to_hold} {
    set phase [expr {fmod($tx_start + $delay - $clock_to_hold - 2.0, 4.0)}]
    if {$phase < 0} {
        set phase [expr {$phase + 4.0}]
    }
    return $phase
}

# TX symbol whose sampling instant is this hold instant
proc symbol_at {hold tx_start delay ui} {
    set position [expr {($hold - $tx_start - $delay) / $ui}]
    set n [expr {round($position)}]
    if {abs($position - $n) > 0.01} {
        fail "hold instant $hold ns lies [expr {$position - $n}] UI off a symbol"
    }
    return $n
}

# Symbols, counted from its own first, whose samples segment SEGMENT of
# SEGMENTS keeps, when each sends SKIP settling symbols before its PER compared
# ones. The first keeps its settling symbols as well, every segment but the
# last the OVERLAP symbols after its compared ones, which the next segment
# compares, and the last the symbol after its compared ones.
proc segment_symbols {segment segments skip per overlap} {
    foreach value [list $segment $segments $skip $per $overlap] {
        if {![string is integer -strict $value]} {
            fail "segment_symbols takes whole numbers, not '$value'"
        }
    }
    if {$segments < 1 || $segment < 0 || $segment >= $segments || $skip < 0 || $per < 1
            || $overlap < 0 || $overlap > $per} {
        fail "no segment $segment of $segments with $skip settling, $per compared and $overlap overlap symbols"
    }
    set from [expr {$segment == 0 ? 0 : $skip}]
    set to   [expr {$segment == $segments - 1 ? $skip + $per : $skip + $per - 1 + $overlap}]
    return [list $from $to]
}

# ------------------------------------------------------------------------------
# Converter and energy
# ------------------------------------------------------------------------------
# code = number of SR-latch outputs high, from the bits of latch_bits
proc thermometer_code {bits} {
    if {![regexp {^[01]+$} $bits]} {
        fail "thermometer_code: '$bits' is not a string of bits"
    }
    return [regexp -all 1 $bits]
}

# ------------------------------------------------------------------------------
# Capture of the comparator outputs at clk250
# ------------------------------------------------------------------------------
# Times (s) at which a column crosses LEVEL, rising (rise) or falling (fall),
# interpolated between grid points
proc clock_edges {rows column level direction} {
    if {$direction ni {rise fall}} {
        fail "clock_edges takes rise or fall, not '$direction'"
    }
    set edges {}
    set before {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {![is_number $time] || ![is_number $value]} {
            fail "clock_edges: row '$row' has no number in column $column"
        }
        if {[llength $before]} {
            lassign $before time_before value_before
            if {$direction eq "rise" ? ($value_before < $level && $value >= $level)
                                     : ($value_before >= $level && $value < $level)} {
                lappend edges [expr {$time_before + ($level - $value_before) / ($value - $value_before)
                    * ($time - $time_before)}]
            }
        }
        set before [list $time $value]
    }
    return $edges
}

# The first of the edges (s, ascending) after INSTANT: rx_retime takes a
# conversion at the first edge of its polarity after the compare instant.
proc own_edge {edges instant} {
    foreach edge $edges {
        if {$edge > $instant} {
            return $edge
        }
    }
    fail [format "no clk250 edge after %.4g s" $instant]
}

# Latch outputs of one sub-ADC at a time as a string of bits, first latch first
proc latch_bits {rows time first_column count vdd} {
    set bits ""
    for {set j 0} {$j < $count} {incr j} {
        append bits [expr {[sample $rows $time [expr {$first_column + $j}]] > $vdd / 2.0}]
    }
    return $bits
}

# One character a delay from FROM_NS to TO_NS in steps of STEP_NS after EDGE
# (s): 1 where the latch outputs read then equal REFERENCE, else 0
proc capture_passes {rows edge first_column reference vdd from_ns to_ns step_ns} {
    if {![regexp {^[01]+$} $reference]} {
        fail "capture_passes: reference '$reference' is not a string of bits"
    }
    if {$step_ns <= 0 || $to_ns < $from_ns} {
        fail "capture_passes: no delays from $from_ns to $to_ns ns in steps of $step_ns ns"
    }
    set count [string length $reference]
    set steps [expr {int(round(($to_ns - $from_ns) / $step_ns))}]
    set passes ""
    for {set i 0} {$i <= $steps} {incr i} {
        set time [expr {$edge + ($from_ns + $i * $step_ns) * 1e-9}]
        append passes [expr {[latch_bits $rows $time $first_column $count $vdd] eq $reference}]
    }
    return $passes
}

# Least and most delay (ns) of the longest unbroken run of delays at which
# every capture's pass string holds 1, the first delay being FROM_NS and the
# grid STEP_NS, and the count of separate runs. The earlier of two equal runs
# is taken.
proc capture_range {pass_strings from_ns step_ns} {
    if {![llength $pass_strings]} {
        fail "capture_range: no capture"
    }
    set length [string length [lindex $pass_strings 0]]
    set every [string repeat 1 $length]
    foreach passes $pass_strings {
        if {[string length $passes] != $length || ![regexp {^[01]+$} $passes]} {
            fail "capture_range: pass string '$passes' is not $length bits"
        }
        for {set i [string first 0 $passes]} {$i >= 0} {set i [string first 0 $passes [expr {$i + 1}]]} {
            set every [string replace $every $i $i 0]
        }
    }
    set runs [regexp -all -indices -inline {1+} $every]
    if {![llength $runs]} {
        fail "no delay at which every capture takes its own conversion"
    }
    set best [lindex $runs 0]
    foreach run $runs {
        if {[lindex $run 1] - [lindex $run 0] > [lindex $best 1] - [lindex $best 0]} {
            set best $run
        }
    }
    lassign $best first last
    return [list [expr {$from_ns + $first * $step_ns}] [expr {$from_ns + $last * $step_ns}] [llength $runs]]
}

# Rows {n code held_mv} of the samples file that the lane bench writes.
proc read_samples {path} {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[string trim [lindex $lines 0]] ne "n,code,held_mv"} {
        fail "$path does not start with n,code,held_mv"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows [split [string trim $line] ,]
    }
    return $rows
}

# n, code and held_mv of a sample row, or a failure that names the row
proc sample_row {row} {
    if {[llength $row] != 3} {
        fail "sample row '$row' does not hold n, code and held_mv"
    }
    lassign $row n code held
    if {![string is integer -strict $n] || ![string is integer -strict $code] || ![is_number $held]} {
        fail "sample row '$row' is not numeric"
    }
    if {$code < 0 || $code > 7} {
        fail "sample row '$row' has a code outside 0 to 7"
    }
    return [list $n $code $held]
}

# Sample rows of one segment as a dict from n to {code held_mv}
proc segment_table {rows what} {
    if {![llength $rows]} {
        fail "$what kept no sample"
    }
    set table [dict create]
    foreach row $rows {
        lassign [sample_row $row] n code held
        if {[dict exists $table $n]} {
            fail "$what holds symbol $n twice"
        }
        dict set table $n [list $code $held]
    }
    return $table
}

# ------------------------------------------------------------------------------
# Segments of the lane transient
# ------------------------------------------------------------------------------
set seam_symbols 6    ;# fewest symbols that neighbouring segments both keep

# Sample rows of each segment as tables from n to {code held_mv}
proc segment_tables {segments} {
    set tables {}
    foreach rows $segments {
        lappend tables [segment_table $rows "lane segment [llength $tables]"]
    }
    return $tables
}

# Joins the sample rows of the segments, earliest first, into one sequence,
# each symbol from the latest segment that keeps it. Returns a dict of the
# joined rows and, for each segment, the range {from to} it gives them.
proc join_segments {segments} {
    if {![llength $segments]} {
        fail "no lane segment to join"
    }
    set tables [segment_tables $segments]
    set starts {}
    foreach table $tables {
        set start [tcl::mathfunc::min {*}[dict keys $table]]
        if {[llength $starts] && $start <= [lindex $starts end]} {
            fail "lane segment [llength $starts] starts at symbol $start, not after the one before it"
        }
        lappend starts $start
    }

    set joined {}
    set ranges {}
    set last [llength $tables]
    incr last -1
    for {set segment 0} {$segment <= $last} {incr segment} {
        set table [lindex $tables $segment]
        set from [lindex $starts $segment]
        if {$segment < $last} {
            set to [expr {[lindex $starts [expr {$segment + 1}]] - 1}]
        } else {
            set to [tcl::mathfunc::max {*}[dict keys $table]]
        }
        for {set n $from} {$n <= $to} {incr n} {
            if {![dict exists $table $n]} {
                fail "no lane segment keeps symbol $n"
            }
            lappend joined [list $n {*}[dict get $table $n]]
        }
        lappend ranges [list $from $to]
    }
    return [dict create rows $joined ranges $ranges]
}

# RMS difference (mV) of the held differential voltages that neighbouring
# segments give the symbols both keep, at the worst seam. Also returns that
# seam's mean step (later less earlier segment), its count of codes that
# differ, its symbols and the earlier segment's index.
proc seam_error {segments} {
    global seam_symbols
    if {[llength $segments] < 2} {
        fail "[llength $segments] lane segment, no seam to measure"
    }
    set tables [segment_tables $segments]

    set worst {}
    for {set segment 0} {$segment < [llength $tables] - 1} {incr segment} {
        set earlier [lindex $tables $segment]
        set later [lindex $tables [expr {$segment + 1}]]
        set shared {}
        foreach n [lsort -integer [dict keys $earlier]] {
            if {[dict exists $later $n]} {
                lappend shared $n
            }
        }
        if {[llength $shared] < $seam_symbols} {
            fail "lane segments $segment and [expr {$segment + 1}] share [llength $shared] symbols, fewer than $seam_symbols"
        }

        set squares 0.0
        set sum 0.0
        set codes 0
        foreach n $shared {
            lassign [dict get $earlier $n] code_before held_before
            lassign [dict get $later $n] code_after held_after
            set difference [expr {$held_after - $held_before}]
            set squares [expr {$squares + $difference * $difference}]
            set sum [expr {$sum + $difference}]
            if {$code_after != $code_before} {
                incr codes
            }
        }
        set count [llength $shared]
        set rms [expr {sqrt($squares / $count)}]
        if {![llength $worst] || $rms > [dict get $worst seam_mv]} {
            set worst [dict create seam_mv $rms step_mv [expr {$sum / $count}] codes $codes \
                symbols $count segment $segment]
        }
    }
    return $worst
}

proc write_samples {path rows} {
    set text "n,code,held_mv\n"
    foreach row $rows {
        append text [join $row ,]\n
    }
    spit $path $text
}

# Worst distance (mV) by which a held voltage lies past a threshold
# k x 75 mV (k = -3..3) that its code got wrong, over the samples from
# symbol FIRST on, as error_mv in a dict that also counts the codes that
# disagree and the samples compared. The distance is 0 when every code
# agrees.
proc adc_threshold_error {rows first} {
    set thresholds {-225 -150 -75 0 75 150 225}
    set worst 0.0
    set disagree 0
    set compared 0
    foreach row $rows {
        lassign [sample_row $row] n code held
        if {$n < $first} continue
        incr compared

        set ideal 0
        foreach threshold $thresholds {
            if {$threshold < $held} {
                incr ideal
            }
        }
        if {$code > $ideal} {
            set distance [expr {[lindex $thresholds [expr {$code - 1}]] - $held}]
        } elseif {$code < $ideal} {
            set distance [expr {$held - [lindex $thresholds $code]}]
        } else {
            continue
        }
        incr disagree
        if {$distance > $worst} {
            set worst $distance
        }
    }
    if {!$compared} {
        fail "no compared sample from symbol $first on"
    }
    return [dict create error_mv $worst disagree $disagree compared $compared]
}

# Supply charge is ngspice's branch current integral: negative while the
# supply delivers.
proc energy_pj_bit {charge vdd bits} {
    if {$bits <= 0} {
        fail "no bits for the energy"
    }
    if {$charge > 0} {
        fail "the supply took charge in ($charge C), a sign or probe error"
    }
    return [expr {-$charge * $vdd / $bits * 1e12}]
}

# ------------------------------------------------------------------------------
# Bench transmitter
# ------------------------------------------------------------------------------
# PWL lists (ns) of both sides: common mode, swing a side, linear edges. The
# line rests at the first bit's level before START, or with REST set at the
# common mode, where a balanced pattern's history leaves the channel's slow
# tail.
proc tx_pwl {bits start ui edge common swing {rest 0}} {
    set level [lindex $bits 0]
    set side [expr {$level ? $swing : -$swing}]
    if {$rest} {
        set p [list 0 [format %.4f $common] [format %.4fn $start] [format %.4f $common] \
            [format %.4fn [expr {$start + $edge}]] [format %.4f [expr {$common + $side}]]]
        set n [list 0 [format %.4f $common] [format %.4fn $start] [format %.4f $common] \
            [format %.4fn [expr {$start + $edge}]] [format %.4f [expr {$common - $side}]]]
    } else {
        set p [list 0 [format %.4f [expr {$common + $side}]]]
        set n [list 0 [format %.4f [expr {$common - $side}]]]
    }
    for {set index 1} {$index < [llength $bits]} {incr index} {
        set next [lindex $bits $index]
        if {$next == $level} continue
        set t [expr {$start + $index * $ui}]
        set from [expr {$level ? $swing : -$swing}]
        set to [expr {-$from}]
        set after [expr {$t + $edge}]
        lappend p [format %.4fn $t] [format %.4f [expr {$common + $from}]] [format %.4fn $after] [format %.4f [expr {$common + $to}]]
        lappend n [format %.4fn $t] [format %.4f [expr {$common - $from}]] [format %.4fn $after] [format %.4f [expr {$common - $to}]]
        set level $next
    }
    return [list $p $n]
}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
# First line of an ngspice log that reports an error or a failed measure, or
# "" when there is none. A search that ends on a failed measure names that
# measure in may_fail.
# The warnings of gmin and source stepping are passed over where ngspice then
# found the operating point by a later stepping or by its transient ramp.
proc spice_problem {output {may_fail {}}} {
    set ramped [regexp -line -nocase {^Note: (true gmin stepping completed|source stepping completed|transient op finished successfully)} $output]
    foreach line [split $output "\n"] {
        if {$ramped && [regexp {^Warning: ((Dynamic|True) gmin|source) stepping failed\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error: measure\s+(\w+)|^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!} $line -> first second]
                && [string tolower "$first$second"] in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error|\merror:|\mfailed\M|out of interval|no such vector|can't find|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Writes TEXT to NAME.sp in FOLDER, runs ngspice on it from that folder into
# NAME.log and returns the log. A non-zero exit or a reported problem fails
# the bench; WHAT names the deck in the message.
proc run_ngspice {folder name text what {may_fail {}}} {
    return [finish_ngspice [start_ngspice $folder $name $text $what $may_fail]]
}

# start_ngspice runs the deck in the background and returns a handle, which
# finish_ngspice waits on; each run is one ngspice thread in its own folder.
# A bench off CI's longest path sets ngspice_niceness, so that the lane
# bench, which sets CI's wall time, keeps its cores while every bench runs.
set ngspice_niceness 0

# A bench that sets deck_store shares its runs with any other bench at the
# same corner. The lane and model benches run the same block decks, and a
# deck whose text and included files are the same is run once: the first
# bench to reach it runs it and leaves its folder in the store under a hash
# of that text, and the other copies the folder from there. A shared run
# takes no niceness, since the lane bench may be waiting on it.
set deck_store ""
set deck_store_polls 14400     ;# half-second polls while another bench runs a deck

# The key is the deck with its included files in place of their .include
# lines and without comment lines, which name the bench.
proc deck_key {text} {
    set expanded ""
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+"([^"]+)"\s*$} $line -> path]} {
            foreach included [split [slurp $path] "\n"] {
                if {![string match {\**} $included]} {
                    append expanded $included "\n"
                }
            }
        } elseif {![string match {\**} $line]} {
            append expanded $line "\n"
        }
    }
    if {[catch {exec sha256sum << $expanded} sum]} {
        fail "can't hash a deck: $sum"
    }
    return [lindex $sum 0]
}

proc start_ngspice {folder name text what {may_fail {}}} {
    global ngspice_niceness deck_store
    if {![string is integer -strict $ngspice_niceness] || $ngspice_niceness < 0 || $ngspice_niceness > 19} {
        fail "ngspice_niceness '$ngspice_niceness' is not from 0 to 19"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set niceness $ngspice_niceness
    set shared ""
    if {$deck_store ne ""} {
        set shared [file join $deck_store [deck_key $text]]
        file mkdir $shared
        if {[file exists [file join $shared done]] || [catch {close [open [file join $shared lock] {WRONLY CREAT EXCL}]}]} {
            return [list wait $shared $folder $name $what $may_fail]
        }
        set niceness 0
    }
    set command [list ngspice -b $name.sp]
    if {$niceness > 0} {
        set command [linsert $command 0 nice -n $niceness]
    }
    spit [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    # Tcl refuses a read pipe whose output goes to a file, so the pipe is
    # opened for writing; ngspice in batch mode reads nothing from it.
    set status [catch {open |[list {*}$command >& $log] w} pipe]
    cd $here
    if {$status} {
        if {$shared ne ""} {
            spit [file join $shared failed] "ngspice did not start"
        }
        fail "ngspice did not start on $what: $pipe"
    }
    return [list $pipe $log $what $may_fail $shared $folder]
}

# Waits for the bench that runs a shared deck and copies its folder into
# FOLDER; returns the log's path there.
proc await_shared {shared folder name what} {
    global deck_store_polls
    for {set poll 0} {$poll < $deck_store_polls} {incr poll} {
        if {[file exists [file join $shared done]] || [file exists [file join $shared failed]]} {
            break
        }
        after 500
    }
    if {[file exists [file join $shared failed]]} {
        fail "ngspice failed on $what in the bench that ran it; see $shared"
    }
    if {![file exists [file join $shared done]]} {
        fail "$what did not finish in the bench that ran it within $deck_store_polls polls; see $shared"
    }
    foreach path [glob -nocomplain -directory $shared *] {
        if {[file tail $path] ni {lock done}} {
            file copy -force $path $folder
        }
    }
    return [file join $folder $name.log]
}

proc finish_ngspice {handle} {
    if {[lindex $handle 0] eq "wait"} {
        lassign $handle - shared folder name what may_fail
        set log [await_shared $shared $folder $name $what]
        set status 0
        set shared ""
    } else {
        lassign $handle pipe log what may_fail shared folder
        set status [catch {close $pipe}]
    }
    set output [slurp $log]
    set problem ""
    if {!$status} {
        set problem [spice_problem $output $may_fail]
    }
    if {$shared ne ""} {
        if {$status || $problem ne ""} {
            spit [file join $shared failed] "see $log"
        } else {
            foreach path [glob -nocomplain -directory $folder *] {
                file copy -force $path $shared
            }
            spit [file join $shared done] ""
        }
    }
    if {$status} {
        fail "ngspice failed on $what; see $log"
    }
    if {$problem ne ""} {
        fail "ngspice reported on $what: $problem; see $log"
    }
    return $output
}
