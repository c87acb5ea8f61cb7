#!/usr/bin/env tclsh
# ==================================================================================================
# plots.tcl: datasheet curves from a sign-off run
# ==================================================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl meas.tcl]

# Usage: tclsh tools/plots.tcl [RUN [RECORDS [OUTPUT]]]
#   RUN      spec folder of a sign-off run (build/signoff/mentune/spec)
#   RECORDS  model records of make model-records (build/records)
#   OUTPUT   folder of the PNG files (doc)
set run     [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff mentune spec]}]
set records [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build records]}]
set output  [expr {$argc > 2 ? [lindex $argv 2] : [file join $root doc]}]
set work   [file join $root build plots]
file mkdir $work $output

set corners {tt ss_cold ff_hot}
set stamp "tools/plots.tcl: signoff run signoff/mentune.toml and make model-records"

proc figure_of {log name} {
    set fd [open $log r]
    set text [read $fd]
    close $fd
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {error "plots: no $name in $log"}
    return $value
}

# a corner's name as gnuplot's enhanced text shows it (an underscore would start a subscript)
proc tag {corner} { return [string map [list _ {\_}] $corner] }

proc write_columns {file args} {
    set fd [open $file w]
    set n [llength [lindex $args 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach column $args {lappend row [lindex $column $i]}
        puts $fd [join $row " "]
    }
    close $fd
}

proc gnuplot {script} {
    set fd [open "|gnuplot 2>@1" w]
    puts $fd $script
    close $fd
}

set terminal "set terminal pngcairo size 720,450 font 'Sans,10'"
set footer   "set bmargin 4.5\nset label 99 '$stamp' at screen 0.01, screen 0.02 font 'Sans,7' tc rgb 'gray40'"

# ---- Frequency response at each corner's trimmed code ----------------------------------------

set curves {}
foreach corner $corners {
    set dir  [file join $run trim $corner]
    set code [figure_of [file join $dir command.log] code]
    set code [expr {int($code)}]
    lassign [meas::read_table [file join $dir ac_code$code.0.ac]] f h
    write_columns [file join $work response_$corner.dat] $f $h
    lappend curves "'$work/response_$corner.dat' using (\$1/1e6):2 with lines lw 2 title '[tag $corner], code $code'"
}
gnuplot "$terminal
set output '$output/response.png'
$footer
set logscale x
set grid
set xrange \[0.1:100\]
set yrange \[-80:5\]
set xlabel 'frequency (MHz)'
set ylabel 'gain (dB)'
set key bottom left
plot [join $curves ", "]"

# ---- Wake-up at tt ---------------------------------------------------------------------------

set dir [file join $run wakeup tt]
set columns [meas::read_table [file join $dir wakeup.tran]]
# the first ten vectors of the bench's wrdata, each a time and a value column; the hold switch's
# columns follow them
if {[llength $columns] < 20} {error "plots: wakeup.tran has [llength $columns] columns, not 20 or more"}
lassign [lrange $columns 0 19] t - - - - - - cm - ready - vtune - vcm - idd - bias_en - cm_hold
set t_us {}
foreach x $t {lappend t_us [expr {$x * 1e6}]}
write_columns [file join $work wakeup.dat] $t_us $cm $vcm $vtune $bias_en $cm_hold $ready
gnuplot "$terminal
set output '$output/wakeup.png'
$footer
set grid
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set xrange \[0.8:4\]
set yrange \[-0.1:2.5\]
set key outside right
plot '$work/wakeup.dat' using 1:2 with lines lw 2 title 'output CM', \
     '' using 1:3 with lines dt 2 title 'VCM', \
     '' using 1:4 with lines lw 2 title 'VTUNE', \
     '' using 1:(\$5 * 0.25 + 1.95) with lines title 'bias\\_en', \
     '' using 1:(\$6 * 0.25 + 1.75) with lines title 'cm\\_hold', \
     '' using 1:(\$7 * 0.25 + 1.55) with lines title 'ready'"

# ---- Output noise density at tt: transistors and model ----------------------------------------

set found [glob -nocomplain [file join $records tt spec model_records * noise_density.txt]]
if {[llength $found] != 1} {error "plots: no model noise density at tt under $records"}
lassign [meas::read_table [lindex $found 0]] f model_nv transistor_nv
write_columns [file join $work noise.dat] $f $transistor_nv $model_nv
gnuplot "$terminal
set output '$output/noise.png'
$footer
set logscale xy
set grid
set xlabel 'frequency (Hz)'
set ylabel 'output noise (nV/sqrt(Hz), differential)'
plot '$work/noise.dat' using 1:2 with lines lw 2 title 'transistors, tt, trimmed code', \
     '' using 1:3 with lines dt 2 lw 2 title 'model'"

# ---- Cutoff against code at the three corners (model) ------------------------------------------

set dat [file join $records cutoff_codes.dat]
if {![file isfile $dat]} {error "plots: no $dat (make model-records)"}
set f [open $dat]; gets $f header; close $f
set curves {}
set column 2
foreach corner [lrange $header 2 end-3] {
    set found [glob -nocomplain [file join $records $corner spec model_records * transistor_codes.txt]]
    if {[llength $found] != 1} {error "plots: no transistor codes at $corner under $records"}
    lappend curves "'$dat' using 1:$column with lines lw 2 lc $column title '[tag $corner], model'"
    lappend curves "'[lindex $found 0]' using 1:2 with points pt 7 lc $column title '[tag $corner], transistors'"
    incr column
}
gnuplot "$terminal
set output '$output/cutoff_code.png'
$footer
set grid
set xlabel 'tuning code'
set ylabel 'cutoff (MHz)'
set xrange \[-1:32\]
set key top left
plot [join $curves ", "], \
     10 with lines dt 2 lc rgb 'gray' notitle"

# ---- Two-tone spectrum at tt -------------------------------------------------------------------

set dir [file join $run im3 tt]
lassign [meas::read_table [file join $dir im3.tran]] t v
# the im3 bench's window: the last 2 us of its transient
set t1 [lindex $t end]
set t0 [expr {$t1 - 2e-6}]
set freqs {}
set amps {}
for {set k 1} {$k <= 40} {incr k} {
    set fk [expr {$k * 0.5e6}]
    lappend freqs [expr {$fk / 1e6}]
    lappend amps [expr {20.0 * log10(max(1e-9, [meas::dft_amp $t $v $fk $t0 $t1 8192]) / 0.05)}]
}
write_columns [file join $work twotone.dat] $freqs $amps
gnuplot "$terminal
set output '$output/twotone.png'
$footer
set grid
set xlabel 'frequency (MHz)'
set ylabel 'output (dB relative to 50 mV)'
set yrange \[-120:5\]
plot '$work/twotone.dat' using 1:(-120):(0):(\$2 + 120) with vectors nohead lw 3 notitle"

puts "plots: response.png wakeup.png noise.png cutoff_code.png twotone.png in $output"
