# fll bench library tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches fll.tcl]
set cases [file join $here cases]

# Build a clock of given period and duty as time/value pairs
proc clock_wave {period duty cycles {high 1.8}} {
    set samples {}
    set step [expr {$period / 50.0}]
    set total [expr {$period * $cycles}]
    for {set index 0} {$index * $step <= $total} {incr index} {
        set time [expr {($index + 0.3) * $step}]
        set phase [expr {fmod($time, $period) / $period}]
        lappend samples $time [expr {$phase < $duty ? $high : 0.0}]
    }
    return $samples
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Edges and frequency
test edges-rising-only {a 30 % duty clock gives its rising edges, not its falling ones} -body {
    set edges [fll::rising_edges [clock_wave 10e-6 0.3 5] 0.9]
    list [llength $edges] [near [lindex $edges 0] 10e-6 0.2e-6] [near [lindex $edges 1] 20e-6 0.2e-6]
} -result {5 1 1}

test frequency-known {a 10 us sine reads 100 kHz, not 50 or 200} -body {
    set samples {}
    for {set index 0} {$index <= 2050} {incr index} {
        set time [expr {$index * 0.1e-6}]
        lappend samples $time [expr {0.9 + 0.9 * sin(2 * acos(-1) * $time / 10e-6)}]
    }
    set edges [fll::rising_edges $samples 0.9]
    list [llength $edges] [near [fll::mean_frequency $edges 0 1] 100.0 1e-3]
} -result {20 1}

test frequency-window {only whole periods inside the window count} -body {
    set edges {}
    for {set index 0} {$index < 10} {incr index} {
        lappend edges [expr {$index * 10e-6}]
    }
    for {set index 0} {$index < 10} {incr index} {
        lappend edges [expr {100e-6 + $index * 8e-6}]
    }
    near [fll::mean_frequency $edges 99e-6 1] 125.0 1e-6
} -result 1

test frequency-too-few {a window with fewer than three edges fails} -body {
    fll::mean_frequency {1e-6 2e-6} 0 1
} -returnCodes error -match glob -result {fewer than three clock edges*}

# Settling
test settle-known {the last period outside 1 % ends the settling} -body {
    set edges {0.0}
    set time 0.0
    foreach frequency {50 80 95 98.5 99.2 100.5 99.8 100.0 100.0} {
        set time [expr {$time + 1e-3 / $frequency}]
        lappend edges $time
    }
    set expected [expr {1e-3 / 50 + 1e-3 / 80 + 1e-3 / 95 + 1e-3 / 98.5}]
    near [fll::settle_time $edges 100.0 0.01] $expected 1e-12
} -result 1

test settle-needs-periods {one edge is no period} -body {
    fll::settle_time {1e-3} 100.0 0.01
} -returnCodes error -match glob -result {no whole clock period*}

# Overshoot
proc step_edges {initial final peak} {
    set edges {0.0}
    set time 0.0
    foreach frequency [list $initial $initial $peak $final $final] {
        set time [expr {$time + 1e-3 / $frequency}]
        lappend edges $time
    }
    return $edges
}

test overshoot-upward {a step from 100 to 104 kHz peaking at 105 overshoots 25 %} -body {
    near [fll::overshoot [step_edges 100.0 104.0 105.0] 1.5e-5 100.0 104.0] 25.0 1e-9
} -result 1

test overshoot-downward {a step from 104 to 100 kHz dipping to 99.5 overshoots 12.5 %} -body {
    near [fll::overshoot [step_edges 104.0 100.0 99.5] 1.5e-5 104.0 100.0] 12.5 1e-9
} -result 1

test overshoot-none {a step that creeps up to its value has none} -body {
    near [fll::overshoot [step_edges 100.0 104.0 103.0] 1.5e-5 100.0 104.0] 0.0 1e-9
} -result 1

# Worst of a list
test worst-both-orders {the largest magnitude wins whichever comes first} -body {
    list [lindex [fll::worst {1.2 -3.4 2.0}] 0] [lindex [fll::worst {-3.4 1.2 2.0}] 0] \
        [lindex [fll::worst {2.0 1.2 3.5}] 0] [lindex [fll::worst {3.5 -1.2 2.0}] 0]
} -result {-3.4 -3.4 3.5 3.5}

test worst-empty {an empty list fails} -body {
    fll::worst {}
} -returnCodes error -match glob -result {no values*}

# Trim bank and code search
test bank-monotonic {capacitance rises with every code} -body {
    set rising 1
    for {set code 1} {$code < 64} {incr code} {
        if {[fll::bank::cells $code] <= [fll::bank::cells [expr {$code - 1}]]} {
            set rising 0
        }
    }
    set rising
} -result 1

test bank-range {code 64 is outside the bank} -body {
    fll::bank::cells 64
} -returnCodes error -match glob -result {trim code '64'*}

test code-slow {a slow oscillator takes a smaller capacitance, a lower code} -body {
    set code [fll::nearest_code 90.0 32]
    expr {$code < 32 && $code > 16}
} -result 1

test code-fast {a fast oscillator takes a higher code} -body {
    set code [fll::nearest_code 110.0 32]
    expr {$code > 32 && $code < 48}
} -result 1

test code-exact {a code that already runs at the target is kept} -body {
    fll::nearest_code 100.0 27
} -result 27

test code-prediction {the chosen code predicts within half a step of the target} -body {
    set code [fll::nearest_code 93.0 32]
    set predicted [expr {93.0 * [fll::bank::cells 32] / [fll::bank::cells $code]}]
    near $predicted 100.0 0.6
} -result 1

test code-garbled {a frequency that is no number fails} -body {
    fll::nearest_code nan 32
} -returnCodes error -match glob -result {frequency 'nan'*}

# Files
test waveform-missing {a missing waveform fails} -body {
    fll::read_waveform [file join $cases no_such.clk]
} -returnCodes error -match glob -result {*is missing}

test waveform-garbled {a line of three numbers fails} -body {
    fll::read_waveform [file join $cases garbled.clk]
} -returnCodes error -match glob -result {*line 3 is not two numbers*}

test waveform-text {a word in place of a number fails} -body {
    fll::read_waveform [file join $cases text.clk]
} -returnCodes error -match glob -result {*line 3 is not two numbers*}

test figures-read {measured figures are read with their trailing text} -body {
    set figures [fll::read_figures [file join $cases figures.log] {vctrl_end supply_current}]
    list [dict get $figures vctrl_end] [dict get $figures supply_current]
} -result {7.123400e-01 -1.500000e-07}

test figures-missing {a figure the log lacks fails} -body {
    fll::read_figures [file join $cases figures.log] {power_nw}
} -returnCodes error -match glob -result {*prints no power_nw}

test figures-garbled {a figure that is no number fails} -body {
    fll::read_figures [file join $cases figures.log] {broken_figure}
} -returnCodes error -match glob -result {*not a number}

test setting-missing {a bench run outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    fll::setting DIR
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
