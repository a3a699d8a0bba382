# ==============================================================================
# termlib.tcl  -  replica decisions and termination figures
# ==============================================================================
# Needs fail, spit, slurp, is_number and run_ngspice from lanelib.tcl.

if {![llength [info procs spice_problem]]} {
    source [file join [file dirname [file normalize [info script]]] lanelib.tcl]
}

# ------------------------------------------------------------------------------
# Calibration timing (ns), as the logic drives the replica
# ------------------------------------------------------------------------------
# As rx_termcal_fsm drives the replica: CAL raises cal_en with mid code and
# no swap, and a step lasts eight clk62 cycles (16 ns), phases 0 to 7.
# cal_clk is phase[0], so it rises 16 ns into the step and every 32 ns after.
# Two rising edges settle the replica, the third (80 ns) decides, and cal_out
# is read at the end of phase 6 (112 ns), here 2 ns before that edge. The
# next code comes with phase 0 of the next step, as cal_clk falls.
set term_clk_ns    32.0
set term_step_ns   [expr {4 * $term_clk_ns}]
set term_start_ns  20.0      ;# cal_en rises, the first step starts
set term_edge_ns   0.1
set term_read_ns   [expr {3.5 * $term_clk_ns - 2.0}]
set term_steps     12        ;# six bits, without and with cal_swap

# ------------------------------------------------------------------------------
# The logic's search
# ------------------------------------------------------------------------------
# One step of rx_termcal_fsm's binary search. STATE is {swap code bit found};
# LEVEL is the decision read at that code (1: the replica reads above rref).
# Swap 0 keeps a code that reads 1, swap 1 one that reads 0; the next code
# sets the next lower bit on what was kept, and after bit 0 of swap 0 the
# swapped search starts again at mid code. Returns the next state.
proc search_step {state level} {
    lassign $state swap code bit found
    if {$level == !$swap} {
        set found $code
    }
    if {$bit > 0} {
        incr bit -1
        return [list $swap [expr {$found | (1 << $bit)}] $bit $found]
    }
    return [list 1 32 5 0]
}

# ------------------------------------------------------------------------------
# Replica decision deck
# ------------------------------------------------------------------------------
# Deck body after the title, header and cell lines. COMMON is the bench
# transmitter's common mode (V), OFFSET a voltage in series with the
# comparator's positive input for design checks (V, 0 in the bench).
# The transient follows the logic's search in its own control loop: it stops
# at each step's read and prints the decision, resumes to the start of the
# next step, applies the code that the search gives and resumes, so it runs
# the twelve steps that the logic takes and no others.
proc replica_deck {vdd {common 1.2} {offset 0}} {
    global term_start_ns term_step_ns term_clk_ns term_edge_ns term_read_ns term_steps
    set reads {}
    set applies {}
    for {set k 0} {$k < $term_steps} {incr k} {
        set start [expr {$term_start_ns + $k * $term_step_ns}]
        lappend reads [expr {$start + $term_read_ns}]
        if {$k > 0} {
            lappend applies $start
        }
    }

    set body "\n* supply\nvsupply  vdd 0 {vdd}\n"
    append body "\n* bench transmitter, idle, 50 ohm a side, 250 fF pads\n"
    append body "vtxp     txsp 0 $common\nvtxn     txsn 0 $common\n"
    append body "rtxp     txsp rxp 50\nrtxn     txsn rxn 50\n"
    append body "ctxp     rxp 0 250f\nctxn     rxn 0 250f\n"
    append body "\n* pads and termination at mid code, as from reset\n"
    append body "xpadp    rxp corep vdd 0 rx_pad\nxpadn    rxn coren vdd 0 rx_pad\n"
    append body "xterm    corep coren ctap tc0 tc1 tc2 tc3 tc4 tc5 vdd 0 rx_term\n"
    for {set b 0} {$b < 6} {incr b} {
        append body "vtc$b     tcs$b 0 [expr {$b == 5 ? "{vdd}" : 0}]\nrtc$b     tcs$b tc$b 100\n"
    }

    # The search starts at mid code without swap; the control loop below
    # alters these sources at each read.
    append body "\n* logic outputs, 100 ohm; cal_swap and cal_code set by the search\n"
    append body "ven      ens 0 PWL(0 0 [format %.3fn $term_start_ns] 0 [format %.3fn [expr {$term_start_ns + $term_edge_ns}]] {vdd})\n"
    append body "ren      ens cal_en 100\n"
    append body "vswap    swaps 0 0\nrswap    swaps cal_swap 100\n"
    for {set b 0} {$b < 6} {incr b} {
        append body "vcode$b   codes$b 0 [expr {$b == 5 ? "{vdd}" : 0}]\nrcode$b   codes$b cal_code$b 100\n"
    }
    append body "vclk     clks 0 PULSE(0 {vdd} [format %.3fn [expr {$term_start_ns + $term_clk_ns / 2}]] [format %.3fn $term_edge_ns]"
    append body " [format %.3fn $term_edge_ns] [format %.3fn [expr {$term_clk_ns / 2 - $term_edge_ns}]] [format %.3fn $term_clk_ns])\n"
    append body "rclk     clks cal_clk 100\n"
    foreach node {cal_en cal_swap cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_clk} {
        append body "cl_$node $node 0 5f\n"
    }

    append body "\n* replica, bench rref and the calibration comparator\n"
    append body "xcal     ctap rref rref_return cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5\n"
    append body "+        cal_en cal_swap cmp_p cmp_n vdd 0 rx_termcal\n"
    append body "rref     rref rref_return 50.0\n"
    if {$offset == 0} {
        append body "xcmp     cmp_p cmp_n rref rref cal_clk cal_out cal_outb vdd 0 rx_cmp\n"
    } else {
        append body "voffset  cmp_p cmp_pi $offset\n"
        append body "xcmp     cmp_pi cmp_n rref rref cal_clk cal_out cal_outb vdd 0 rx_cmp\n"
    }
    append body "cl_out   cal_out 0 5f\n"

    # The idle SR latch is bistable, so its operating point gets a start.
    append body ".nodeset v(cal_out)=0\n"

    # The trapezoidal rule crawls through the comparator's quiet clock phases:
    # at 2 to 9 ps steps while its discharged nodes ring in evaluation, and at
    # 2.8 ps while its floating tail drifts in reset. Gear integration takes
    # them at the default tolerances; trtol=20 and chgtol=1e-13 were as fast
    # and put decisions 1 to 40 mV from the comparator's threshold on the
    # wrong side (design note 2.13).
    # Out of CAL the sink and follower nodes float. 1 Gohm from every node to
    # ground (under 2 nA, against the replica's tens of uA) gives the
    # operating point a path, and source stepping finds it where the
    # transient ramp under Gear stalled (ff, 1.3 V); the ramp stays as the
    # last resort.
    append body "\n.options klu method=gear rshunt=1e9\n.options optran 0 0 0 100p 2n 0\n"
    # The run ends 2 ns after the last read, so that read is a stop like the
    # others and not the end of the analysis.
    append body ".tran 0.5n [format %.3fn [expr {[lindex $reads end] + 2.0}]] 0 5n\n"
    append body ".save v(cal_out)\n"
    append body ".control\nset num_threads=1\n"
    foreach time [lsort -real [concat $reads $applies]] {
        append body "stop when time = [format %.3fn $time]\n"
    }
    # the logic's search, as search_step above
    append body "let swap = 0\nlet code = 32\nlet bit = 5\nlet found = 0\n"
    append body "run\nlet k = 0\nwhile k < $term_steps\n"
    append body "  let level = v(cal_out)\[length(v(cal_out)) - 1\]\n"
    append body "  echo \"decision \$&k \$&swap \$&code \$&level\"\n"
    append body "  let keep = level gt [expr {$vdd / 2.0}]\n"
    append body "  if swap = 1\n    let keep = level lt [expr {$vdd / 2.0}]\n  end\n"
    append body "  if keep\n    let found = code\n  end\n"
    append body "  if bit > 0\n    let bit = bit - 1\n    let code = found + 2^bit\n"
    append body "  else\n    let swap = 1\n    let code = 32\n    let bit = 5\n    let found = 0\n  end\n"
    append body "  let k = k + 1\n"
    append body "  if k < $term_steps\n"
    append body "    resume\n"
    append body "    let b = 0\n    while b < 6\n"
    append body "      let level = $vdd*(floor(code/2^b) - 2*floor(code/2^(b + 1)))\n"
    append body "      alter vcode\$&b dc = \$&level\n"
    append body "      let b = b + 1\n    end\n"
    append body "    let level = $vdd*swap\n    alter vswap dc = \$&level\n"
    append body "    resume\n  end\nend\n"
    append body "rusage all\nquit\n.endc\n.end\n"
    return $body
}

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------
# The decision table of an ngspice output: 128 entries in table order
# (64 * swap + code), 0 or 1 where the search read the replica and x where it
# did not. Every step must be printed once, at a logic level, at the code and
# swap that the logic's search gives after the decisions before it.
proc parse_decisions {output vdd} {
    global term_steps
    set steps [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^\s*decision\s} $line]} continue
        if {![regexp {^\s*decision\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> step swap code level]} {
            fail "unreadable decision line '$line'"
        }
        if {![string is integer -strict $step] || $step < 0 || $step >= $term_steps} {
            fail "decision line with step '$step'"
        }
        if {[dict exists $steps $step]} {
            fail "decision $step printed twice"
        }
        if {![is_number $level]} {
            fail "decision $step is not a number: $level"
        }
        if {$level > 0.8 * $vdd} {
            set bit 1
        } elseif {$level < 0.2 * $vdd} {
            set bit 0
        } else {
            fail "decision $step at $level V, no logic level"
        }
        dict set steps $step [list $swap $code $bit]
    }
    set decisions [lrepeat 128 x]
    set state {0 32 5 0}
    for {set step 0} {$step < $term_steps} {incr step} {
        if {![dict exists $steps $step]} {
            fail "no decision for step $step"
        }
        lassign [dict get $steps $step] swap code bit
        lassign $state want_swap want_code
        if {$swap ne $want_swap || $code ne $want_code} {
            fail "step $step read swap $swap code $code, the logic's search reads swap $want_swap code $want_code"
        }
        lset decisions [expr {64 * $swap + $code}] $bit
        set state [search_step $state $bit]
    }
    return $decisions
}

# Table of the interface: 128 lines, each 0, 1 or x (not read)
proc write_decisions {path decisions} {
    if {[llength $decisions] != 128 || [regexp {[^01x]} [join $decisions ""]]} {
        fail "a decision table needs 128 values of 0, 1 or x"
    }
    spit $path "[join $decisions \n]\n"
}

proc read_decisions {path} {
    set text [slurp $path]
    if {![regexp {^([01x]\n){128}$} $text]} {
        fail "$path is not 128 lines of 0, 1 or x"
    }
    return [split [string trimright $text \n] \n]
}

# The code that the logic's binary search finds on one half of the table:
# the highest code whose decision says 'more legs' (swap 0: 1, swap 1: 0).
# A step onto an entry that was not read fails.
proc search_code {decisions swap} {
    set state [list $swap 32 5 0]
    for {set step 0} {$step < 6} {incr step} {
        lassign $state - code bit found
        set level [lindex $decisions [expr {64 * $swap + $code}]]
        if {$level ni {0 1}} {
            fail "the search reads swap $swap code $code, which the table does not hold"
        }
        set state [search_step $state $level]
    }
    if {$level == !$swap} {
        return $code
    }
    return $found
}

# Runs the decision deck in FOLDER and writes TABLE. Returns the decisions
# and the seconds of its analysis, as ngspice counts them.
proc replica_decisions {folder header netlist vdd table {common 1.2} {offset 0}} {
    set deck "replica decisions over cal_code and cal_swap\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\n"
    append deck [replica_deck $vdd $common $offset]
    set output [run_ngspice $folder decisions $deck "the replica decisions"]
    set decisions [parse_decisions $output $vdd]
    write_decisions $table $decisions
    if {![regexp {Total analysis time \(seconds\)\s*=\s*(\S+)} $output -> seconds]} {
        set seconds -1
    }
    return [list $decisions $seconds]
}

# ------------------------------------------------------------------------------
# Termination figures
# ------------------------------------------------------------------------------
# the resistance farthest from NOMINAL, from a dict of name -> ohm
proc worst_rdiff {values {nominal 100.0}} {
    if {![dict size $values]} {
        fail "no termination resistance to judge"
    }
    set worst {}
    dict for {name value} $values {
        if {![is_number $value]} {
            fail "termination resistance '$name' is not a number: $value"
        }
        if {$worst eq "" || abs($value - $nominal) > abs($worst - $nominal)} {
            set worst $value
        }
    }
    return $worst
}

# the highest (worst) return loss in dB, from a dict of name -> dB
proc worst_return_loss {values} {
    if {![dict size $values]} {
        fail "no return loss to judge"
    }
    set worst {}
    dict for {name value} $values {
        if {![is_number $value]} {
            fail "return loss '$name' is not a number: $value"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# the largest threshold error (mV), from a dict of name -> mV
proc worst_threshold_error {values} {
    if {![dict size $values]} {
        fail "no threshold error to judge"
    }
    set worst {}
    dict for {name value} $values {
        if {![is_number $value] || $value < 0} {
            fail "threshold error '$name' is not a magnitude: $value"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Ladder deck
# ------------------------------------------------------------------------------
# The ladder deck TEXT with the corner's header and cells after its title
# line, at the termination code CODE and the pad common mode COMMON (V).
# Each of the two parameters must be set on exactly one line of the deck.
proc ladder_deck {text header netlist code common} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        fail "ladder code '$code' is not a code from 0 to 63"
    }
    if {![is_number $common] || $common <= 0} {
        fail "pad common mode '$common' is not a voltage"
    }
    foreach {name value} [list tcode $code common $common] {
        set count [regsub -all -line "^\\.param\\s+$name\\s*=.*$" $text ".param $name = $value" text]
        if {$count != 1} {
            fail "the ladder deck sets $name on $count lines, not one"
        }
    }
    set lines [split $text "\n"]
    set deck "[lindex $lines 0]\n.include \"$header\"\n.include \"$netlist\"\n"
    append deck [join [lrange $lines 1 end] "\n"]
    return $deck
}
