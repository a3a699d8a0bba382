#!/usr/bin/env tclsh
# ==============================================================================
# netlist.tcl  -  xschem leaf schematics to SPICE subcircuits
# ==============================================================================
# usage: tclsh scripts/netlist.tcl OUTDIR CELL ...

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {$argc < 2} {
    puts stderr "usage: netlist.tcl OUTDIR CELL ..."
    exit 2
}
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

# xschem exits 1 with no netlist when HOME has no .xschem
file mkdir [file join $::env(HOME) .xschem]

# the kit's xschemrc adds this path, where rx_clkbuf finds its rx_clkphase
# symbol; the sub-cell's .subckt lands in the parent's netlist
set ::env(XSCHEM_USER_LIBRARY_PATH) [file join $root xschem]

# library cells of the sign-off configuration
# signoff loads each of these from its own netlist. A parent such as
# rx_subadc must only call them, and xschem_libs keeps their .subckt out of
# the parent's netlist.
set config [file join $root signoff lane.toml]
if {[catch {open $config} handle]} {
    puts stderr "netlist: can't read $config"
    exit 1
}
set text [read $handle]
close $handle
if {![regexp {\n\[library\]\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
    puts stderr "netlist: no \[library\] cells in $config"
    exit 1
}
set library [regexp -all -inline {[\w.-]+} $list]
set excluded {}
foreach cell $library {
    lappend excluded "/$cell\\.sym\$"
}

foreach cell [lrange $argv 1 end] {
    set schematic [file join $root xschem $cell.sch]
    set netlist [file join $outdir $cell.spice]
    if {![file exists $schematic]} {
        puts stderr "netlist: no schematic $schematic"
        exit 1
    }
    file delete -force $netlist

    # top_is_subckt keeps the kit's junction areas, which the LVS format drops
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl [list set undo_type memory]\;[list set top_is_subckt 1]\;[list set xschem_libs $excluded] \
            -o $outdir $schematic 2>@1} message]} {
        puts stderr "netlist: xschem failed on $cell: $message"
        exit 1
    }
    if {![file exists $netlist]} {
        puts stderr "netlist: xschem wrote no netlist for $cell"
        exit 1
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        puts stderr "netlist: $netlist holds no .subckt $cell"
        exit 1
    }
    foreach other $library {
        if {$other ne $cell && [regexp -line "^\\.subckt $other " $text]} {
            puts stderr "netlist: $netlist defines the library cell $other"
            exit 1
        }
    }

    # xschem starts that come too close together can fail
    after 150
    puts "netlist: $cell"
}
