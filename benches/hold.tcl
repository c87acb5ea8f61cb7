# ==================================================================================================
# hold.tcl: CM_HOLD equalisation of every node pair
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]

namespace eval ::hold {
    variable pairs {
        a1  xdut.xbq1.ap xdut.xbq1.an
        b1  xdut.b1p     xdut.b1n
        a2  xdut.xbq2.ap xdut.xbq2.an
        out outp         outn
    }
    variable start  0.1
    variable edge   100e-12

    # The hold time is nine time constants of the slowest pair through a 400 ohm switch. Node b1
    # carries about 5.5 pF between its sides (both MIM halves and the cells), so the time constant
    # is 2.2 ns, and after 20 ns the 100 mV start has decayed to about 12 uV. A working switch then
    # reads only its residual, while a switch that does not conduct leaves the pair to the
    # filter's own poles (time constants of 17 and 41 ns).
    variable t_hold 20e-9
    variable t_end  25e-9
}

bench::main {
    lassign [trim::search] code fc
    set vdd [bench::vdd]

    # CM_HOLD high throughout, BIAS_EN high
    set L [bench::deck "hold at code $code" -code $code]
    set i [lsearch -exact $L "VCH ch_s 0 0"]
    if {$i < 0} {error "hold: the deck has no static CM_HOLD source to raise"}
    set L [lreplace $L $i $i "VCH ch_s 0 $vdd"]

    # Each pair is forced 100 mV apart through an ideal switch until it opens at 0+. The source
    # floats between the two sides, so the CM loops set the pair's common mode in the operating
    # point as they do in the hold.
    lappend L ".model hold_force sw vt=[expr {$vdd / 2}] vh=0 ron=1e-3 roff=1e12"
    lappend L "VHC hold_ctl 0 pwl(0 $vdd $::hold::edge 0)"
    set saves {}
    set vecs {}
    foreach {name p n} $::hold::pairs {
        lappend L "VH$name hold_$name $n $::hold::start"
        lappend L "SH$name $p hold_$name hold_ctl 0 hold_force"
        lappend saves "v($p)" "v($n)"
        lappend vecs "d_$name"
    }
    lappend L ".save [join $saves] v(xdut.vtune) v(vcm)"

    lappend L ".control" "tran 50p $::hold::t_end 0 50p"
    foreach {name p n} $::hold::pairs {
        lappend L "let d_$name = v($p)-v($n)"
    }
    lappend L "wrdata hold.tran [join $vecs] v(xdut.vtune) v(vcm)" "echo bench-done" ".endc"
    bench::run hold $L

    set cols [meas::read_table [file join [bench::dir] hold.tran]]
    set t [lindex $cols 0]
    set t_hold $::hold::t_hold
    set vtune [meas::interp $t [lindex $cols [expr {2 * [llength $vecs] + 1}]] $t_hold]
    set vcm   [meas::interp $t [lindex $cols [expr {2 * [llength $vecs] + 3}]] $t_hold]
    if {$vtune < 0.3 || $vcm < 0.3} {
        error "hold: the bias chain did not start (VTUNE $vtune V, VCM $vcm V)"
    }

    # every pair must start at the forced difference, or the figure says nothing
    set held {}
    set k 1
    foreach {name p n} $::hold::pairs {
        set d [lindex $cols $k]
        incr k 2
        set d0 [lindex $d 0]
        if {abs($d0 - $::hold::start) > 0.001} {
            error "hold: pair $name starts [format %.4f $d0] V apart, not $::hold::start V"
        }
        set dh [expr {abs([meas::interp $t $d $t_hold]) * 1e3}]
        bench::note hold_${name}_mv $dh
        lappend held $dh
    }

    bench::figure hold_mv [meas::worst_max $held]
    bench::note vcm_v $vcm
    bench::note code $code
}
