# ==============================================================================
# lef_write.tcl   LEF abstract of the macro from its GDS
# ==============================================================================
# Run under Magic with the kit's sky130A.magicrc. LEF_GDS names the layout;
# LEF_CELL, LEF_SPICE and LEF_OUT default to its base name, spice/CELL.spice
# and build/lef/CELL.lef.

proc fail {message} {
    puts stderr "lef_write: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Use and direction of each port
# ------------------------------------------------------------------------------
set kinds {
    vdd    {power   bidirectional}
    vss    {ground  bidirectional}
    in     {analog  input}
    ibias  {analog  input}
    pad    {analog  output}
    en     {signal  input}
    byp    {signal  input}
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
proc write_lef {} {
    global env kinds

    # arguments
    if {![info exists env(LEF_GDS)]} {
        fail "LEF_GDS is not set"
    }
    set gds $env(LEF_GDS)
    set cell [file rootname [file tail $gds]]
    if {[info exists env(LEF_CELL)]} {
        set cell $env(LEF_CELL)
    }
    set out build/lef/$cell.lef
    if {[info exists env(LEF_OUT)]} {
        set out $env(LEF_OUT)
    }
    set spice spice/$cell.spice
    if {[info exists env(LEF_SPICE)]} {
        set spice $env(LEF_SPICE)
    }
    file delete -force $out
    foreach path [list $gds $spice] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }

    # port order from the schematic
    set handle [open $spice r]
    set deck [string map {"\n+" " "} [read $handle]]
    close $handle
    set ports {}
    foreach line [split $deck "\n"] {
        set header {^\s*\.subckt\s+(\S+)(.*)$}
        if {[regexp -nocase $header $line -> name rest] && $name eq $cell} {
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            break
        }
    }
    if {[llength $ports] == 0} {
        fail "$spice holds no .subckt $cell"
    }
    foreach name $ports {
        if {![dict exists $kinds $name]} {
            fail "port $name of $spice has no use and direction here"
        }
    }

    # read the layout
    gds read $gds
    if {[cellname list exists $cell] == 0} {
        fail "$gds holds no cell $cell"
    }
    load $cell
    select top cell

    # The GDS reader makes a port of every text label on a pin-purpose shape
    # and numbers the ports in the order that it meets them. Each number is
    # moved clear of the final ones before the schematic's order is set.
    # Labels that share a name share a number and move together.
    set last [port last]
    if {$last < 0} {
        fail "$cell has no ports: label them on metal with a pin-purpose shape"
    }
    set found [dict create]
    for {set index [port first]} {$index <= $last} {incr index} {
        set name [port $index name]
        if {$name ne ""} {
            dict lappend found $name $index
        }
    }
    foreach name $ports {
        if {![dict exists $found $name]} {
            fail "$cell has no port $name"
        }
    }
    dict for {name indices} $found {
        if {[lsearch -exact $ports $name] < 0} {
            fail "$cell has a port $name that the schematic does not have"
        }
        foreach index $indices {
            port $index index [expr {$index + $last}]
        }
    }

    set number 0
    foreach name $ports {
        incr number
        foreach index [dict get $found $name] {
            port [expr {$index + $last}] index $number
        }
        lassign [dict get $kinds $name] use class
        port $number use $use
        port $number class $class
    }
    set number 0
    foreach name $ports {
        incr number
        if {[port $number name] ne $name} {
            fail "port $number of $cell is [port $number name], not $name"
        }
    }

    # With -hide each pin is the shape under its label, and each layer's
    # obstruction covers the extent of its metal less the pins, so all metal
    # lies under a PIN or OBS. Magic adds .lef to a name without it, so the
    # partial file keeps the suffix.
    file mkdir [file dirname $out]
    set partial [file join [file dirname $out] .$cell.partial.lef]
    file delete -force $partial
    lef write $partial -hide
    if {![file exists $partial]} {
        fail "Magic wrote no $partial"
    }

    # header and checks of the written file
    set handle [open $partial r]
    set text [read $handle]
    close $handle
    file delete $partial

    if {![regexp "\nMACRO $cell\n" $text]} {
        fail "the LEF holds no MACRO $cell"
    }
    if {![regexp {\n  CLASS BLOCK ;\n} $text]} {
        fail "the LEF macro is not CLASS BLOCK"
    }
    foreach name $ports {
        if {![regexp "\n  PIN $name\n" $text]} {
            fail "the LEF has no PIN $name"
        }
    }

    set handle [open $out w]
    fconfigure $handle -translation lf
    puts $handle "# Generated by scripts/lef_write.tcl from $gds; do not edit"
    puts -nonewline $handle $text
    close $handle
    puts "lef_write: $out, $number pins"
}

# Magic reports a Tcl error in its start-up script and then exits with 0, so
# every error is caught here and turned into a failing exit.
if {[catch write_lef message]} {
    fail $message
}
quit -noprompt
