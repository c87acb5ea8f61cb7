# ==================================================================================================
# tune_dac_dc.tcl: tune_dac alone: codes, driver loop, power-down
# ==================================================================================================
# ITUNE comes from a PMOS mirror like bias_dist's, so the pin has a real compliance.

set root [pwd]
source [file join $root tcl meas.tcl]

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($v)]} {puts stderr "tune_dac_dc: $v is not set"; exit 2}
}
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set vcm    0.95
array set itune_of {tt 10e-6 ss_cold 6e-6 ff_hot 16e-6 ss_hot 9.7e-6}
if {[info exists env(TUNE_DAC_ITUNE)]} {
    set itune $env(TUNE_DAC_ITUNE)
} elseif {[info exists env(SIGNOFF_ITUNE)]} {
    set itune $env(SIGNOFF_ITUNE)
} elseif {[info exists itune_of($corner)]} {
    set itune $itune_of($corner)
} else {
    puts stderr "tune_dac_dc: no ITUNE for corner $corner (set TUNE_DAC_ITUNE)"; exit 2
}
set vth_dev {@m.xdut.xmrd1.msky130_fd_pr__nfet_01v8[vth]}

# ==================================================================================================
# Deck pieces
# ==================================================================================================
proc circuit {{ramp {}}} {
    global env
    set s "* tune_dac bench\n"
    append s ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append s "VDD vdd 0 {vdd}\nVSS vss 0 0\n"
    append s "XDUT vdd vss itune vcm tune0 tune1 tune2 tune3 tune4 en vtune tune_dac\n"
    for {set b 0} {$b < 5} {incr b} {
        append s "VT$b dt$b 0 0\nRT$b dt$b tune$b 1k\n"
    }
    append s "REN den en 1k\n"
    append s "VDDM vddm 0 {vdd}\nVPIN isrc itune 0\n"
    if {$ramp ne {}} {
        append s "VRAMP ramp 0 $ramp\n"
        append s "BIT vddm isrc I = max(0, v(ramp) * $::itune * (1 - exp((v(isrc) - v(vddm)) / 0.05)))\n"
    } else {
        append s "XMREF dref dref vddm vddm sky130_fd_pr__pfet_01v8 W=240 L=4 nf=8 ad=8.7 as=8.7 pd=77 ps=77 nrd=0.01 nrs=0.01\n"
        append s "XMSRC isrc dref vddm vddm sky130_fd_pr__pfet_01v8 W=240 L=4 nf=8 ad=8.7 as=8.7 pd=77 ps=77 nrd=0.01 nrs=0.01\n"
    }
    append s "CGATE vtune 0 6p\nCWIRE vtune 0 150f\n"
    return $s
}

proc alter_code {code} {
    global vdd
    set s ""
    for {set b 0} {$b < 5} {incr b} {
        append s "alter vt$b dc = [expr {(($code >> $b) & 1) ? $vdd : 0}]\n"
    }
    return $s
}

proc write_deck {name text} {
    set f [open [file join $::dir $name] w]
    puts $f $text
    close $f
    return [file join $::dir $name]
}

# Runs ngspice on DECK; stdout and stderr go to separate files so that a note never splits a row.
proc run_ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2> $log.err} msg]} {
        puts stderr "tune_dac_dc: ngspice failed on $deck: $msg"; exit 1
    }
    set txt ""
    foreach fn [list $log $log.err] {
        set f [open $fn]; append txt [read $f] \n; close $f
    }
    if {[regexp -nocase -line {^.*(error|singular|timestep too small|no convergence|aborted).*$} $txt m]} {
        puts stderr "tune_dac_dc: $deck: $m"; exit 1
    }
    return $txt
}

proc number {x what} {
    if {![string is double -strict $x]} {puts stderr "tune_dac_dc: $what: \"$x\""; exit 1}
    return $x
}

# ==================================================================================================
# DC over the 32 codes, then power-down
# ==================================================================================================
set d [circuit]
append d "VEN den 0 {vdd}\nVCMS vcm 0 $vcm\nIT dref 0 $itune\n"
append d ".control\nset num_threads=1\n"
for {set c 0} {$c < 32} {incr c} {
    append d [alter_code $c] "op\n"
    append d "let vt = v(vtune)\nlet vs = v(xdut.s)\nlet vq = v(xdut.q)\nlet vsr = v(xdut.sr)\n"
    append d "let vth = $vth_dev\nlet ivdd = -i(vdd)\nlet ipin = i(vpin)\nlet vit = v(itune)\n"
    append d "echo \"ROW $c \$&vt \$&vs \$&vq \$&vsr \$&vth \$&ivdd \$&ipin \$&vit\"\n"
}
append d "alter ven dc = 0\nalter it dc = 0\nalter vcms dc = 0\nop\n"
append d "let vt = v(vtune)\nlet ivdd = -i(vdd)\necho \"PD \$&vt \$&ivdd\"\n"
append d ".endc\n.end\n"
set txt [run_ngspice [write_deck dc.sp $d]]

set rows [regexp -all -inline -line {^ROW .*$} $txt]
if {[llength $rows] != 32} {puts stderr "tune_dac_dc: [llength $rows] DC rows, not 32"; exit 1}
foreach r $rows {
    lassign $r - c vt vs vq vsr vth ivdd ipin vit
    foreach x [list $vt $vs $vq $vsr $vth $ivdd $ipin $vit] {number $x "bad DC row: $r"}
    set ov($c)    [expr {$vt - $vth - $vsr}]
    set vtune($c) $vt
    set vos($c)   [expr {$vt - $vs}]
    set fixed     [expr {$ov($c) - ($vs - $vq) * $itune / $ipin}]
    lappend currents [expr {$ivdd + $ipin}]
    lappend pins $vit
    lappend pin_errors [expr {100.0 * ($ipin / $itune - 1.0)}]
    puts [format "code %2d: vtune %.4f  tap %.4f  q %.4f  sr %.4f  vth %.4f  ov %.4f  F %.4f  R %.0f ohm  i %.2f uA  pin %.4f" \
              $c $vt $vs $vq $vsr $vth $ov($c) $fixed [expr {($vs - $vq) / $ipin}] \
              [expr {($ivdd + $ipin) * 1e6}] $vit]
}
for {set c 0} {$c < 31} {incr c} {
    if {$ov($c) <= 0} {puts stderr "tune_dac_dc: overdrive not positive at code $c"; exit 1}
    lappend steps [expr {100.0 * ($ov([expr {$c + 1}]) / $ov($c) - 1.0)}]
}
foreach c {0 16 31} {
    puts [meas::fmt vtune_c${c}_v $vtune($c)]
}

# The loop and wake-up runs take codes 0 and 16 and the highest code whose VTUNE stays 0.2 V
# below VDD, the top of what the cells can ask for (code 31 except at ff_hot).
set top 0
for {set c 0} {$c < 32} {incr c} {
    if {$vtune($c) <= $vdd - 0.2} {set top $c}
}
set loop_codes [lsort -integer -unique [list 0 16 $top]]
puts [meas::fmt ov_c0_v $ov(0)]
puts [meas::fmt ov_c31_v $ov(31)]
puts [meas::fmt ov_step_min_pct [meas::worst_min $steps]]
puts [meas::fmt ov_step_max_pct [meas::worst_max $steps]]
puts [meas::fmt vos_mv [expr {1e3 * $vos(16)}]]
# highest VTUNE whose offset stays within 2 mV of code 0's (output headroom)
set tracked {}
for {set c 0} {$c < 32} {incr c} {
    if {abs($vos($c) - $vos(0)) <= 2e-3} {lappend tracked $vtune($c)}
}
if {[llength $tracked] == 0} {puts stderr "tune_dac_dc: VTUNE follows no tap"; exit 1}
puts [meas::fmt vtune_held_max_v [meas::worst_max $tracked]]
puts [meas::fmt i_block_ua [expr {1e6 * [meas::worst_max $currents]}]]
puts [meas::fmt v_itune_max_v [meas::worst_max $pins]]
puts [meas::fmt itune_err_min_pct [meas::worst_min $pin_errors]]
puts [meas::fmt itune_headroom_mv [expr {1e3 * ($vdd - [meas::worst_max $pins])}]]

if {![regexp -line {^PD (\S+) (\S+)$} $txt - vt_pd i_pd]} {
    puts stderr "tune_dac_dc: no power-down operating point"; exit 1
}
puts [meas::fmt vtune_pd_mv [expr {1e3 * [number $vt_pd "power-down VTUNE"]}]]
puts [meas::fmt i_pd_na [expr {1e9 * [number $i_pd "power-down current"]}]]

# Mismatch samples stop here: they are run for the offset and the DC spread, and the loop and
# wake-up runs would triple their time.
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" && $env(SIGNOFF_SEED) != 0} {
    exit 0
}

# ==================================================================================================
# Loop gain of the driver
# ==================================================================================================
# The driver is a unity-gain buffer from the sensed tap S to VTUNE, so its closed-loop response
# H = v(vtune) / v(s) (ITUNE driven) gives its loop gain A = H / (1 - H) without breaking the loop.
# VTUNE also moves S through the replica, R = v(s) / v(vtune) with a current driven into VTUNE,
# so the whole loop's gain is A (1 - R).
set d [circuit]
append d "VEN den 0 {vdd}\nVCMS vcm 0 $vcm\nIT dref 0 DC $itune AC 1\nIINJ 0 vtune DC 0 AC 0\n"
append d ".control\nset num_threads=1\nset wr_singlescale\n"
foreach c $loop_codes {
    append d [alter_code $c]
    append d "alter it ac = 1\nalter iinj ac = 0\nac dec 40 1e3 1e9\nlet h = v(vtune) / v(xdut.s)\n"
    append d "let hr = real(h)\nlet hi = imag(h)\nwrdata [file join $dir ac$c.txt] hr hi\ndestroy all\n"
    append d "alter it ac = 0\nalter iinj ac = 1e-6\nac dec 40 1e3 1e9\nlet r = v(xdut.s) / v(vtune)\n"
    append d "let rr = real(r)\nlet ri = imag(r)\nwrdata [file join $dir acr$c.txt] rr ri\ndestroy all\n"
}
append d ".endc\n.end\n"
run_ngspice [write_deck ac.sp $d]

# Unity crossing and phase margin of a loop gain given as lists of real and imaginary parts
proc margin {f re im} {
    set pi [expr {acos(-1)}]
    set prev {}
    foreach fi $f x $re y $im {
        set m [expr {hypot($x, $y)}]
        set p [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$prev ne {}} {
            lassign $prev f0 m0 p0
            if {$m0 >= 1.0 && $m < 1.0} {
                set a [expr {log($m0) / (log($m0) - log($m))}]
                # unwrap across the -180 degree cut
                if {$p - $p0 > 180} {set p [expr {$p - 360}]}
                if {$p0 - $p > 180} {set p [expr {$p + 360}]}
                return [list [expr {$f0 * pow($fi / $f0, $a)}] [expr {180.0 + $p0 + $a * ($p - $p0)}]]
            }
        }
        set prev [list $fi $m $p]
    }
    return {}
}

set pi [expr {acos(-1)}]
foreach c $loop_codes {
    set cols [meas::read_table [file join $dir ac$c.txt]]
    set f  [lindex $cols 0]
    set hr [lindex $cols end-1]
    set hi [lindex $cols end]
    set cols [meas::read_table [file join $dir acr$c.txt]]
    set rr [lindex $cols end-1]
    set ri [lindex $cols end]
    set are {}; set aim {}; set tre {}; set tim {}; set hmag {}
    foreach x $hr y $hi u $rr v $ri {
        set dr [expr {1.0 - $x}]; set di [expr {-$y}]
        set den [expr {$dr * $dr + $di * $di}]
        set ar [expr {($x * $dr + $y * $di) / $den}]
        set ai [expr {($y * $dr - $x * $di) / $den}]
        lappend are $ar; lappend aim $ai
        lappend tre [expr {$ar * (1.0 - $u) + $ai * $v}]
        lappend tim [expr {$ai * (1.0 - $u) - $ar * $v}]
        lappend hmag [expr {20.0 * log10(hypot($x, $y))}]
    }
    set buffer [margin $f $are $aim]
    set whole  [margin $f $tre $tim]
    if {$buffer eq {} || $whole eq {}} {
        puts stderr "tune_dac_dc: no unity crossing of the loop gain at code $c"; exit 1
    }
    lassign $buffer ugf pm_buffer
    lassign $whole ugf_whole pm
    set f3 [meas::cross_3db $f $hmag 0]
    set tau [expr {1.0 / (2.0 * $pi * $f3)}]
    puts [format "code %2d: buffer %.2f MHz %.1f deg, whole loop %.2f MHz %.1f deg, closed-loop -3 dB %.2f MHz, tau %.1f ns" \
              $c [expr {$ugf / 1e6}] $pm_buffer [expr {$ugf_whole / 1e6}] $pm [expr {$f3 / 1e6}] [expr {$tau * 1e9}]]
    lappend pms $pm; lappend pm_buffers $pm_buffer; lappend ugfs $ugf_whole; lappend taus $tau
}
puts [meas::fmt pm_buffer_deg [meas::worst_min $pm_buffers]]
puts [meas::fmt pm_deg [meas::worst_min $pms]]
puts [meas::fmt ugf_mhz [expr {[meas::worst_min $ugfs] / 1e6}]]
puts [meas::fmt tau_ns [expr {1e9 * [meas::worst_max $taus]}]]

# ==================================================================================================
# Wake-up and small step
# ==================================================================================================
# EN rises at 20 ns; ITUNE and VCM ramp to their final values over the next 200 ns, as bias_dist
# brings them up. VTUNE settling is counted from the end of that ramp. A 2 % step of ITUNE at
# 1.5 us then shows the small-signal step of the loop. Final is VTUNE just before that step. Here ITUNE is a behavioural source that
# follows the ramp and loses its current within 50 mV of VDD, because the mirror's 960 um2 of
# gates, fed with 10 uA alone, would take about 1 us to turn on (bias_dist has a start boost).
set ten    20e-9
set tramp  200e-9
set tup    [expr {$ten + $tramp}]
set tstep  1.5e-6
set tstop  2.5e-6
set d [circuit "PWL(0 0 $ten 0 $tup 1 $tstep 1 [expr {$tstep + 5e-9}] 1.02)"]
append d "VEN den 0 PWL(0 0 $ten 0 [expr {$ten + 200e-12}] {vdd})\n"
append d "VCMS vcm 0 PWL(0 0 $ten 0 $tup $vcm)\n"
append d ".control\nset num_threads=1\nset wr_singlescale\nsave v(vtune)\n"
foreach c $loop_codes {
    append d [alter_code $c]
    append d "tran 1n $tstop 0 2n\nwrdata [file join $dir tran$c.txt] v(vtune)\ndestroy all\n"
}
append d ".endc\n.end\n"
run_ngspice [write_deck tran.sp $d]

foreach c $loop_codes {
    lassign [meas::read_table [file join $dir tran$c.txt]] t v
    set tw {}; set vw {}
    foreach ti $t vi $v {
        if {$ti > $tstep} break
        lappend tw $ti; lappend vw $vi
    }
    set final [meas::interp $tw $vw $tstep]
    set ts [meas::settle_time $tw $vw $final 1e-3 $tup]
    lassign [meas::step_response $t $v $tstep $tstop 0.2e-6] over step
    puts [format "code %2d: VTUNE within 1 mV of %.4f V %.3f us after ITUNE settles; 2 %% ITUNE step %.2f mV, overshoot %.1f %%" \
              $c $final [expr {$ts * 1e6}] [expr {$step * 1e3}] $over]
    lappend settles $ts; lappend overs $over
}
puts [meas::fmt t_vtune_1mv_us [expr {1e6 * [meas::worst_max $settles]}]]
puts [meas::fmt step_overshoot_pct [meas::worst_max $overs]]
