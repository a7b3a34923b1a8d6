# fll loop benches

source [file join [file dirname [info script]] fll.tcl]

# Trimmed frequency at 27 C
proc bench_trim {} {
    set trim [fll::trim]
    fll::figure code [dict get $trim code]
    fll::figure frequency_khz [dict get $trim frequency]
}

# Power while locked and trimmed
proc bench_power {} {
    set trim [fll::trim]
    set current [dict get $trim run figures supply_current]
    fll::figure code [dict get $trim code]
    fll::figure frequency_khz [dict get $trim frequency]
    fll::figure current_na [expr {-1e9 * $current}]
    fll::figure power_nw [expr {-1e9 * $current * [fll::setting VDD]}]
}

# Deviation from the 27 C trimmed frequency at each of a list of temperatures
proc temperature_deviation {temps} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set reference [dict get $trim frequency]
    fll::figure code $code
    fll::figure frequency_27_khz $reference

    # start each temperature near its own lock, because the bias and branch
    # levels of the 27 C run are far from those at the ends of the range
    set deviations {}
    foreach temp $temps {
        lassign [fll::near_lock $temp [fll::setting VDD] 12 $code [dict get $trim calibration]] start
        set run [fll::locked_run temperature_[string map {- m} $temp] -code $code \
            -settle $fll::settle_cold {*}$start]
        set frequency [dict get $run frequency]
        set deviation [expr {100.0 * ($frequency / $reference - 1.0)}]
        fll::say "[format %g $temp] C: [format %.3f $frequency] kHz, [format %+.3f $deviation] %"
        fll::figure frequency_[string map {- m} $temp]_khz $frequency
        lappend deviations $deviation
    }
    lassign [fll::worst $deviations] worst
    fll::figure drift_signed_pct $worst
    fll::figure drift_pct [expr {abs($worst)}]
}

# Drift at the ends of the temperature range, where the resistors' bow peaks
proc bench_temperature {} {
    temperature_deviation {-40 125}
}

# Drift over the five-point sweep, outside CI
proc bench_temperature_sweep {} {
    temperature_deviation {-40 0 85 125}
}

# Drift without the curvature correction, outside CI
proc bench_temperature_uncorrected {} {
    set fll::corrected 0
    temperature_deviation {-40 125}
}

# Frequency change per volt from 1.62 to 1.98 V at a list of temperatures
proc supply_sensitivity {temps} {
    set trim [fll::trim]
    set code [dict get $trim code]
    fll::figure code $code

    set sensitivities {}
    foreach temp $temps {
        set name [string map {- m} $temp]
        lassign [fll::near_lock $temp 1.62 12 $code [dict get $trim calibration]] start
        set low [dict get [fll::locked_run supply_${name}_low -code $code -settle $fll::settle_cold \
            {*}$start] frequency]
        lassign [fll::near_lock $temp 1.98 12 $code [dict get $trim calibration]] start
        set high [dict get [fll::locked_run supply_${name}_high -code $code -settle $fll::settle_cold \
            {*}$start] frequency]
        set sensitivity [expr {100.0 * ($high - $low) / (0.5 * ($high + $low)) / 0.36}]
        fll::say "[format %g $temp] C: [format %.3f $low] kHz at 1.62 V, [format %.3f $high] kHz at 1.98 V, [format %+.3f $sensitivity] %/V"
        lappend sensitivities $sensitivity
    }
    lassign [fll::worst $sensitivities] worst
    fll::figure sensitivity_signed_pct_per_v $worst
    fll::figure sensitivity_pct_per_v [expr {abs($worst)}]
}

# Supply sensitivity at the corner's own temperature
proc bench_supply {} {
    supply_sensitivity [list [fll::setting TEMP]]
}

# Supply sensitivity at -40, 27 and 125 C, outside CI
proc bench_supply_sweep {} {
    supply_sensitivity {-40 27 125}
}

# Start from a 100 us supply ramp until every three-period mean stays within 1 %
#
# One run lasts 50 us past the 2 ms of the row, so at another temperature a
# start that settles later than its last window, from 1.85 ms, is not locked
# there and fails the row. At 27 C the final frequency
# is the locked frequency of the bench's own trim, at the same code. At
# another temperature it is the run's own last window, which must be locked.
# A run still outside 1 % at its end reports its length, a lower bound that
# fails the row.
proc start_up {tag code state trimmed} {
    set tstop 2.05e-3
    set run [fll::simulate $tag -code $code -ramp 100e-6 -uic 1 -tstop $tstop -state $state]
    set edges [dict get $run edges]
    lassign [fll::window_frequency $edges $fll::window_periods] last change
    if {[fll::setting TEMP] == 27} {
        set final $trimmed
    } else {
        set limit [fll::lock_limit [fll::period_scatter $edges $fll::window_periods] $fll::window_periods]
        if {abs($change) > $limit} {
            fll::say "$tag: the last window still moves by [format %+.3f $change] %, so the start has not settled"
            return [list $tstop $last]
        }
        set final $last
    }
    set settled [fll::settle_time $edges $final 0.01 3]
    if {$settled >= [lindex $edges end-1]} {
        fll::say "$tag: still outside 1 % of [format %.3f $final] kHz at the end of the run ([format %.3f $last] kHz)"
        set settled $tstop
    } else {
        fll::say "$tag: within 1 % of [format %.3f $final] kHz from [format %.3f [expr {1e3 * $settled}]] ms, [format %.3f $last] kHz at the end"
    }
    return [list $settled $last]
}

proc bench_startup {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    fll::figure code $code
    fll::figure trimmed_khz [dict get $trim frequency]

    # every node starts at zero
    lassign [start_up startup $code {} [dict get $trim frequency]] settled last
    fll::figure last_khz $last
    fll::figure settle_ms [expr {1e3 * $settled}]
}

# Starts with VCTRL held at either rail, outside CI
proc bench_startup_rails {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set vdd [fll::setting VDD]
    fll::figure code $code
    foreach {name level} [list low 0 high $vdd] {
        lassign [start_up startup_$name $code [dict create xdut.vctrl $level xdut.int $level] \
            [dict get $trim frequency]] settled
        fll::figure settle_vctrl_${name}_ms [expr {1e3 * $settled}]
    }
}

# Recovery from a supply dip to 0.6 V for 10 us, outside CI
#
# The loop locks at the corner's own temperature, the supply dips 20 us into
# the run, and the figure is the time from the dip's end until every
# three-period mean stays within 1 % of the locked frequency. A run whose
# last window still moves is continued from its own final state, as a locked
# run is, because the recovery at ss_cold was still crossing into the band at
# 1.5 ms. One that still moves after two continuations reports its length, a
# lower bound.
proc bench_startup_dip {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set temp [fll::setting TEMP]
    lassign [corner_lock $trim dip_start] locked state
    fll::figure code $code
    fll::figure locked_khz $locked

    set from 20e-6
    set width 10e-6
    set tstop 1.5e-3
    set run [fll::simulate dip -code $code -temp $temp -tstop $tstop -state $state \
        -dip [list $from $width 0.6]]
    set edges [dict get $run edges]

    # continue a tail that still moves
    set moving 0
    for {set extension 0} {1} {incr extension} {
        lassign [fll::window_frequency $edges $fll::window_periods] last change
        set limit [fll::lock_limit [fll::period_scatter $edges $fll::window_periods] $fll::window_periods]
        if {abs($change) <= $limit} {
            break
        }
        if {$extension == 2} {
            set moving 1
            break
        }
        fll::say "dip: the last window still moves by [format %+.3f $change] % (locked within [format %.3f $limit] %), so the run is continued"
        set run [fll::simulate dip_more[expr {$extension + 1}] -code $code -temp $temp \
            -state [dict get $run state] -settle $fll::settle_more -periods $fll::window_periods]
        set edges [fll::join_edges $edges [dict get $run edges] $tstop]
        set tstop [expr {$tstop + [dict get $run tstop]}]
    }

    set back [expr {$from + $width + 2e-6}]
    set settled [fll::settle_time [fll::between $edges $back $tstop] $locked 0.01 3]
    if {$moving} {
        fll::say "dip: the last window still moves by [format %+.3f $change] % at [format %.3f [expr {1e3 * $tstop}]] ms, so the recovery has not ended"
        set settled $tstop
    } elseif {$settled >= [lindex $edges end-1]} {
        fll::say "dip: still outside 1 % of [format %.3f $locked] kHz at the end of the run ([format %.3f $last] kHz)"
        set settled $tstop
    } else {
        fll::say "dip: within 1 % of [format %.3f $locked] kHz [format %.3f [expr {1e3 * ($settled - $back)}]] ms after the supply returns, [format %.3f $last] kHz at the end"
    }
    fll::figure last_khz $last
    fll::figure recover_ms [expr {1e3 * ($settled - $back)}]
}

# Locked frequency and state at the corner's own temperature
#
# At 27 C these are the trim's own, elsewhere a run starts near lock there.
proc corner_lock {trim tag} {
    set temp [fll::setting TEMP]
    if {$temp == 27} {
        return [list [dict get $trim frequency] [dict get $trim run state]]
    }
    set code [dict get $trim code]
    lassign [fll::near_lock $temp [fll::setting VDD] 12 $code [dict get $trim calibration]] options
    set run [fll::locked_run $tag -code $code -settle $fll::settle_cold {*}$options]
    return [list [dict get $run frequency] [dict get $run state]]
}

# Four codes toward mid-scale and back, inside the trimmed code's segment
proc bench_step {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    lassign [corner_lock $trim step_start] start state
    set nibble [expr {$code & 15}]
    if {($code < 32 && $nibble <= 11) || $nibble < 4} {
        set other [expr {$code + 4}]
    } else {
        set other [expr {$code - 4}]
    }
    fll::figure code $code
    fll::figure step_code $other

    # step out and back inside one transient
    set window [expr {$fll::window_periods / (1e3 * $fll::target_khz)}]
    set first 20e-6
    set second [expr {$first + 0.4e-3 + $window}]
    set tstop [expr {$second + 0.4e-3 + $window}]
    set run [fll::simulate step -code $code -tstop $tstop -state $state -steps [list $first $other $second $code]]
    set edges [dict get $run edges]
    set away [fll::mean_frequency $edges [expr {$second - $window}] $second]
    set back [fll::mean_frequency $edges [expr {$tstop - $window}] $tstop]
    set outward [fll::between $edges $first $second]
    set inward [fll::between $edges $second $tstop]
    set out [fll::overshoot $outward $first $start $away 3]
    set return [fll::overshoot $inward $second $away $back 3]
    fll::say "code $code to $other: [format %.3f $start] to [format %.3f $away] kHz, overshoot [format %.1f $out] %"
    fll::say "code $other to $code: back to [format %.3f $back] kHz, overshoot [format %.1f $return] %"

    # settling of the outward step to 10 % of the step
    set band [expr {0.1 * abs($away - $start) / $away}]
    set settled [fll::settle_time $outward $away $band 3]
    fll::figure step_pct [expr {100.0 * ($away / $start - 1.0)}]
    fll::figure settle_10pct_ms [expr {1e3 * ($settled - $first)}]
    fll::figure overshoot_pct [expr {max($out, $return)}]
}

# Solver and tolerance settings against the sparse reference on one locked run
#
# Both runs start from the trimmed run's final state and last 100 periods;
# the last 90 are compared, which resolves the means to about 0.02%.
proc bench_tolerance {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set state [dict get $trim run state]
    set tstop [expr {100 / (1e3 * $fll::target_khz)}]
    set results {}
    foreach {name solver} [list reference {sparse} chosen $fll::solver] {
        set run [fll::simulate tolerance_$name -code $code -temp 27 -tstop $tstop -state $state -solver $solver]
        lassign [fll::window_frequency [dict get $run edges] 90] mean
        set spread [fll::period_spread [dict get $run edges] 90]
        fll::say "$name ([join $solver]): [format %.4f $mean] kHz, period spread [format %.3f $spread] % rms, [format %.1f [dict get $run seconds]] s"
        fll::figure ${name}_khz $mean
        fll::figure ${name}_spread_pct $spread
        fll::figure ${name}_seconds [dict get $run seconds]
        dict set results $name $mean
    }
    fll::figure difference_pct [expr {100.0 * ([dict get $results chosen] / [dict get $results reference] - 1.0)}]
}

# Run the bench named on the command line
set bench [lindex $argv 0]
if {[info commands bench_$bench] eq ""} {
    puts stderr "unknown bench '$bench'"
    exit 2
}
if {[catch {bench_$bench} message]} {
    puts stderr "bench $bench failed: $message"
    exit 1
}
fll::say "$fll::runs loop simulations"
