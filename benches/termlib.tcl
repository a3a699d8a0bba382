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
# cal_clk is clk62/2. A step changes cal_code or cal_swap on a rising edge of
# cal_clk, lets two more rising edges settle the replica, decides on the third
# and reads cal_out two clk62 cycles after it, on the edge that starts the next
# step.
set term_clk_ns    32.0
set term_step_ns   [expr {4 * $term_clk_ns}]
set term_start_ns  320.0     ;# cal_en high at 20 ns, follower and sinks settled
set term_edge_ns   0.1
set term_read_ns   [expr {3 * $term_clk_ns + 30.0}]

# ------------------------------------------------------------------------------
# Replica decision deck
# ------------------------------------------------------------------------------
# PWL of one logic output (ns): LEVELS holds the level of each step
proc step_pwl {levels vdd} {
    global term_start_ns term_step_ns term_edge_ns
    set now [lindex $levels 0]
    set points [list 0 [expr {$now * $vdd}]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set next [lindex $levels $k]
        if {$next == $now} continue
        set t [expr {$term_start_ns + $k * $term_step_ns}]
        lappend points [format %.3fn $t] [expr {$now * $vdd}] \
            [format %.3fn [expr {$t + $term_edge_ns}]] [expr {$next * $vdd}]
        set now $next
    }
    return "PWL([join $points { }])"
}

# Deck body after the title, header and cell lines. COMMON is the bench
# transmitter's common mode (V), OFFSET a voltage in series with the
# comparator's positive input for design checks (V, 0 in the bench).
proc replica_deck {vdd {common 1.2} {offset 0}} {
    global term_start_ns term_step_ns term_clk_ns term_edge_ns term_read_ns
    set codes {}
    set swaps {}
    foreach swap {0 1} {
        for {set code 0} {$code < 64} {incr code} {
            lappend codes $code
            lappend swaps $swap
        }
    }
    set stop_ns [expr {$term_start_ns + 128 * $term_step_ns}]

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

    append body "\n* logic outputs, 100 ohm and 100 ps edges\n"
    append body "ven      ens 0 PWL(0 0 20n 0 20.1n {vdd})\nren      ens cal_en 100\n"
    append body "vswap    swaps 0 [step_pwl $swaps $vdd]\nrswap    swaps cal_swap 100\n"
    for {set b 0} {$b < 6} {incr b} {
        set bits {}
        foreach code $codes {
            lappend bits [expr {($code >> $b) & 1}]
        }
        append body "vcode$b   codes$b 0 [step_pwl $bits $vdd]\nrcode$b   codes$b cal_code$b 100\n"
    }
    append body "vclk     clks 0 PULSE(0 {vdd} [format %.3fn $term_start_ns] [format %.3fn $term_edge_ns]"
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

    # The kit's body-resistor nodes in the large switches are stiff. With the
    # default step control a run took about 600 CPU s at tt, and one clock
    # pulse a step with it took 783 s at ss (design note 2.12). trtol=20 put
    # one decision far from the crossing on the wrong side at tt (code 55
    # with cal_swap), which the logic's search did not visit.
    # Out of CAL the sink and follower nodes float, and 1 Tohm to ground gives
    # the operating point a path. Gmin and source stepping fail at some corners
    # where the transient operating point converges, so that is used directly.
    append body "\n.options klu trtol=20 rshunt=1e12\n.options optran 0 0 0 100p 2n 0\n"
    append body ".tran 0.5n [format %.3fn $stop_ns] 0 5n\n"
    append body ".save v(cal_out)\n"
    append body ".control\nset num_threads=1\nrun\nlinearize v(cal_out)\n"
    append body "let k = 0\nwhile k < 128\n"
    append body "  let index = floor(([format %.6e [expr {$term_start_ns * 1e-9}]] + k*[format %.6e [expr {$term_step_ns * 1e-9}]]"
    append body " + [format %.6e [expr {$term_read_ns * 1e-9}]])/0.5e-9 + 0.5)\n"
    append body "  let level = v(cal_out)\[index\]\n"
    append body "  echo \"decision \$&k \$&level\"\n"
    append body "  let k = k + 1\nend\n"
    append body "rusage all\nquit\n.endc\n.end\n"
    return $body
}

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------
# The 128 decisions of an ngspice output, in table order: a list of 0 and 1.
# Every step must be printed exactly once, at a logic level.
proc parse_decisions {output vdd} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^\s*decision\s+(\S+)\s+(\S+)\s*$} $line -> index level]} continue
        if {![string is integer -strict $index] || $index < 0 || $index > 127} {
            fail "decision line with step '$index'"
        }
        if {![is_number $level]} {
            fail "decision $index is not a number: $level"
        }
        if {[dict exists $found $index]} {
            fail "decision $index printed twice"
        }
        if {$level > 0.8 * $vdd} {
            dict set found $index 1
        } elseif {$level < 0.2 * $vdd} {
            dict set found $index 0
        } else {
            fail "decision $index at $level V, no logic level"
        }
    }
    set decisions {}
    for {set index 0} {$index < 128} {incr index} {
        if {![dict exists $found $index]} {
            fail "no decision for step $index"
        }
        lappend decisions [dict get $found $index]
    }
    return $decisions
}

# Table of the interface: 128 lines, each 0 or 1
proc write_decisions {path decisions} {
    if {[llength $decisions] != 128 || [regexp {[^01]} [join $decisions ""]]} {
        fail "a decision table needs 128 values of 0 or 1"
    }
    spit $path "[join $decisions \n]\n"
}

proc read_decisions {path} {
    set text [slurp $path]
    if {![regexp {^([01]\n){128}$} $text]} {
        fail "$path is not 128 lines of 0 or 1"
    }
    return [split [string trimright $text \n] \n]
}

# The code that the logic's binary search finds on one half of the table:
# the highest code whose decision says 'more legs' (swap 0: 1, swap 1: 0).
proc search_code {decisions swap} {
    set found 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set code [expr {$found | (1 << $bit)}]
        set level [lindex $decisions [expr {64 * $swap + $code}]]
        if {$level == !$swap} {
            set found $code
        }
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
