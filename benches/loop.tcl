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

# Deviation from the 27 C trimmed frequency over temperature
proc bench_temperature {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set reference [dict get $trim frequency]
    set vctrl [dict get $trim run figures vctrl_end]
    fll::figure code $code
    fll::figure frequency_27_khz $reference

    set deviations {}
    foreach temp {-40 0 85 125} {
        set run [fll::simulate temperature_$temp -code $code -temp $temp -tstop 2.0e-3 -vctrl $vctrl]
        set frequency [fll::locked_frequency $run]
        set deviation [expr {100.0 * ($frequency / $reference - 1.0)}]
        fll::say "[format %g $temp] C: [format %.3f $frequency] kHz, [format %+.3f $deviation] %"
        lappend deviations $deviation
    }
    lassign [fll::worst $deviations] worst
    fll::figure drift_signed_pct $worst
    fll::figure drift_pct [expr {abs($worst)}]
}

# Frequency change per volt from 1.62 to 1.98 V at three temperatures
proc bench_supply {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set vctrl [dict get $trim run figures vctrl_end]
    fll::figure code $code

    set sensitivities {}
    foreach temp {-40 27 125} {
        set low [fll::locked_frequency [fll::simulate supply_${temp}_low -code $code -temp $temp \
            -vdd 1.62 -tstop 2.0e-3 -vctrl $vctrl]]
        set high [fll::locked_frequency [fll::simulate supply_${temp}_high -code $code -temp $temp \
            -vdd 1.98 -tstop 2.0e-3 -vctrl $vctrl]]
        set sensitivity [expr {100.0 * ($high - $low) / (0.5 * ($high + $low)) / 0.36}]
        fll::say "[format %g $temp] C: [format %.3f $low] kHz at 1.62 V, [format %.3f $high] kHz at 1.98 V, [format %+.3f $sensitivity] %/V"
        lappend sensitivities $sensitivity
    }
    lassign [fll::worst $sensitivities] worst
    fll::figure sensitivity_signed_pct_per_v $worst
    fll::figure sensitivity_pct_per_v [expr {abs($worst)}]
}

# Start-up from a 100 us supply ramp, from either rail of VCTRL
proc bench_startup {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    fll::figure code $code
    set tstop 3.0e-3

    # every node starts at zero, so VCTRL starts at the low rail
    set run [fll::simulate startup_low -code $code -ramp 100e-6 -tstop $tstop -vctrl 0]
    set final [fll::locked_frequency $run]
    set low [fll::settle_time [dict get $run edges] $final 0.01]
    fll::say "from VCTRL at 0 V: settled at [format %.3f [expr {1e3 * $low}]] ms to [format %.3f $final] kHz"

    set run [fll::simulate startup_high -code $code -ramp 100e-6 -tstop $tstop -vctrl [fll::setting VDD]]
    set final [fll::locked_frequency $run]
    set high [fll::settle_time [dict get $run edges] $final 0.01]
    fll::say "from VCTRL at VDD: settled at [format %.3f [expr {1e3 * $high}]] ms to [format %.3f $final] kHz"

    fll::figure settle_vctrl_low_ms [expr {1e3 * $low}]
    fll::figure settle_vctrl_high_ms [expr {1e3 * $high}]
    fll::figure settle_ms [expr {1e3 * max($low, $high)}]
}

# Four codes toward mid-scale and back, inside the trimmed code's segment
proc bench_step {} {
    set trim [fll::trim]
    set code [dict get $trim code]
    set vctrl [dict get $trim run figures vctrl_end]
    set nibble [expr {$code & 15}]
    if {($code < 32 && $nibble <= 11) || $nibble < 4} {
        set other [expr {$code + 4}]
    } else {
        set other [expr {$code - 4}]
    }
    fll::figure code $code
    fll::figure step_code $other

    set first 1.0e-3
    set second 2.5e-3
    set tstop 4.0e-3
    set run [fll::simulate step -code $code -tstop $tstop -vctrl $vctrl -steps [list $first $other $second $code]]
    set edges [dict get $run edges]
    set start [fll::mean_frequency $edges [expr {$first - 0.3e-3}] $first]
    set away [fll::mean_frequency $edges [expr {$second - 0.3e-3}] $second]
    set back [fll::mean_frequency $edges [expr {$tstop - 0.3e-3}] $tstop]
    set outward [fll::between $edges $first $second]
    set inward [fll::between $edges $second $tstop]
    set out [fll::overshoot $outward $first $start $away]
    set return [fll::overshoot $inward $second $away $back]
    fll::say "code $code to $other: [format %.3f $start] to [format %.3f $away] kHz, overshoot [format %.1f $out] %"
    fll::say "code $other to $code: back to [format %.3f $back] kHz, overshoot [format %.1f $return] %"

    # settling of the outward step to 1 % of the step
    set band [expr {0.01 * abs($away - $start) / $away}]
    set settled [fll::settle_time $outward $away $band]
    fll::figure step_pct [expr {100.0 * ($away / $start - 1.0)}]
    fll::figure settle_ms [expr {1e3 * ($settled - $first)}]
    fll::figure overshoot_pct [expr {max($out, $return)}]
}

# Frequency on both sides of every carry, and the ends of the range
proc bench_trim_curve {} {
    set codes {}
    foreach segment {0 16 32 48} {
        foreach offset {0 1 3 4 7 8 11 12 15} {
            lappend codes [expr {$segment + $offset}]
        }
    }
    set hold 1.0e-3
    set steps {}
    set time 0.0
    foreach code [lrange $codes 1 end] {
        set time [expr {$time + $hold}]
        lappend steps $time $code
    }
    set tstop [expr {$time + $hold}]
    set run [fll::simulate trim_curve -code [lindex $codes 0] -temp 27 -tstop $tstop -steps $steps]
    set edges [dict get $run edges]

    set frequencies {}
    set end $hold
    foreach code $codes {
        set frequency [fll::mean_frequency $edges [expr {$end - 0.3e-3}] $end]
        dict set frequencies $code $frequency
        fll::say "code $code: [format %.3f $frequency] kHz"
        set end [expr {$end + $hold}]
    }

    set steps {}
    foreach code $codes {
        if {[dict exists $frequencies [expr {$code + 1}]]} {
            set here [dict get $frequencies $code]
            set next [dict get $frequencies [expr {$code + 1}]]
            lappend steps [expr {100.0 * ($here / $next - 1.0)}]
        }
    }
    set middle [dict get $frequencies 32]
    lassign [fll::worst $steps] step_max
    fll::figure step_max_pct [expr {abs($step_max)}]
    fll::figure range_up_pct [expr {100.0 * ([dict get $frequencies 0] / $middle - 1.0)}]
    fll::figure range_down_pct [expr {100.0 * (1.0 - [dict get $frequencies 63] / $middle)}]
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
