# fll loop simulation library

namespace eval fll {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target_khz 100.0
    variable runs 0

    # whole periods in a measuring window
    # The simulator's own period spread is about 0.17 % rms with the loop
    # runs' settings, so 20 periods resolve the mean to about 0.04 %.
    variable window_periods 20

    # settling allowed before a window, by start
    # The first run of a trim starts from the branch prediction alone, later
    # starts near lock are corrected by that run, a run continued from its
    # own final state is already near lock, and a run after a code change
    # moves by a whole step.
    variable settle_first 0.25e-3
    variable settle_cold 0.2e-3
    variable settle_warm 0.2e-3
    variable settle_more 0.1e-3

    # branch prediction at the chosen code
    # At ff_hot a 12-period prediction at code 57 read 107 kHz, and ones of 24
    # and 48 periods 101.3 kHz, against 101.4 kHz in the loop, so the code is
    # chosen again from a prediction that has settled.
    variable settled_periods 24

    # ring control levels that bracket 200 kHz at every corner
    # The ring needs about 0.9 V at ss, 125 C and 1.62 V.
    variable control_levels {0.5 0.62 0.74 0.86 0.98}

    # largest change between the window's halves that counts as locked
    variable locked_tolerance 0.1

    # solver and step control of every loop run
    # KLU, trtol=10 and reltol=3e-4 take about 40% less CPU than the sparse
    # solver at the default trtol of 7 and reltol=1e-4. The tolerance bench
    # compares them on a locked run; trtol=15 moved the mean by 0.29% and
    # reltol=1e-3 by 0.07%. Every loop run also keeps its time step under
    # 20 ns, because at 100 ns the ring's periods split into a long and a
    # short group in simulation, which doubled their scatter for about 5% less
    # CPU.
    variable solver {klu trtol=10 reltol=3e-4}

    # curvature correction in the loop, off only to measure its effect
    variable corrected 1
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

    # C_D of 18 plates of 1.82 pF in unit cells of 28.9 fF
    variable hold_cells [expr {18 * 1.82e-12 / 28.9e-15}]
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

# Level of S at the start of a clock phase, from its mean over a period
#
# At lock S rises linearly through the period and drops by the share k of
# C in C + C_D when PH1 connects the emptied bank. PH1 starts at the lowest
# level, PH2 a little past the middle of the rise, because S rises more
# slowly while the bank hangs on it.
proc fll::bank::start_level {mean code phase} {
    variable hold_cells
    set share [expr {[cells $code] / ([cells $code] + $hold_cells)}]
    set lowest [expr {2.0 * $mean * (1.0 - $share) / (2.0 - $share)}]
    switch -- $phase {
        1 {return $lowest}
        2 {return [expr {$lowest * (1.0 + $share / (2.0 - $share))}]}
        default {error "clock phase '$phase' is neither 1 nor 2"}
    }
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

# Edges of two runs in one time base, the second continued from the first's end
#
# The saved state carries the ring's phase, so the period across the seam
# stayed within 0.4 % of its neighbours in the continued runs checked.
proc fll::join_edges {edges later offset} {
    set shifted [lmap edge $later {expr {$edge + $offset}}]
    if {[llength $edges] > 0 && [llength $shifted] > 0 && [lindex $shifted 0] <= [lindex $edges end]} {
        error "the continued run's first edge does not follow the last edge before it"
    }
    return [concat $edges $shifted]
}

# Frequencies of consecutive groups of whole periods, each with its end time
#
# A group spans the given number of periods, and groups step by one period,
# so each value is a running mean that damps the simulator's period jitter.
proc fll::running_means {edges span} {
    if {![string is integer -strict $span] || $span < 1} {
        error "a running mean spans a whole number of periods, not '$span'"
    }
    set means {}
    for {set index $span} {$index < [llength $edges]} {incr index} {
        set start [lindex $edges [expr {$index - $span}]]
        set end [lindex $edges $index]
        lappend means $end [expr {1e-3 * $span / ($end - $start)}]
    }
    return $means
}

# Time after which every running mean lies within a tolerance of the final frequency
proc fll::settle_time {edges final_khz tolerance {span 1}} {
    if {[llength $edges] < $span + 1} {
        error "no whole clock period to judge"
    }
    set settled [lindex $edges 0]
    foreach {end frequency} [running_means $edges $span] {
        if {abs($frequency / $final_khz - 1.0) > $tolerance} {
            set settled $end
        }
    }
    return $settled
}

# Largest frequency excursion past the final value, as a share of the step
proc fll::overshoot {edges from initial_khz final_khz {span 1}} {
    set step [expr {$final_khz - $initial_khz}]
    if {$step == 0} {
        error "a step of zero has no overshoot"
    }
    set worst 0.0
    set inside {}
    foreach edge $edges {
        if {$edge >= $from} {
            lappend inside $edge
        }
    }
    foreach {end frequency} [running_means $inside $span] {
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

# Read the node voltages that ngspice's wrnodev wrote at the end of a run
#
# Only the nodes inside the oscillator (xdut.) carry over, because the bench's
# own supply and trim nodes are set by the next run's sources.
proc fll::read_state {path} {
    if {![file exists $path]} {
        error "state file $path is missing"
    }
    set channel [open $path r]
    set state {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string match {\**} $line] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value] || ![is_number $value]} {
            close $channel
            error "state file $path line $number is not a node voltage: $line"
        }
        if {[string match xdut.* $node] && [string first # $node] < 0} {
            dict set state $node $value
        }
    }
    close $channel
    if {[dict size $state] == 0} {
        error "state file $path holds no node of the oscillator"
    }
    return $state
}

# Locked frequency over the last whole periods of a run, and its halves
#
# Returns the mean over the window and the change from its first half to its
# second in percent, which tells whether the loop was still moving.
proc fll::window_frequency {edges periods} {
    if {[llength $edges] < $periods + 1} {
        error "[expr {[llength $edges] - 1}] clock periods, fewer than the $periods of a window"
    }
    set window [lrange $edges end-$periods end]
    set middle [lindex $window [expr {$periods / 2}]]
    set mean [mean_frequency $window [lindex $window 0] [lindex $window end]]
    set first [mean_frequency $window [lindex $window 0] $middle]
    set second [mean_frequency $window $middle [lindex $window end]]
    return [list $mean [expr {100.0 * ($second / $first - 1.0)}]]
}

# Write a deck, run ngspice on it and fail on any error it reports
#
# The log sits beside the deck with the extension .log, and ngspice runs in
# the deck's folder.
proc fll::run_deck {deck lines} {
    set log [file rootname $deck].log
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set started [clock milliseconds]
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck (see $log): $message"
    }
    say "[file tail $deck]: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$} $text line]} {
        error "ngspice reported an error on $deck: [string trim $line]"
    }
    return $log
}

# Loop simulation

# Option lines that select the solver
proc fll::solver_lines {{settings ""}} {
    if {$settings eq ""} {
        set settings $::fll::solver
    }
    return [lmap setting $settings {string cat "option " $setting}]
}

# Simulate the whole oscillator and return its figures and clock edges
#
# Options: -code, -temp, -vdd, -ramp (supply rise in s, from zero, which needs
# -uic 1; empty for a steady supply), -dip (time in s, width in s and level
# in V of a supply dip with 1 us edges), -uic (start from the given voltages
# alone, every other node at zero), -state (initial voltages, a dict of full
# node names such as xdut.vctrl), -steps (list of time code pairs for trim
# steps), -solver (option lines), -probe (return only the clock phase on at
# the operating point), and either -tstop (s) or -settle (s) with -periods,
# which ends the run that many nominal periods after the settling time.
# Without -uic the run starts from the operating point with the -state nodes
# held, and one ring node is held low so that the ring leaves its balanced
# point. The result holds the figures, the rising clock edges and the final
# state of every node.
proc fll::simulate {tag args} {
    variable root
    variable runs
    variable target_khz
    variable solver
    set options [dict create code 32 temp [setting TEMP] vdd [setting VDD] tstop "" settle "" \
        periods "" ramp "" dip "" uic 0 state {} steps {} solver $solver probe 0]
    foreach {key value} $args {
        set name [string trimleft $key -]
        if {![dict exists $options $name]} {
            error "unknown simulation option $key"
        }
        dict set options $name $value
    }
    dict with options {}
    if {$probe} {
        set tstop 2e-9
    }
    if {$tstop eq ""} {
        if {$settle eq "" || $periods eq ""} {
            error "a run needs -tstop or both -settle and -periods"
        }
        set tstop [expr {$settle + $periods / (1e3 * $target_khz)}]
    }
    if {$ramp ne "" && !$uic} {
        error "a supply ramp from zero needs -uic 1"
    }
    set directory [setting DIR]
    set deck [file join $directory $tag.sp]
    set log [file join $directory $tag.log]
    set wave [file join $directory $tag.clk]
    # wrnodev writes its file name in lower case, so it gets a name alone in the
    # deck's own folder, where ngspice runs
    set final [file join $directory [string tolower $tag].ic]
    file delete -force $wave $final

    # netlist
    if {$dip ne ""} {
        lassign $dip from width level
        set points [list 0 $vdd $from $vdd [expr {$from + 1e-6}] $level \
            [expr {$from + 1e-6 + $width}] $level [expr {$from + 2e-6 + $width}] $vdd]
        set supply "vsupply supply 0 pwl([join [lmap point $points {format %.6g $point}]])"
    } elseif {$ramp eq ""} {
        set supply "vsupply supply 0 dc $vdd"
    } else {
        set supply "vsupply supply 0 pwl(0 0 $ramp $vdd)"
    }
    set lines [list "fll loop $tag" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        ".include [top_netlist]" \
        $supply \
        "rsupply supply vdd 10" \
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk fll_top" \
        "cload clk 0 50f"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [trim_source $bit $code $vdd $steps]
        lappend lines "rtrim$bit trim${bit}_drive trim$bit 10k"
    }
    if {!$uic && ![dict exists $state xdut.xring.n1]} {
        dict set state xdut.xring.n1 0
    }
    dict for {node value} $state {
        lappend lines ".ic v($node)=$value"
    }

    # clock phase at the operating point alone
    lappend lines ".control" "set num_threads=1" "option temp=$temp"
    if {$probe} {
        lappend lines {*}[solver_lines $solver] "save v(xdut.ph1) v(xdut.ph2)" "tran 1n 2n"
        foreach node {ph1 ph2} {
            lappend lines "let start_$node = v(xdut.$node)\[0\]" "echo start_$node = \$&start_$node"
        }
        lappend lines ".endc" ".end"
        run_deck $deck $lines
        set figures [read_figures $log {start_ph1 start_ph2}]
        return [clock_phase [dict get $figures start_ph1] [dict get $figures start_ph2] $vdd]
    }

    # run
    set window_start [expr {max(0.0, $tstop - 0.2e-3)}]
    lappend lines {*}[solver_lines $solver] "save v(clk) i(vsupply) v(xdut.s) v(xdut.vctrl)" \
        "tran 20n [format %.6g $tstop] 0 20n[expr {$uic ? { uic} : {}}]" \
        "wrnodev [file tail $final]" \
        "wrdata $wave v(clk)" \
        "meas tran supply_current avg i(vsupply) from=[format %.6g $window_start] to=[format %.6g $tstop]" \
        "meas tran s_mean avg v(xdut.s) from=[format %.6g $window_start] to=[format %.6g $tstop]" \
        "meas tran vctrl_mean avg v(xdut.vctrl) from=[format %.6g $window_start] to=[format %.6g $tstop]" \
        ".endc" ".end"

    incr runs
    say "run $runs: $tag at code $code, [format %g $temp] C, [format %g $vdd] V, [format %.3f [expr {1e3 * $tstop}]] ms"
    set started [clock milliseconds]
    run_deck $deck $lines
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set figures [read_figures $log {supply_current s_mean vctrl_mean}]
    set edges [rising_edges [read_waveform $wave] [expr {$vdd / 2.0}]]
    say "run $runs took [format %.1f $seconds] s, [llength $edges] clock edges"
    return [dict create figures $figures edges $edges seconds $seconds tstop $tstop \
        state [read_state $final]]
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

# Largest change between a window's halves that still counts as locked
#
# The simulator's own period scatter moves each half's mean, so the limit is
# the larger of the locked tolerance and 2.5 standard deviations of the
# difference of two half-window means.
proc fll::lock_limit {spread periods} {
    variable locked_tolerance
    return [expr {max($locked_tolerance, 2.5 * $spread * sqrt(4.0 / $periods))}]
}

# Run until the last window is locked and return the run with its frequency
#
# A run whose window still moves by more than the tolerance is continued from
# its own final state, at most twice.
proc fll::locked_run {tag args} {
    variable window_periods
    variable settle_more
    variable locked_tolerance
    set run [simulate $tag {*}$args -periods $window_periods]
    for {set extension 1} {1} {incr extension} {
        set edges [dict get $run edges]
        lassign [window_frequency $edges $window_periods] frequency change
        set limit [lock_limit [period_scatter $edges $window_periods] $window_periods]
        say "$tag: [format %.3f $frequency] kHz over $window_periods periods, halves differ by [format %+.3f $change] % (locked within [format %.3f $limit] %)"
        if {abs($change) <= $limit} {
            break
        }
        if {$extension > 2} {
            error "$tag is not locked after two extensions: its window still moves by [format %.3f $change] %"
        }
        set more [dict remove $args -state -settle -ramp -uic]
        set run [simulate ${tag}_more$extension {*}$more -state [dict get $run state] \
            -settle $settle_more -periods $window_periods]
    }
    dict set run frequency $frequency
    return $run
}

# Clock phase that is on, from the levels of PH1 and PH2
proc fll::clock_phase {ph1 ph2 vdd} {
    set high [expr {$vdd / 2.0}]
    if {$ph1 > $high && $ph2 < $high} {
        return 1
    }
    if {$ph2 > $high && $ph1 < $high} {
        return 2
    }
    error "no single clock phase is on at the operating point: PH1 $ph1 V, PH2 $ph2 V"
}

# Path of the oscillator's netlist
#
# Without the curvature correction the bench writes a copy of fll_top
# without its instance into the run folder.
proc fll::top_netlist {} {
    variable root
    variable corrected
    set product [file join $root spice fll_top.spice]
    if {$corrected} {
        return $product
    }
    set channel [open $product]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^xcurvature }]
    if {[llength $lines] - [llength $kept] != 1} {
        error "fll_top.spice has no single xcurvature instance to leave out"
    }
    set path [file join [setting DIR] fll_top_uncorrected.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $path
}

# Line of the curvature correction in a prediction deck, empty when it is off
proc fll::curvature_line {} {
    if {$::fll::corrected} {
        return "xcurvature vdd 0 vbp vbpc vbn vbnc s fll_curvature"
    }
    return "* curvature correction left out"
}

# Operating point of the bias and the branch
#
# The bias, branch, curvature correction and clock generator of the
# prediction start from their operating point, which a standalone op would
# give without the transient's options, so the point is the first sample of
# a short transient. The whole oscillator is not used, because at -40 C its operating point with the
# amplifier's output free put the bias core in a state of almost no current
# (VBP 1.10 V against 0.79 V locked), which the branch alone does not.
proc fll::start_point {temp vdd} {
    set directory [setting DIR]
    set name start_[string map {- m . p} $temp]_[string map {. p} $vdd]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set nodes {vbp vbpc vbn vbnc tap}
    set lines [list "fll start point" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        "vsupply vdd 0 $vdd" \
        "xbias vdd 0 vbp vbpc vbn vbnc fll_bias" \
        "xbranch vdd 0 vbp vbpc ph1 ph2 0 0 0 0 0 trim5 va vb s tap fll_branch" \
        [curvature_line] \
        "vtrim5 trim5 0 $vdd" \
        "vring rclk 0 0" \
        "xclock vdd 0 rclk ph1 ph2 clk fll_clockgen" \
        "cload clk 0 50f" \
        "cinputs va vb 0.2p" \
        ".control" "set num_threads=1" "option temp=$temp" {*}[solver_lines] "tran 1n 2n"]
    foreach node $nodes {
        lappend lines "let start_$node = v($node)\[0\]" "echo start_$node = \$&start_$node"
    }
    lappend lines ".endc" ".end"
    run_deck $deck $lines
    set figures [read_figures $log [lmap node $nodes {string cat start_ $node}]]
    set point {}
    foreach node $nodes {
        dict set point xdut.$node [dict get $figures start_$node]
    }
    if {[dict get $point xdut.tap] < 0.03} {
        error "the bias is off at the operating point: the R_H tap sits at [dict get $point xdut.tap] V"
    }
    say "start point at [format %g $temp] C, [format %g $vdd] V: VBP [format %.3f [dict get $point xdut.vbp]] V, R_H tap [format %.1f [expr {1e3 * [dict get $point xdut.tap]}]] mV"
    return $point
}

# Control voltage at which the ring runs at 200 kHz
#
# A ring loaded by a clock generator runs from a fixed control level, one
# level a deck. It starts at the second level and steps up while the ring
# runs slower than 200 kHz or not at all, and down otherwise, until two
# neighbouring levels bracket 200 kHz. The ring's frequency is nearly
# linear in its control level, so the bracketing pair alone sets the level
# within about 1 mV. Rings share no deck, because two free-running rings
# multiply the simulator's time points.
proc fll::control_level {temp vdd} {
    variable control_levels
    set frequencies [dict create]
    set index 1
    while {1} {
        set frequency [ring_frequency $temp $vdd $index [lindex $control_levels $index]]
        dict set frequencies $index $frequency
        set slow [expr {$frequency eq "" || $frequency < 200.0}]
        set next [expr {$slow ? $index + 1 : $index - 1}]
        if {$next < 0 || $next >= [llength $control_levels] || [dict exists $frequencies $next]} {
            break
        }
        set index $next
    }

    set points {}
    foreach index [lsort -integer [dict keys $frequencies]] {
        set frequency [dict get $frequencies $index]
        if {$frequency ne ""} {
            lappend points [lindex $control_levels $index] $frequency
        }
    }
    set level [interpolate_level $points 200.0]
    say "ring: [join [lmap {point frequency} $points {format "%.1f kHz at %.2f V" $frequency $point}] {, }]; 200 kHz at [format %.3f $level] V"
    return $level
}

# Frequency in kHz of the ring at one control level, empty if it does not run
proc fll::ring_frequency {temp vdd index level} {
    set directory [setting DIR]
    set name control_[string map {- m . p} $temp]_[string map {. p} $vdd]_$index
    set deck [file join $directory $name.sp]
    set wave [file join $directory $name.dat]
    file delete -force $wave
    set lines [list "fll ring at one control level" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        "vsupply vdd 0 $vdd" \
        "vcontrol control_drive 0 $level" \
        "rcontrol control_drive control 100k" \
        "xring vdd 0 control rclk fll_ring" \
        "xclock vdd 0 rclk ph1 ph2 clk fll_clockgen" \
        "cload clk 0 50f" \
        ".ic v(xring.n1)=0" \
        ".control" "set num_threads=1" "option temp=$temp" {*}[solver_lines] \
        "save rclk" "tran 20n 35u 0 50n" "wrdata $wave v(rclk)" ".endc" ".end"]
    run_deck $deck $lines
    return [ring_rate [rising_edges [read_waveform $wave] [expr {$vdd / 2.0}]]]
}

# Frequency in kHz of a ring from its rising edges, empty if it does not run
#
# The period up to the first edge is left out when three whole periods
# follow it. A ring under about 115 kHz gives only three edges in its 35 us
# and is measured from its first edge, because at ff, -40 C and 1.62 V the
# ring ran at 95 kHz at 0.5 V, and no pair of levels bracketed 200 kHz
# while that level counted as stopped.
proc fll::ring_rate {edges} {
    if {[llength $edges] >= 4} {
        return [mean_frequency $edges [lindex $edges 1] [lindex $edges end]]
    }
    if {[llength $edges] == 3} {
        return [mean_frequency $edges [lindex $edges 0] [lindex $edges end]]
    }
    return ""
}

# Control level for a frequency between the two points that bracket it
#
# The degenerated V-to-I makes the ring's frequency nearly linear in its
# control level, so the frequency itself is fitted through the bracketing
# pair and the next point outside it where there is one, and the level is
# found by bisection inside the bracket.
proc fll::interpolate_level {points target} {
    set levels {}
    set frequencies {}
    foreach {level frequency} $points {
        lappend levels $level
        lappend frequencies $frequency
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $frequencies [expr {$index - 1}]] < $target && [lindex $frequencies $index] >= $target} {
            break
        }
    }
    if {$index >= [llength $levels]} {
        error "no two control levels bracket [format %g $target] kHz: [join $points { }]"
    }
    set chosen [list [expr {$index - 1}] $index]
    if {$index + 1 < [llength $levels]} {
        lappend chosen [expr {$index + 1}]
    } elseif {$index >= 2} {
        lappend chosen [expr {$index - 2}]
    }
    set low [lindex $levels [expr {$index - 1}]]
    set high [lindex $levels $index]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lagrange $levels $frequencies $chosen $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Polynomial through the chosen points of two lists, evaluated at x
proc fll::lagrange {xs ys chosen x} {
    set sum 0.0
    foreach i $chosen {
        set term [lindex $ys $i]
        foreach j $chosen {
            if {$j != $i} {
                set term [expr {$term * ($x - [lindex $xs $j]) / ([lindex $xs $i] - [lindex $xs $j])}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Spread of the periods in a window, rms, as a share of their mean in percent
proc fll::period_spread {edges periods} {
    if {[llength $edges] < $periods + 1} {
        error "[expr {[llength $edges] - 1}] clock periods, fewer than the $periods asked for"
    }
    set window [lrange $edges end-$periods end]
    set lengths {}
    for {set index 1} {$index <= $periods} {incr index} {
        lappend lengths [expr {[lindex $window $index] - [lindex $window [expr {$index - 1}]]}]
    }
    set mean [expr {([lindex $window end] - [lindex $window 0]) / $periods}]
    set sum 0.0
    foreach length $lengths {
        set sum [expr {$sum + ($length - $mean) ** 2}]
    }
    return [expr {100.0 * sqrt($sum / $periods) / $mean}]
}

# Scatter of the periods in a window about a straight line, rms, in percent
#
# A loop still settling lengthens or shortens its periods steadily, which
# must not widen the noise allowance of the lock test, so the line's slope
# is taken out first.
proc fll::period_scatter {edges periods} {
    if {[llength $edges] < $periods + 1 || $periods < 3} {
        error "[expr {[llength $edges] - 1}] clock periods, fewer than the $periods asked for or than three"
    }
    set window [lrange $edges end-$periods end]
    set lengths {}
    for {set index 1} {$index <= $periods} {incr index} {
        lappend lengths [expr {[lindex $window $index] - [lindex $window [expr {$index - 1}]]}]
    }
    set middle [expr {($periods - 1) / 2.0}]
    set mean [expr {([lindex $window end] - [lindex $window 0]) / $periods}]
    set moment 0.0
    set spread 0.0
    for {set index 0} {$index < $periods} {incr index} {
        set moment [expr {$moment + ($index - $middle) * [lindex $lengths $index]}]
        set spread [expr {$spread + ($index - $middle) ** 2}]
    }
    set slope [expr {$moment / $spread}]
    set sum 0.0
    for {set index 0} {$index < $periods} {incr index} {
        set residual [expr {[lindex $lengths $index] - $mean - $slope * ($index - $middle)}]
        set sum [expr {$sum + $residual ** 2}]
    }
    return [expr {100.0 * sqrt($sum / $periods) / $mean}]
}

# Predict the lock frequency at code 32 from the branch alone
#
# fll_bias feeds fll_branch and the curvature correction into S, and
# fll_clockgen clocks the branch from a 200 kHz source with 5 ns edges
# through 1 kOhm and two inverters of the ring's output size, because at ff
# and 1.98 V the divider passed every edge of the source alone. Branch B's current and the
# correction flow through the switched capacitor, so V_S scales as 1/f and
# one clock gives the lock frequency f (V_L + e) / V_L, where e = VB - VA once S
# has settled and V_L = I (R_H - R_G) = V_S - e is the level of S at lock,
# read in the last window. S settles in about twelve periods, so e is
# extrapolated from three windows. S starts at the R_H tap, which lies within
# a few percent of its lock level at every corner. The run starts from its
# operating point, because internal nodes of the bias started at zero take
# longer than the run to settle, with the bias lines held at the start
# point's levels, because at -40 C the bias core has a second operating
# point with almost no current; a prediction with VA under 30 mV fails. A
# known code is simulated as it is, so that e stays small. Note that the
# divider missed edges when the same clock came with 50 ns edges through
# 10 kOhm. Returns the lock frequency at the code, V_S at lock and V_A.
proc fll::predict {temp vdd start {periods 24} {code 32}} {
    set directory [setting DIR]
    set name predict_[string map {- m . p} $temp]_[string map {. p} $vdd]_$code
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set clock_khz 100.0
    set period [expr {1e-3 / $clock_khz}]
    set half [expr {$period / 4.0}]
    set pins [lmap bit {0 1 2 3 4 5} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}]
    set lines [list "fll branch prediction" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        "vsupply vdd 0 $vdd" \
        "xbias vdd 0 vbp vbpc vbn vbnc fll_bias" \
        "xbranch vdd 0 vbp vbpc ph1 ph2 [join $pins] va vb s tap fll_branch" \
        [curvature_line] \
        "vring ring_drive 0 pulse(0 $vdd 1u 5n 5n [format %.6g [expr {$half - 5e-9}]] [format %.6g [expr {2.0 * $half}]])" \
        "rring ring_drive ring_in 1k" \
        "xbuffer_p ring_mid ring_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xbuffer_n ring_mid ring_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xdriver_p rclk ring_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xdriver_n rclk ring_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "cw_rclk rclk 0 10f" \
        "xclock vdd 0 rclk ph1 ph2 clk fll_clockgen" \
        "cload clk 0 50f" \
        "cinputs va vb 0.2p" \
        ".ic v(s)=[dict get $start xdut.tap]"]
    foreach node {vbp vbpc vbn vbnc} {
        lappend lines ".ic v($node)=[dict get $start xdut.$node]"
    }
    lappend lines ".control" "set num_threads=1" "option temp=$temp" {*}[solver_lines] \
        "save va vb s" \
        "tran 50n [format %.6g [expr {$periods * $period}]] 0 100n" \
        "let difference = v(vb) - v(va)"
    set quarter [expr {$periods / 4}]
    foreach {window from to} [list 1 $quarter [expr {2 * $quarter}] 2 [expr {2 * $quarter}] [expr {3 * $quarter}] \
            3 [expr {3 * $quarter}] $periods] {
        lappend lines "meas tran error$window avg difference from=[format %.6g [expr {$from * $period}]] to=[format %.6g [expr {$to * $period}]]"
    }
    set from [format %.6g [expr {3 * $quarter * $period}]]
    set to [format %.6g [expr {$periods * $period}]]
    lappend lines "meas tran switched avg v(s) from=$from to=$to" \
        "meas tran branch_a avg v(va) from=$from to=$to" ".endc" ".end"
    say "predicting the lock from the branch at [format %g $temp] C, [format %g $vdd] V"
    run_deck $deck $lines
    set figures [read_figures $log {error1 error2 error3 switched branch_a}]
    dict with figures {}
    if {$branch_a < 0.03} {
        error "the bias is off in the branch prediction: VA sits at [format %.1f [expr {1e3 * $branch_a}]] mV"
    }
    set error [extrapolate $error1 $error2 $error3]
    set level [expr {$switched - $error3}]
    set lock [expr {$clock_khz * ($level + $error) / $level}]
    say "branch: VB - VA settles to [format %.2f [expr {1e3 * $error}]] mV, V_S at lock [format %.1f [expr {1e3 * $level}]] mV, lock near [format %.2f $lock] kHz at code $code"
    return [list $lock $level $branch_a]
}

# Final value of a geometric settling from three equally spaced means
proc fll::extrapolate {first second third} {
    set curvature [expr {($third - $second) - ($second - $first)}]
    if {abs($curvature) < 1e-12 || ($third - $second) / ($second - $first + 1e-30) <= 0} {
        return $third
    }
    return [expr {$third - ($third - $second) * ($third - $second) / $curvature}]
}

# A start near lock at a temperature and supply
#
# The run starts from its operating point with the bias lines at the start
# point's levels, VA and VB held equal, the integrator where the ring alone
# runs at 200 kHz, and S where it would be at lock at the start of the clock
# phase that is on at the operating point, because S ripples by about 9% of
# its level through a period. Held equal, the branches put no error on the
# amplifier, whose output current would otherwise shift VCTRL through the
# zero resistor. Without a code, the code comes from a prediction at code
# 32, and a settled prediction at the chosen code gives the level of S and
# may move the code once more, because a large VB - VA at code 32 moved that
# level by up to 2% at ss_cold. Returns the options of such a run, the predicted lock frequency
# and the code.
proc fll::near_lock {temp vdd {periods 24} {code ""} {calibration {scale 1.0 shift 0.0}}} {
    variable settled_periods
    set start [start_point $temp $vdd]
    if {$code eq ""} {
        lassign [predict $temp $vdd $start $periods] lock
        set code [nearest_code $lock 32]
        lassign [predict $temp $vdd $start $settled_periods $code] lock switched branch
        set next [nearest_code $lock $code]
        if {$next != $code} {
            say "the prediction at code $code points to code $next"
            set code $next
            lassign [predict $temp $vdd $start $settled_periods $code] lock switched branch
        }
    } else {
        lassign [predict $temp $vdd $start $periods $code] lock switched branch
    }
    set control [control_level $temp $vdd]
    set level [expr {$switched * [dict get $calibration scale]}]
    set drive [expr {$control + [dict get $calibration shift]}]
    set state [dict create xdut.s $level xdut.int $drive xdut.vctrl $drive \
        xdut.va $branch xdut.vb $branch]
    set state [dict merge $state [dict filter $start key xdut.vb*]]
    set options [list -temp $temp -vdd $vdd -state $state]

    # S for the phase that the loop's own operating point starts in
    set phase [simulate phase_[string map {- m . p} $temp]_[string map {. p} $vdd] -code $code -probe 1 {*}$options]
    dict set state xdut.s [fll::bank::start_level $level $code $phase]
    say "the loop starts in PH$phase, S at [format %.1f [expr {1e3 * [dict get $state xdut.s]}]] mV, VCTRL at [format %.1f [expr {1e3 * $drive}]] mV"
    return [list [list -temp $temp -vdd $vdd -state $state] $lock $code $switched $control]
}

# Correction of later starts from the bench's own locked run at 27 C
#
# The branch prediction leaves out the amplifier's offset and the loads of
# the whole loop, and the ring alone runs at another control level than in
# the loop. A locked run shows both at 27 C, so later starts of the same
# bench scale the predicted S and shift the ring's level by what that run
# found. A correction outside 10% or 50 mV is not applied, because it
# points at a run that went wrong rather than at the prediction.
proc fll::calibration {level control s_mean vctrl_mean} {
    set scale [expr {$s_mean / $level}]
    set shift [expr {$vctrl_mean - $control}]
    if {abs($scale - 1.0) > 0.1 || abs($shift) > 0.05} {
        say "no start correction from the locked run: S [format %.4f $scale] times, VCTRL [format %+.1f [expr {1e3 * $shift}]] mV"
        return [dict create scale 1.0 shift 0.0]
    }
    say "later starts: S [format %.4f $scale] times the prediction, VCTRL [format %+.1f [expr {1e3 * $shift}]] mV from the ring alone"
    return [dict create scale $scale shift $shift]
}

# Trim at 27 C: predict the code from the branch, run the loop there, and
# correct once if it misses by more than half a step
proc fll::trim {args} {
    variable settle_first
    variable settle_warm
    set vdd [setting VDD]
    if {[dict exists $args -vdd]} {
        set vdd [dict get $args -vdd]
    }
    lassign [near_lock 27 $vdd] start lock code level control
    set run [locked_run trim_$code -code $code -settle $settle_first {*}$start {*}$args]
    set frequency [dict get $run frequency]
    say "code $code runs at [format %.3f $frequency] kHz"

    set next [nearest_code $frequency $code]
    if {$next != $code && abs($frequency / $::fll::target_khz - 1.0) > 0.005} {
        set code $next
        set run [locked_run trim_$code -code $code -temp 27 -vdd $vdd -settle $settle_warm \
            -state [dict get $run state] {*}$args]
        set frequency [dict get $run frequency]
        say "code $code runs at [format %.3f $frequency] kHz"
    }
    set figures [dict get $run figures]
    set correction [calibration $level $control [dict get $figures s_mean] [dict get $figures vctrl_mean]]
    return [dict create code $code frequency $frequency run $run calibration $correction]
}
