# ---------------------------------------------------------------------------
# lef.tcl  LEF abstract of a drawn core from its GDS
# ---------------------------------------------------------------------------
# Run from the project root by make layout, with LEF_CELL naming the core.

# ---------------------------------------------------------------------------
# Ports of the schematic
# ---------------------------------------------------------------------------

set cell $::env(LEF_CELL)
set netlist [open ip/$cell.spice]
set ports {}
set reading 0
while {[gets $netlist line] >= 0} {
    if {!$reading && [regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line - rest]} {
        set ports $rest
        set reading 1
    } elseif {$reading && [regexp {^\+\s*(.*)$} $line - rest]} {
        lappend ports {*}$rest
    } elseif {$reading} {
        break
    }
}
close $netlist
if {[llength $ports] == 0} {
    puts stderr "lef.tcl: no .subckt $cell line in ip/$cell.spice"
    exit 1
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------
# Magic makes every text of the GDS a port. The internal labels that name
# nets for the extraction (xbias/vb) are turned back into plain labels, so
# that they stay out of the LEF's pins.

set gds build/layout/$cell.gds
if {![file exists $gds]} {
    puts stderr "lef.tcl: $gds is missing"
    exit 1
}
drc off
gds read $gds
load $cell
select top cell

set labelled {}
for {set index [port first]} {$index <= [port last]} {incr index} {
    if {[catch {port $index name} name] || $name eq ""} {
        continue
    }
    lappend labelled $name
}
foreach name $labelled {
    if {[lsearch -exact $ports $name] < 0} {
        port $name remove
    }
}

set order 1
foreach name $ports {
    if {[lsearch -exact $labelled $name] < 0} {
        puts stderr "lef.tcl: port $name of $cell has no label in the GDS"
        exit 1
    }
    port $name index $order
    if {$name eq "vdd"} {
        port $name use power
    } elseif {[string match vss* $name]} {
        port $name use ground
    }
    incr order
}

# numbering read back before writing
set written {}
for {set index [port first]} {$index <= [port last]} {incr index} {
    if {![catch {port $index name} name] && $name ne ""} {
        lappend written $name
    }
}
if {$written ne $ports} {
    puts stderr "lef.tcl: ports of $cell read back as {$written}, expected {$ports}"
    exit 1
}

# ---------------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------------

file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
