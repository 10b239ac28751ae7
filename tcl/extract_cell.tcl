# Magic: extract standard cells from the kit's GDS with C-only parasitics and write each as a SPICE
# subcircuit whose header has the kit's port order.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/extract_cell.tcl
#
# run in an empty folder, with these in the environment:
#   VANE_GDS    the kit's GDS library
#   VANE_SPICE  the kit's SPICE library, read for each cell's port order
#   VANE_CELLS  full cell names, separated by spaces
#   VANE_OUT    folder for CELL.sp
#   VANE_MAGIC  Magic's version, for the first line
#   VANE_KEY    written into each netlist's first line, so that a changed script or input re-extracts
#
# Magic orders a subcircuit's ports by label position (inv_8: VNB VPB VGND VPWR Y A); the header is
# rewritten into the kit's order, which every deck and `signoff` instantiate by, and the capacitors
# are sorted (sort_capacitors). Exit codes: 2 for a cell that the GDS lacks, 3 for a cell whose ports
# differ from the kit's, 4 for a missing output.

proc fail {code message} {
    puts stderr "extract_cell: $message"
    exit $code
}

proc kit_ports {spice cell} {
    set handle [open $spice r]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail 3 "$cell: no subcircuit in $spice"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Magic writes the capacitors in an order that changes from run to run. Each is written with its two
# nets in sorted order, and they are numbered again in the order of their nets and value, so that one
# layout always gives the same netlist text.
proc sort_capacitors {lines} {
    set capacitors {}
    set body {}
    set first -1
    foreach line $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
            if {$first < 0} {
                set first [llength $body]
            }
            lappend capacitors [list {*}[lsort [list $a $b]] $value]
        } else {
            lappend body $line
        }
    }
    if {$first < 0} {
        return $body
    }
    set sorted {}
    set number 0
    foreach capacitor [lsort -dictionary $capacitors] {
        lappend sorted "C$number [join $capacitor { }]"
        incr number
    }
    return [linsert $body $first {*}$sorted]
}

proc rewrite_header {raw out cell ports key} {
    if {![file exists $raw]} {
        fail 4 "$cell: Magic wrote no $raw"
    }
    set handle [open $raw r]
    set lines [sort_capacitors [split [read $handle] "\n"]]
    close $handle
    set found 0
    set body {}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> magic_ports]} {
            set magic_ports [regexp -all -inline {\S+} $magic_ports]
            if {[lsort $magic_ports] ne [lsort $ports]} {
                fail 3 "$cell: Magic's ports {$magic_ports} are not the kit's {$ports}"
            }
            set line ".subckt $cell [join $ports { }]"
            incr found
        }
        lappend body $line
    }
    if {$found != 1} {
        fail 4 "$cell: $raw holds $found subcircuit headers of the cell"
    }
    set handle [open $out w]
    puts $handle "* $cell, extracted by Magic $::env(VANE_MAGIC) from the kit's [file tail $::env(VANE_GDS)] with C-only parasitics by tcl/extract_cell.tcl; key $key"
    puts -nonewline $handle [join $body "\n"]
    close $handle
}

foreach name {VANE_GDS VANE_SPICE VANE_CELLS VANE_OUT VANE_MAGIC VANE_KEY} {
    if {![info exists ::env($name)]} {
        fail 1 "$name is not set"
    }
}

gds read $::env(VANE_GDS)
file mkdir $::env(VANE_OUT)

foreach cell $::env(VANE_CELLS) {
    if {[cellname list exists $cell] eq "0"} {
        fail 2 "$cell: not in $::env(VANE_GDS)"
    }
    set ports [kit_ports $::env(VANE_SPICE) $cell]
    load $cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice
    rewrite_header $cell.spice [file join $::env(VANE_OUT) $cell.sp] $cell $ports $::env(VANE_KEY)
}
quit -noprompt
