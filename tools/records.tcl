# ==================================================================================================
# records.tcl: summary of the model records of each corner
# ==================================================================================================

# Usage: tclsh tools/records.tcl build/records   (after make model-records)

source [file join [file dirname [info script]] .. tcl meas.tcl]

set top [lindex $argv 0]
if {$top eq "" || ![file isdirectory $top]} {
    puts stderr "records: no folder \"$top\""
    exit 1
}

# The file NAME of the model_records run at CORNER; a missing one is an error.
proc record {top corner name} {
    set found [glob -nocomplain [file join $top $corner spec model_records * $name]]
    if {[llength $found] != 1} {error "records: [llength $found] files $name at $corner under $top"}
    return [lindex $found 0]
}

# a corner whose run gave no record is named, and the summary exits non-zero at its end
set corners {}
set missing {}
foreach corner {tt ss_cold ff_hot} {
    if {[catch {record $top $corner cutoff_codes.txt}]} {lappend missing $corner} else {lappend corners $corner}
}
foreach corner $corners {
    lassign [meas::read_table [record $top $corner cutoff_codes.txt]] - model
    lassign [meas::read_table [record $top $corner transistor_codes.txt]] code transistor beside err
    lassign [meas::read_table [record $top $corner im3_amplitude.txt]] amp dbc iip3
    lassign [meas::read_table [record $top $corner noise_density.txt]] f model_nv transistor_nv
    set cutoff($corner) $model
    puts "== $corner"
    puts [format "  model cutoff: code 0 %.3f MHz, code 31 %.3f MHz" [lindex $model 0] [lindex $model end]]
    foreach c $code t $transistor m $beside e $err {
        puts [format "  code %2.0f: model %.3f MHz, transistors %.3f MHz, model error %+.2f %%" $c $m $t $e]
    }
    foreach a $amp d $dbc i $iip3 {
        puts [format "  two tones of %.1f mV each: model IM3 %.1f dBc, IIP3 %.0f mV" $a $d $i]
    }
    foreach f0 {1e5 1e6 1e7} {
        puts [format "  noise density at %.0e Hz: model %.1f nV/rtHz, transistors %.1f nV/rtHz" \
            $f0 [meas::interp $f $model_nv $f0] [meas::interp $f $transistor_nv $f0]]
    }
}

# the cutoff over the codes at the three corners, one column a corner, for the plots
set f [open [file join $top cutoff_codes.dat] w]
puts $f "# code [join $corners { }] (model cutoff, MHz)"
for {set c 0} {$c < 32} {incr c} {
    set row $c
    foreach corner $corners {lappend row [lindex $cutoff($corner) $c]}
    puts $f [join $row { }]
}
close $f

foreach corner $missing {puts "== $corner: no record (its model_records run gave none)"}
exit [expr {[llength $missing] > 0}]
