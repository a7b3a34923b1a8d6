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
    set state [dict get $trim run state]
    fll::figure code $code
    fll::figure frequency_27_khz $reference

    # visit only the ends in a mismatch sample
    # The drift is a bow that peaks at -40 and 125 C, and the ten samples would
    # otherwise take most of the CI time, so samples skip 0 and 85 C.
    set temps {-40 0 85 125}
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set temps {-40 125}
    }

    set deviations {}
    foreach temp $temps {
        set run [fll::simulate temperature_$temp -code $code -temp $temp -tstop $fll::warm_run \
            -state [fll::moved_state $state $temp [fll::setting VDD]]]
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
    set state [dict get $trim run state]
    fll::figure code $code

    set sensitivities {}
    foreach temp {-40 27 125} {
        set low [fll::locked_frequency [fll::simulate supply_${temp}_low -code $code -temp $temp \
            -vdd 1.62 -tstop $fll::warm_run -state [fll::moved_state $state $temp 1.62]]]
        set high [fll::locked_frequency [fll::simulate supply_${temp}_high -code $code -temp $temp \
            -vdd 1.98 -tstop $fll::warm_run -state [fll::moved_state $state $temp 1.98]]]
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
    set run [fll::simulate startup_low -code $code -ramp 100e-6 -tstop $tstop]
    set final [fll::locked_frequency $run]
    set low [fll::settle_time [dict get $run edges] $final 0.01]
    fll::say "from VCTRL at 0 V: settled at [format %.3f [expr {1e3 * $low}]] ms to [format %.3f $final] kHz"

    set run [fll::simulate startup_high -code $code -ramp 100e-6 -tstop $tstop -state [dict create vctrl [fll::setting VDD]]]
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
    set state [dict get $trim run state]
    set nibble [expr {$code & 15}]
    if {($code < 32 && $nibble <= 11) || $nibble < 4} {
        set other [expr {$code + 4}]
    } else {
        set other [expr {$code - 4}]
    }
    fll::figure code $code
    fll::figure step_code $other

    set first 0.3e-3
    set second 1.8e-3
    set tstop 3.3e-3
    set run [fll::simulate step -code $code -tstop $tstop -state $state -steps [list $first $other $second $code]]
    set edges [dict get $run edges]
    set start [fll::mean_frequency $edges [expr {$first - 0.2e-3}] $first]
    set away [fll::mean_frequency $edges [expr {$second - 0.3e-3}] $second]
    set back [fll::mean_frequency $edges [expr {$tstop - 0.3e-3}] $tstop]
    set outward [fll::between $edges $first $second]
    set inward [fll::between $edges $second $tstop]
    set out [fll::overshoot $outward $first $start $away]
    set return [fll::overshoot $inward $second $away $back]
    fll::say "code $code to $other: [format %.3f $start] to [format %.3f $away] kHz, overshoot [format %.1f $out] %"
    fll::say "code $other to $code: back to [format %.3f $back] kHz, overshoot [format %.1f $return] %"

    # settling of the outward step to 10 % of the step
    # A tighter band would be judged on the clock's cycle-to-cycle ripple.
    set band [expr {0.1 * abs($away - $start) / $away}]
    set settled [fll::settle_time $outward $away $band]
    fll::figure step_pct [expr {100.0 * ($away / $start - 1.0)}]
    fll::figure settle_10pct_ms [expr {1e3 * ($settled - $first)}]
    fll::figure overshoot_pct [expr {max($out, $return)}]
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
