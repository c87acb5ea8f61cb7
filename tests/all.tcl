# ==================================================================================================
# all.tcl: runs every tcltest file
# ==================================================================================================

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    # A test file that fails writes to stderr: keep its output rather than raise an error.
    catch {exec $tclsh $file 2>@1} out
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        incr passed $p
        incr skipped $s
        incr failed $f
        # a test that ran after the totals line is not in them: count every FAILED header too
        set nf [regexp -all -line {^==== \S+ FAILED$} $out]
        if {$nf > $f} {
            puts "[file tail $file]: $nf failures seen but $f in its totals; counting $nf"
            incr failed [expr {$nf - $f}]
        }
    } else {
        puts "[file tail $file]: ended without its totals line; counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
