#!/usr/bin/env tclsh
# ==============================================================================
# ip_devices.tcl  -  device kinds inside the IP's netlists
# ==============================================================================
# usage: tclsh scripts/ip_devices.tcl NETLIST ...
# Prints one line a device kind and fails on any behavioural source or XSPICE
# model, on a file that can't be read and on a line it can't classify.

set forbidden {
    a "XSPICE code model"
    b "behavioural source"
    e "voltage-controlled voltage source"
    f "current-controlled current source"
    g "voltage-controlled current source"
    h "current-controlled voltage source"
}
set allowed {c d m q r v x}

proc fail {message} {
    puts stderr "ip_devices: $message"
    exit 1
}

if {$argc == 0} {
    fail "no netlist given"
}

array set kinds {}
set bad {}
set defined {}
set used {}
foreach path $argv {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set text [read $handle]
    close $handle

    # join continuations, drop comments and control blocks
    regsub -all {\n\+} $text { } text
    regsub -all -nocase {\n\.control\M.*?\n\.endc\M} $text "\n" text
    set depth 0
    set seen 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        regsub {\s\$\s.*$|;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                incr depth
                set seen 1
                lappend defined [string tolower [lindex $words 1]]
                continue
            }
            .ends   { incr depth -1; continue }
            .model {
                if {[regexp -nocase {^d_|^adc_bridge|^dac_bridge} [lindex $words 2]]} {
                    lappend bad "$path: XSPICE model card '[lindex $words 1]'"
                }
                continue
            }
            .* continue
        }
        if {$depth == 0} {
            fail "$path line $number: a device outside any subcircuit: $line"
        }
        set letter [string index $first 0]
        if {[dict exists $forbidden $letter]} {
            lappend bad "$path: [dict get $forbidden $letter] $first"
            set kind "$letter ([dict get $forbidden $letter])"
        } elseif {$letter eq "v" && ![regexp -nocase {^v\S*\s+\S+\s+\S+\s+(dc\s+)?0(\.0*)?$} $line]} {
            lappend bad "$path: ideal voltage source $first"
            set kind "v (ideal source)"
        } elseif {$letter in $allowed} {
            set kind $letter
            if {$letter in {x m}} {
                set plain {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend plain $word
                }
                set kind "$letter [lindex $plain end]"
                if {$letter eq "x"} {
                    lappend used [string tolower [lindex $plain end]]
                }
            }
        } else {
            fail "$path line $number: unknown element '$first'"
        }
        if {[info exists kinds($kind)]} {
            incr kinds($kind)
        } else {
            set kinds($kind) 1
        }
    }
    if {!$seen} {
        fail "$path holds no .subckt"
    }
    if {$depth != 0} {
        fail "$path: .subckt and .ends don't pair"
    }
}

# every instance is a kit device or a subcircuit given here
foreach name [lsort -unique $used] {
    if {$name ni $defined && ![string match sky130_fd_pr__* $name]} {
        lappend bad "instance of '$name', which is neither a kit device nor defined in the netlists given"
    }
}

foreach kind [lsort [array names kinds]] {
    puts [format "%-48s %6d" $kind $kinds($kind)]
}
if {[llength $bad]} {
    foreach line $bad {
        puts stderr "ip_devices: forbidden: $line"
    }
    exit 1
}
