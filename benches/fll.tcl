# fll loop simulation library

namespace eval fll {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target_khz 100.0
    variable runs 0

    # nodes of fll_top whose last values start the next run
    variable state_nodes {vctrl va vb vbp vbpc vbn vbnc xbranch.s}
}

# Read a setting that signoff passes to a command bench
proc fll::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc fll::say {text} {
    puts "# $text"
    flush stdout
}

# True for a finite decimal number
proc fll::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc fll::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Trim bank
#
# Code 0 is the smallest capacitance. TRIM5 and TRIM4 pick a segment with its
# own offset and step, and TRIM3 to TRIM0 add 1, 2, 4 and 8 steps. Values are
# nominal unit cells of spice/fll_branch.spice.
namespace eval fll::bank {
    variable base_cells 88.0
    variable offset_cells {0.0 16.0 35.2 57.6}
    variable step_cells {1.0 1.2 1.4 1.6}
}

proc fll::bank::cells {code} {
    variable base_cells
    variable offset_cells
    variable step_cells
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "trim code '$code' is not an integer from 0 to 63"
    }
    set segment [expr {$code >> 4}]
    return [expr {$base_cells + [lindex $offset_cells $segment] + ($code & 15) * [lindex $step_cells $segment]}]
}

# Pick the code whose predicted frequency lies nearest the target
proc fll::nearest_code {frequency code {target ""}} {
    if {$target eq ""} {
        set target $::fll::target_khz
    }
    if {![is_number $frequency] || $frequency <= 0} {
        error "frequency '$frequency' is not a positive number"
    }
    set reference [expr {$frequency * [fll::bank::cells $code]}]
    set best 0
    set best_error inf
    for {set candidate 0} {$candidate < 64} {incr candidate} {
        set predicted [expr {$reference / [fll::bank::cells $candidate]}]
        set error [expr {abs($predicted - $target)}]
        if {$error < $best_error} {
            set best $candidate
            set best_error $error
        }
    }
    return $best
}

# Waveform measurements

# Read two columns (time, value) written by ngspice's wrdata
proc fll::read_waveform {path} {
    if {![file exists $path]} {
        error "waveform $path is missing"
    }
    set channel [open $path r]
    set samples {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![is_number [lindex $fields 0]]
                || ![is_number [lindex $fields 1]]} {
            close $channel
            error "waveform $path line $number is not two numbers: $line"
        }
        lappend samples {*}$fields
    }
    close $channel
    if {[llength $samples] < 4} {
        error "waveform $path holds fewer than two samples"
    }
    return $samples
}

# Times at which a flat list of time/value pairs rises through the threshold
proc fll::rising_edges {samples threshold} {
    set edges {}
    set previous_time ""
    foreach {time value} $samples {
        if {$previous_time ne "" && $previous_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Mean frequency in kHz of the whole periods that lie between two times
proc fll::mean_frequency {edges from to} {
    set inside [between $edges $from $to]
    if {[llength $inside] < 3} {
        error "fewer than three clock edges between [format %.4g $from] and [format %.4g $to] s"
    }
    set periods [expr {[llength $inside] - 1}]
    return [expr {1e-3 * $periods / ([lindex $inside end] - [lindex $inside 0])}]
}

# The edges that lie between two times
proc fll::between {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    return $inside
}

# Time after which every period lies within a tolerance of the final frequency
proc fll::settle_time {edges final_khz tolerance} {
    if {[llength $edges] < 2} {
        error "no whole clock period to judge"
    }
    set settled [lindex $edges 0]
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set start [lindex $edges [expr {$index - 1}]]
        set end [lindex $edges $index]
        set frequency [expr {1e-3 / ($end - $start)}]
        if {abs($frequency / $final_khz - 1.0) > $tolerance} {
            set settled $end
        }
    }
    return $settled
}

# Largest frequency excursion past the final value, as a share of the step
proc fll::overshoot {edges from initial_khz final_khz} {
    set step [expr {$final_khz - $initial_khz}]
    if {$step == 0} {
        error "a step of zero has no overshoot"
    }
    set worst 0.0
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set start [lindex $edges [expr {$index - 1}]]
        if {$start < $from} {
            continue
        }
        set frequency [expr {1e-3 / ([lindex $edges $index] - $start)}]
        set excess [expr {($frequency - $final_khz) / $step}]
        if {$excess > $worst} {
            set worst $excess
        }
    }
    return [expr {100.0 * $worst}]
}

# Largest absolute value of a list, and where it is
proc fll::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set worst_index 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index]) > abs([lindex $values $worst_index])} {
            set worst_index $index
        }
    }
    return [list [lindex $values $worst_index] $worst_index]
}

# Read "name = number" lines from a log
proc fll::read_figures {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path prints no $name"
        }
        if {![is_number [dict get $figures $name]]} {
            error "$path prints $name = [dict get $figures $name], not a number"
        }
    }
    return $figures
}

# Loop simulation

# Simulate the whole oscillator and return its figures and clock edges
#
# Options: -code, -temp, -vdd, -tstop (s), -ramp (supply rise, s),
# -state (initial voltages of nodes of fll_top, a dict; the rest start at
# zero), -steps (list of time code pairs for trim steps). The result holds
# the figures, the rising clock edges and the final state.
proc fll::simulate {tag args} {
    variable root
    variable runs
    set options [dict create code 32 temp [setting TEMP] vdd [setting VDD] tstop 2.5e-3 \
        ramp 10e-6 state {} steps {}]
    foreach {key value} $args {
        set name [string trimleft $key -]
        if {![dict exists $options $name]} {
            error "unknown simulation option $key"
        }
        dict set options $name $value
    }
    dict with options {}
    set directory [setting DIR]
    set deck [file join $directory $tag.sp]
    set log [file join $directory $tag.log]
    set wave [file join $directory $tag.clk]
    file delete -force $wave

    # netlist
    set lines [list "fll loop $tag" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        ".include [file join $root spice fll_top.spice]" \
        "vsupply supply 0 pwl(0 0 $ramp $vdd)" \
        "rsupply supply vdd 10" \
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk fll_top" \
        "cload clk 0 50f"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [trim_source $bit $code $vdd $steps]
        lappend lines "rtrim$bit trim${bit}_drive trim$bit 10k"
    }
    dict for {node value} $state {
        lappend lines ".ic v(xdut.$node)=$value"
    }

    # run
    variable state_nodes
    set saved {}
    set finals {}
    foreach node $state_nodes {
        lappend saved "v(xdut.$node)"
        lappend finals "meas tran final_[string map {. _} $node] find v(xdut.$node) at=[expr {0.999 * $tstop}]"
    }
    lappend lines ".control" "set num_threads=1" "option temp=$temp" \
        "save v(clk) i(vsupply) [join $saved]" \
        "tran 50n $tstop 0 100n uic" \
        "wrdata $wave v(clk)" \
        "meas tran supply_current avg i(vsupply) from=[expr {$tstop - 0.3e-3}] to=$tstop" \
        {*}$finals ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    incr runs
    say "run $runs: $tag at code $code, [format %g $temp] C, [format %g $vdd] V"
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        error "ngspice reported an error on $deck: $line"
    }
    set names supply_current
    foreach node $state_nodes {
        lappend names final_[string map {. _} $node]
    }
    set figures [read_figures $log $names]
    set final {}
    foreach node $state_nodes {
        dict set final $node [dict get $figures final_[string map {. _} $node]]
    }
    set edges [rising_edges [read_waveform $wave] [expr {$vdd / 2.0}]]
    say "run $runs took [format %.1f $seconds] s, [llength $edges] clock edges"
    return [dict create figures $figures edges $edges seconds $seconds tstop $tstop state $final]
}

# A trim bit's source, with its steps as a piecewise-linear level
proc fll::trim_source {bit code vdd steps} {
    set level [expr {(($code >> $bit) & 1) * $vdd}]
    if {[llength $steps] == 0} {
        return "vtrim$bit trim${bit}_drive 0 dc $level"
    }
    set points [list 0 $level]
    foreach {time next} $steps {
        set next_level [expr {(($next >> $bit) & 1) * $vdd}]
        lappend points $time $level [expr {$time + 20e-9}] $next_level
        set level $next_level
    }
    return "vtrim$bit trim${bit}_drive 0 pwl([join $points { }])"
}

# Locked frequency over the last stretch of a run
proc fll::locked_frequency {run {window 0.3e-3}} {
    set tstop [dict get $run tstop]
    return [mean_frequency [dict get $run edges] [expr {$tstop - $window}] $tstop]
}

# Run lengths: a start near lock, and a start from a locked state
#
# Only the nodes of state_nodes carry over, so a warm start still sees the
# bias and the amplifier settle, and it needs as long as a cold one.
namespace eval fll {
    variable cold_run 1.3e-3
    variable warm_run 1.3e-3
}

# Settle fll_bias alone and return a starting state for the loop
#
# The loop is started near lock (VCTRL, VA, VB and S at typical values) with
# its bias lines already up, because a start from zero costs a millisecond of
# simulation before the loop even begins to lock.
proc fll::starting_state {temp vdd} {
    set directory [setting DIR]
    set name bias_[string map {- m . p} $temp]_[string map {. p} $vdd]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set lines [list "fll bias start" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        "vsupply vdd 0 pwl(0 0 10e-6 $vdd)" \
        "xbias vdd 0 vbp vbpc vbn vbnc fll_bias" \
        ".control" "set num_threads=1" "option temp=$temp" \
        "tran 100n 300e-6 0 1u uic"]
    foreach node {vbp vbpc vbn vbnc} {
        lappend lines "meas tran final_$node find v($node) at=299e-6"
    }
    lappend lines ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set figures [read_figures $log {final_vbp final_vbpc final_vbn final_vbnc}]
    set state [dict create vctrl 0.63 va 0.35 vb 0.35 xbranch.s 0.145]
    foreach node {vbp vbpc vbn vbnc} {
        dict set state $node [dict get $figures final_$node]
    }
    say "bias at [format %g $temp] C and [format %g $vdd] V: VBP [format %.3f [dict get $state vbp]] V, VBN [format %.3f [dict get $state vbn]] V"
    return $state
}

# A locked state with its bias lines settled again at another temperature or supply
proc fll::moved_state {state temp vdd} {
    set bias [starting_state $temp $vdd]
    foreach node {vbp vbpc vbn vbnc} {
        dict set state $node [dict get $bias $node]
    }
    return $state
}

# Trim at 27 C: measure, compute the code, confirm and correct once
proc fll::trim {args} {
    variable cold_run
    variable warm_run
    set code 32
    set vdd [setting VDD]
    if {[dict exists $args -vdd]} {
        set vdd [dict get $args -vdd]
    }
    set state [starting_state 27 $vdd]
    set run [simulate trim_$code -code $code -temp 27 -tstop $cold_run -state $state {*}$args]
    set frequency [locked_frequency $run]
    say "code $code runs at [format %.3f $frequency] kHz"

    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        set next [nearest_code $frequency $code]
        if {$next == $code} {
            break
        }
        set code $next
        set run [simulate trim_$code -code $code -temp 27 -tstop $warm_run \
            -state [dict get $run state] {*}$args]
        set frequency [locked_frequency $run]
        say "code $code runs at [format %.3f $frequency] kHz"
    }
    return [dict create code $code frequency $frequency run $run]
}
