# ----------------------------------------------------------------------
# extract_cell.tcl  Flat extraction of one kit cell, C or RC
# ----------------------------------------------------------------------
# Run as CELL=name [MODE=c|rc OUT=dir GDS=file SPICE=file] magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract_cell.tcl

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

proc fail {message} {
    puts stderr "extract_cell: $message"
    flush stderr
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        fail "environment variable $name is not set"
    }
    return $default
}

proc extract_cell {} {
    set library  sky130_fd_sc_hd
    set kitref   $::PDK_ROOT/sky130A/libs.ref/$library
    set cell     [setting CELL ""]
    set mode     [setting MODE c]
    set gds      [file normalize [setting GDS   $kitref/gds/$library.gds]]
    set spice    [file normalize [setting SPICE $kitref/spice/$library.spice]]
    set outdir   [file normalize [setting OUT   build/extracted]]
    set workdir  $outdir/work/$cell
    set netlist  $outdir/$cell.spice

    if {$mode ni {c rc}} {
        fail "extraction mode $mode is neither c nor rc"
    }
    foreach {what path} [list "cell GDS" $gds "cell SPICE" $spice] {
        if {![file isfile $path]} {
            fail "$what not found at $path (cell $cell)"
        }
    }

    # ------------------------------------------------------------------
    # Port order from the kit netlist
    # ------------------------------------------------------------------

    # Keep only the cell's own .subckt line, so that readspice does not load
    # every other cell of the library to annotate it.
    set handle [open $spice r]
    set header ""
    while {[gets $handle line] >= 0} {
        if {[string match -nocase ".subckt $cell *" $line]} {
            set header $line
            while {[gets $handle line] >= 0 && [string index $line 0] eq "+"} {
                append header " " [string range $line 1 end]
            }
            break
        }
    }
    close $handle
    if {$header eq ""} {
        fail "cell $cell has no .subckt in $spice"
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]

    file mkdir $workdir
    cd $workdir
    set annotation [open ports.spice w]
    puts $annotation "$header\n.ends"
    close $annotation

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    gds readonly true
    if {[catch {gds read $gds} message]} {
        fail "reading $gds failed: $message"
    }
    if {[cellname list exists $cell] eq "0"} {
        fail "cell $cell not found in $gds"
    }
    load $cell
    readspice ports.spice

    # Every kit port must now be a layout port at its kit position.
    set index 1
    foreach port $ports {
        if {[port $port index -quiet] ne $index} {
            fail "cell $cell: port $port is not layout port $index"
        }
        incr index
    }

    # ------------------------------------------------------------------
    # Extraction
    # ------------------------------------------------------------------

    select top cell
    extract do local
    extract do capacitance
    extract do coupling
    if {$mode eq "rc"} {
        extract do resistance
    } else {
        extract no resistance
    }
    extract all

    # resistance networks
    if {$mode eq "rc"} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }

    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice global off
    ext2spice extresist [expr {$mode eq "rc" ? "on" : "off"}]
    ext2spice cthresh 0
    if {$mode eq "rc"} {
        ext2spice rthresh 0
    }
    ext2spice -o $workdir/$cell.spice $cell

    # ------------------------------------------------------------------
    # Result
    # ------------------------------------------------------------------

    if {![file isfile $workdir/$cell.spice]} {
        fail "ext2spice wrote no netlist for $cell"
    }
    set handle [open $workdir/$cell.spice r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        fail "netlist $workdir/$cell.spice has no .subckt $cell"
    }
    file copy -force $workdir/$cell.spice $netlist
    puts "extract_cell: wrote $netlist"
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# Magic ends a batch script with status 0 even after a Tcl error, so every
# error is caught here and turned into exit status 1.
if {[catch extract_cell message]} {
    fail $message
}
exit 0
