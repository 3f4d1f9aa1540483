# ----------------------------------------------------------------------
# wire_pair.tcl  Coupled wire pairs drawn and extracted
# ----------------------------------------------------------------------
# Run in the run folder as LAYER=metal1 WIDTH=0.14 SPACING=0.16 LENGTHS="100 200 400" GAP=20 STYLE="ngspice()" magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/wire_pair.tcl
# Dimensions are in um and must lie on the manufacturing grid.

proc fail {message} {
    puts stderr "wire_pair: $message"
    flush stderr
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc positive {name} {
    set value [setting $name]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name must be a positive number of um, not '$value'"
    }
    return $value
}

proc wire_pair {} {
    set layer   [setting LAYER]
    set width   [positive WIDTH]
    set spacing [positive SPACING]
    set gap     [positive GAP]
    set style   [setting STYLE]
    set lengths [setting LENGTHS]

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    cellname rename (UNNAMED) pair
    load pair

    # Pairs are stacked GAP apart, which lies past every extraction halo.
    # Edges are rounded to 0.1 nm, so that a float sum such as 0.7 + 0.1
    # (0.7999999999999999) reaches Magic as the grid value it stands for.
    set bottom 0.0
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} {
            fail "length '$length' is not a positive number of um"
        }
        set name [format %g $length]
        set top [format %.4f [expr {$bottom + $width}]]
        box 0um ${bottom}um ${length}um ${top}um
        if {[catch {paint $layer} message]} {
            fail "painting $layer failed: $message"
        }
        label A$name c $layer

        set bottom [format %.4f [expr {$top + $spacing}]]
        set top [format %.4f [expr {$bottom + $width}]]
        box 0um ${bottom}um ${length}um ${top}um
        paint $layer
        label B$name c $layer
        set bottom [format %.4f [expr {$top + $gap}]]
    }

    # ------------------------------------------------------------------
    # Extraction
    # ------------------------------------------------------------------

    if {[catch {extract style $style} message]} {
        fail "extraction style $style refused: $message"
    }
    select top cell
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top off
    ext2spice global off
    ext2spice cthresh 0
    ext2spice -o pair.spice pair

    if {![file isfile pair.spice]} {
        fail "ext2spice wrote no netlist"
    }
    puts "wire_pair: wrote [file normalize pair.spice]"
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# Magic ends a batch script with status 0 even after a Tcl error, so every
# error is caught here and turned into exit status 1.
if {[catch wire_pair message]} {
    fail $message
}
exit 0
