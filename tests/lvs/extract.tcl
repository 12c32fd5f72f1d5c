# Cell extraction for the netgen LVS test
#
# Run from any folder as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc tests/lvs/extract.tcl
# with LVS_CELL naming the cell, LVS_LAYOUT its GDS file and LVS_RUN the run folder.
# It writes LVS_RUN/LVS_CELL.spice and exits 1 on any error.

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

# Settings from the environment
foreach name {LVS_CELL LVS_LAYOUT LVS_RUN} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $::env(LVS_CELL)
set layout [file normalize $::env(LVS_LAYOUT)]
set run [file normalize $::env(LVS_RUN)]
if {![file readable $layout]} {
    fail "no layout $layout"
}
if {![file isdirectory $run]} {
    fail "no run folder $run"
}

crashbackups stop
drc off
cd $run

if {[catch {
    # Read the GDS in the kit's default input style
    # The default style turns devices under areaid.standardc into the scnfet and scpfet
    # types, which extract as special_nfet_01v8 when narrower than 0.42 um.
    puts "extract: reading $layout in cifinput style [cif list istyle]"
    gds read $layout
    if {[cellname list exists $cell] eq 0} {
        error "$layout has no cell $cell"
    }
    load $cell
    select top cell
    expand

    # Labels that Magic left without a port
    # Magic 8.3.629 leaves a label on a polygon pin without a port when the label lies below
    # the polygon's top rectangle, as with icsv_conb_1's HI. Every label of these cells lies
    # on its pin shape, so each label without a port is made one.
    select area label
    set labels [lindex [what -list] 1]
    select clear
    if {[llength $labels] == 0} {
        error "$cell has no labels"
    }
    set promoted {}
    foreach label $labels {
        set text [lindex $label 0]
        if {$text eq ""} {
            error "$cell has a label without text"
        }
        select top cell
        if {[port $text index] eq ""} {
            lappend promoted $text
        }
    }
    select top cell
    port makeall
    if {[llength $promoted] > 0} {
        puts "extract: made port of label [join $promoted {, }]"
    }

    # Extract into the run folder
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all

    # Netlist for LVS
    # A tie joins two ports into one net, which Magic would write as one port. The short
    # option keeps both ports and writes the tie as a zero-ohm resistor between them.
    ext2spice lvs
    ext2spice short resistor
    ext2spice -o $run/$cell.spice
} problem]} {
    fail $problem
}

if {![file exists $run/$cell.spice]} {
    fail "Magic wrote no $run/$cell.spice"
}
puts "extract: wrote $run/$cell.spice"
quit -noprompt
