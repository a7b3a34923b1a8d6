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

# Read the trim bank of the branch netlist as cells per node and gate logic
#
# Capacitor groups hang from node T, each group's switch ties its node to
# ground under a gate, and each pass device makes its drain the AND of its
# gate and its source.
proc netlist_cells {code} {
    set channel [open [file join $::here .. spice fll_branch.spice] r]
    set text [read $channel]
    close $channel
    set sizes {fll_branch_cell 1.0 fll_branch_fifth 0.2}
    foreach count {2 4 8 16 32 64} {
        dict set sizes fll_branch_cells$count [expr {double($count)}]
    }
    set level [dict create VSS 1]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set level TRIM$bit [expr {($code >> $bit) & 1}]
    }
    set groups {}
    set gates {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "fll_branch"}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[llength $fields] == 4 && [lindex $fields 1] eq "T" && [dict exists $sizes [lindex $fields 3]]} {
            set node [lindex $fields 2]
            set cells [dict get $sizes [lindex $fields 3]]
            if {[dict exists $groups $node]} {
                set cells [expr {$cells + [dict get $groups $node]}]
            }
            dict set groups $node $cells
        } elseif {[lindex $fields end] eq "fll_branch_switch"} {
            dict set gates [lindex $fields 1] [lindex $fields 2]
        } elseif {[string match mpass* [lindex $fields 0]]} {
            lassign $fields -> drain gate source
            dict set level $drain [expr {[dict get $level $gate] && [dict get $level $source]}]
        }
    }
    set total 0.0
    dict for {node cells} $groups {
        if {$node eq "VSS"} {
            set total [expr {$total + $cells}]
        } elseif {[dict get $level [dict get $gates $node]]} {
            set total [expr {$total + $cells}]
        }
    }
    return $total
}

test bank-netlist {the bench's cells per code match the branch netlist at every code} -body {
    set differ {}
    for {set code 0} {$code < 64} {incr code} {
        if {abs([netlist_cells $code] - [fll::bank::cells $code]) > 1e-9} {
            lappend differ $code
        }
    }
    set differ
} -result {}

test bank-netlist-sensitive {the netlist reading sees a segment's offset} -body {
    list [netlist_cells 0] [netlist_cells 16] [netlist_cells 63]
} -result {88.0 104.0 169.6}

# Carried state
test state-read {only the oscillator's nodes carry over} -body {
    set state [fll::read_state [file join $cases state.ic]]
    list [dict size $state] [dict get $state xdut.s] [dict get $state xdut.vctrl]
} -result {3 0.151 6.5e-01}

test state-garbled {a line that is no node voltage fails} -body {
    fll::read_state [file join $cases state_garbled.ic]
} -returnCodes error -match glob -result {*line 2 is not a node voltage*}

test state-empty {a state without the oscillator's nodes fails} -body {
    fll::read_state [file join $cases state_outside.ic]
} -returnCodes error -match glob -result {*holds no node of the oscillator*}

test state-missing {a missing state file fails} -body {
    fll::read_state [file join $cases absent.ic]
} -returnCodes error -match glob -result {*is missing}

# Locked window
proc periods_to_edges {periods} {
    set edges [list 0.0]
    foreach period $periods {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

test window-known {twenty 10 us periods read 100 kHz with no change} -body {
    lassign [fll::window_frequency [periods_to_edges [lrepeat 30 10e-6]] 20] mean change
    list [near $mean 100.0 1e-6] [near $change 0.0 1e-9]
} -result {1 1}

test window-rising {a second half 1 % faster reads a positive change} -body {
    set periods [concat [lrepeat 10 10e-6] [lrepeat 10 [expr {10e-6 / 1.01}]]]
    lassign [fll::window_frequency [periods_to_edges $periods] 20] mean change
    list [near $change 1.0 1e-6] [near $mean [expr {20e-3 / (100e-6 + 100e-6 / 1.01)}] 1e-6]
} -result {1 1}

test window-falling {a second half 1 % slower reads a negative change} -body {
    set periods [concat [lrepeat 10 [expr {10e-6 / 1.01}]] [lrepeat 10 10e-6]]
    lassign [fll::window_frequency [periods_to_edges $periods] 20] mean change
    near $change [expr {100.0 * (1 / 1.01 - 1)}] 1e-6
} -result 1

test window-last-periods {only the last periods count} -body {
    set periods [concat [lrepeat 10 5e-6] [lrepeat 20 10e-6]]
    lassign [fll::window_frequency [periods_to_edges $periods] 20] mean
    near $mean 100.0 1e-6
} -result 1

test window-too-short {fewer periods than the window fails} -body {
    fll::window_frequency [periods_to_edges [lrepeat 10 10e-6]] 20
} -returnCodes error -match glob -result {10 clock periods, fewer than the 20*}

# Period spread
test spread-even {equal periods have no spread} -body {
    near [fll::period_spread [periods_to_edges [lrepeat 30 10e-6]] 20] 0.0 1e-9
} -result 1

test spread-known {periods alternating 1 % about their mean spread 1 % rms} -body {
    set periods {}
    for {set index 0} {$index < 20} {incr index} {
        lappend periods [expr {$index % 2 ? 10.1e-6 : 9.9e-6}]
    }
    near [fll::period_spread [periods_to_edges $periods] 20] 1.0 1e-6
} -result 1

test scatter-drift {periods that lengthen steadily by 0.1 % each have no scatter but a spread} -body {
    set edges {0.0}
    for {set index 0} {$index < 20} {incr index} {
        lappend edges [expr {[lindex $edges end] + 10e-6 * (1.0 + 0.001 * $index)}]
    }
    list [near [fll::period_scatter $edges 20] 0.0 1e-9] [expr {[fll::period_spread $edges 20] > 0.5}]
} -result {1 1}

test scatter-known {periods alternating 1 % about their mean scatter about 1 % rms} -body {
    set edges {0.0}
    for {set index 0} {$index < 20} {incr index} {
        lappend edges [expr {[lindex $edges end] + 10e-6 * (1.0 + ($index % 2 ? 0.01 : -0.01))}]
    }
    near [fll::period_scatter $edges 20] 1.0 0.02
} -result 1

test scatter-too-short {fewer periods than asked fails} -body {
    fll::period_scatter {0.0 1e-5 2e-5} 20
} -returnCodes error -match glob -result {*fewer than*}

test spread-too-short {fewer periods than asked fails} -body {
    fll::period_spread [periods_to_edges [lrepeat 5 10e-6]] 20
} -returnCodes error -match glob -result {5 clock periods*}

# Lock limit
test lock-limit-quiet {a quiet clock is held to the locked tolerance} -body {
    fll::lock_limit 0.01 20
} -result 0.1

test lock-limit-noisy {0.2 % rms spread over 20 periods allows 0.224 %} -body {
    near [fll::lock_limit 0.2 20] 0.2236 1e-4
} -result 1

test lock-limit-longer {a window four times longer halves the limit} -body {
    near [expr {[fll::lock_limit 0.4 20] / [fll::lock_limit 0.4 80]}] 2.0 1e-9
} -result 1

# Control level
test level-linear {a linear ring law gives its exact level} -body {
    set points {}
    foreach level {0.5 0.6 0.7 0.8} {
        lappend points $level [expr {100.0 + 700.0 * ($level - 0.5)}]
    }
    near [fll::interpolate_level $points 200.0] [expr {0.5 + 100.0 / 700.0}] 1e-9
} -result 1

test level-curved {a quadratic law is followed, not a straight line} -body {
    set points {}
    foreach level {0.5 0.6 0.7 0.8} {
        lappend points $level [expr {100.0 + 400.0 * ($level - 0.5) + 2000.0 * ($level - 0.5) ** 2}]
    }
    set exact [expr {0.5 + (-400.0 + sqrt(400.0 ** 2 + 4.0 * 2000.0 * 100.0)) / 4000.0}]
    near [fll::interpolate_level $points 200.0] $exact 1e-9
} -result 1

test level-measured {the ring points measured at -40 C give the level that ran at 200.0 kHz} -body {
    near [fll::interpolate_level {0.62 156.1 0.74 254.3 0.86 351.7} 200.0] 0.674 0.001
} -result 1

test level-order {the bracketing pair is found past a slower pair} -body {
    set level [fll::interpolate_level {0.5 50.0 0.6 100.0 0.7 400.0} 200.0]
    expr {$level > 0.6 && $level < 0.7}
} -result 1

test level-outside {no bracketing pair fails} -body {
    fll::interpolate_level {0.5 50.0 0.6 100.0} 200.0
} -returnCodes error -match glob -result {no two control levels bracket*}

# Ring frequency
test ring-rate-first-period {the period up to the first edge is left out when three follow} -body {
    near [fll::ring_rate [periods_to_edges {3e-6 5e-6 5e-6}]] 200.0 1e-6
} -result 1

test ring-rate-slow {a ring with three edges is measured from its first} -body {
    near [fll::ring_rate [periods_to_edges {10.5e-6 10.5e-6}]] 95.238 1e-3
} -result 1

test ring-rate-stopped {two edges are a ring that does not run} -body {
    fll::ring_rate [periods_to_edges {10.5e-6}]
} -result {}

# Running means
test running-three {three-period means of 10, 10, 10, 5 us periods} -body {
    set means [fll::running_means [periods_to_edges {10e-6 10e-6 10e-6 5e-6}] 3]
    list [llength $means] [near [lindex $means 1] 100.0 1e-6] [near [lindex $means 3] 120.0 1e-6]
} -result {4 1 1}

# Continued runs
test join-shifted {a continuation's edges follow the first run's, shifted by its length} -body {
    set edges [fll::join_edges {1e-6 11e-6} {6e-6 16e-6} 15e-6]
    lmap edge $edges expected {1e-6 11e-6 21e-6 31e-6} {near $edge $expected 1e-12}
} -result {1 1 1 1}

test join-empty {a first run without edges takes the shifted continuation alone} -body {
    set edges [fll::join_edges {} {6e-6} 15e-6]
    list [llength $edges] [near [lindex $edges 0] 21e-6 1e-12]
} -result {1 1}

test join-overlap {a continuation that starts before the last edge fails} -body {
    fll::join_edges {1e-6 11e-6} {1e-6} 5e-6
} -returnCodes error -match glob -result {*does not follow*}

test running-span-garbled {a span that is no whole number fails} -body {
    fll::running_means {0 1 2} 1.5
} -returnCodes error -match glob -result {*whole number of periods*}

# Extrapolation
test extrapolate-falling {a geometric fall 4, 2, 1 ends at 0} -body {
    near [fll::extrapolate 4.0 2.0 1.0] 0.0 1e-12
} -result 1

test extrapolate-rising {a geometric rise -4, -2, -1 ends at 0} -body {
    near [fll::extrapolate -4.0 -2.0 -1.0] 0.0 1e-12
} -result 1

test extrapolate-offset {a geometric settling onto 5 mV} -body {
    near [fll::extrapolate 0.013 0.009 0.007] 0.005 1e-12
} -result 1

test extrapolate-ringing {alternating values keep the last mean} -body {
    fll::extrapolate 1.0 2.0 1.0
} -result 1.0

# Clock phase at the operating point
test phase-first {PH1 high and PH2 low is phase 1, in either order of the levels} -body {
    list [fll::clock_phase 1.79 0.01 1.8] [fll::clock_phase 0.0 1.8 1.8]
} -result {1 2}

test phase-none {both phases high, or both low, fail} -body {
    list [catch {fll::clock_phase 1.8 1.8 1.8}] [catch {fll::clock_phase 0.1 0.2 1.8}]
} -result {1 1}

# Start correction from a locked run
test calibration-known {a locked S 2 % above the prediction and VCTRL 3 mV above the ring alone} -body {
    set correction [fll::calibration 0.140 0.650 0.1428 0.653]
    list [near [dict get $correction scale] 1.02 1e-9] [near [dict get $correction shift] 0.003 1e-9]
} -result {1 1}

test calibration-wild {a locked S 20 % off is not taken as a correction} -body {
    fll::calibration 0.140 0.650 0.168 0.653
} -result {scale 1.0 shift 0.0}

# Level of S at a phase start
test start-level-measured {the mean S of a locked run at code 28 gives the level measured at the start of PH1} -body {
    near [fll::bank::start_level 0.14467 28 1] 0.1378 0.0005
} -result 1

test start-level-order {PH1 starts lowest, PH2 between it and the mean, and both scale with the mean} -body {
    set first [fll::bank::start_level 0.1 28 1]
    set second [fll::bank::start_level 0.1 28 2]
    list [expr {$first < $second && $second < 0.1}] [near [fll::bank::start_level 0.2 28 1] [expr {2 * $first}] 1e-12]
} -result {1 1}

test start-level-bank {a larger bank drops S further at the start of PH1} -body {
    expr {[fll::bank::start_level 0.1 63 1] < [fll::bank::start_level 0.1 0 1]}
} -result 1

test start-level-phase {a phase other than 1 or 2 fails} -body {
    fll::bank::start_level 0.1 28 3
} -returnCodes error -match glob -result {clock phase*}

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
