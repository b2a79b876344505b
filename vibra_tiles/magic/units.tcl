# ---------------------------------------------------------------------------
# units.tcl: draws every requested unit device in one session
# ---------------------------------------------------------------------------
# Each line of the request file is: cell generator key value ...
# The generator's hashed cell is renamed to the requested name.
# Any error ends Magic with status 1 and its message on stderr, because a
# script error would otherwise drop Magic to its prompt and end it with 0.

if {[catch {
    set request $::env(VT_UNITS_REQUEST)
    set outdir  $::env(VT_UNITS_DIR)
    file mkdir $outdir

    set handle [open $request r]
    set lines [split [read $handle] "\n"]
    close $handle

    set failed 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set cell      [lindex $line 0]
        set generator [lindex $line 1]
        set params    [lrange $line 2 end]

        # draw and rename
        if {[catch {set drawn [magic::gencell_makecell sky130::$generator {*}$params]} err]} {
            puts stderr "units.tcl: $cell: $err"
            set failed 1
            continue
        }
        cellname rename $drawn $cell
        load $cell
        set path [file join $outdir $cell.gds]
        gds write $path
        if {![file exists $path]} {
            puts stderr "units.tcl: $cell: gds write left no $path"
            set failed 1
            continue
        }
        puts "units.tcl: wrote $cell"
    }
    if {$failed} { exit 1 }
} err]} {
    puts stderr "units.tcl: $err"
    exit 1
}
quit -noprompt
