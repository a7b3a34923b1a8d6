# fll drawn-cell extraction
#
# Run by Magic with the environment variable CELL set. Writes
# build/merged/CELL.spice, the capacitance-only netlist that the loop
# benches simulate. Magic's own extraction keeps every finger as a device of
# its own, which made the loop about 3.5 times slower with the amplifier
# alone, so parallel fingers are merged here into one device of the
# schematic's form (total width and nf), and shorted dummies are dropped.
# The netlist goes to build/merged, because signoff's own extraction
# writes build/extracted.

set cell $::env(CELL)
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build merged work_$cell]
file mkdir $work
cd $work

# extract the flattened cell
gds read [file join $root build layout $cell.gds]
load $cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.magic.spice

# take the port order from the schematic
set handle [open [file join $root spice $cell.spice]]
set ports {}
foreach line [split [read $handle] \n] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> list]} {
        set ports $list
        break
    }
}
close $handle
if {[llength $ports] == 0} {
    puts stderr "no .subckt $cell in spice/$cell.spice"
    exit 1
}

# join continuation lines of Magic's netlist
set handle [open $cell.magic.spice]
set lines {}
foreach line [split [read $handle] \n] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

# merge parallel fingers into devices of the schematic's form
# Magic gives each node's whole diffusion area to one of its devices, so the
# areas are summed by node and handed to the merged device's drain and source.
set body {}
set groups [dict create]
set order {}
set dropped 0
foreach line $lines {
    set line [string map {# {}} $line]
    if {![regexp {^[XxCcRr]} $line]} {
        continue
    }
    set words [split [regsub -all {\s+} [string trim $line] " "] " "]
    if {!([regexp {^[Xx]} $line] && [string match *fet* [lindex $words 5]])} {
        lappend body [join $words " "]
        continue
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        incr dropped
        continue
    }
    set values [dict create nf 1 m 1 ad 0 as 0 pd 0 ps 0]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set values [string tolower $key] $value
    }
    if {[dict get $values m] != 1} {
        puts stderr "$cell: device with a multiple: $line"
        exit 1
    }
    set finger [expr {[dict get $values w] / [dict get $values nf]}]
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk $ends [dict get $values l] [format %.4f $finger]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create name [lindex $words 0] drain [lindex $ends 0] \
            source [lindex $ends 1] w 0 nf 0 area {} perimeter {}]
    }
    set group [dict get $groups $key]
    dict set group w [expr {[dict get $group w] + [dict get $values w]}]
    dict set group nf [expr {[dict get $group nf] + [dict get $values nf]}]
    foreach {node area perimeter} [list $drain ad pd $source as ps] {
        foreach {field value} [list area [dict get $values $area] perimeter [dict get $values $perimeter]] {
            set sums [dict get $group $field]
            if {[dict exists $sums $node]} {
                set value [expr {[dict get $sums $node] + $value}]
            }
            dict set sums $node $value
            dict set group $field $sums
        }
    }
    dict set groups $key $group
}
set merged 0
foreach key $order {
    set group [dict get $groups $key]
    lassign $key model gate bulk ends length
    set drain [dict get $group drain]
    set source [dict get $group source]
    if {[dict get $group nf] > 1} {
        incr merged
    }
    set area [dict get $group area]
    set perimeter [dict get $group perimeter]
    if {$drain eq $source} {
        set ad [dict get $area $drain]
        set pd [dict get $perimeter $drain]
        set as 0
        set ps 0
    } else {
        set ad [dict get $area $drain]
        set pd [dict get $perimeter $drain]
        set as [dict get $area $source]
        set ps [dict get $perimeter $source]
    }
    lappend body [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [dict get $group name] $drain $gate $source $bulk $model [dict get $group w] $length \
        [dict get $group nf] $ad $as $pd $ps]
}

# refuse a netlist without transistors, such as one from a GDS that Magic could not read
if {[llength $order] == 0} {
    puts stderr "$cell: Magic's netlist holds no transistor"
    exit 1
}

# write the subcircuit
set output [open [file join $root build merged $cell.spice] w]
puts $output "* $cell, extracted by layout/extract.tcl from build/layout/$cell.gds"
puts $output ".subckt $cell $ports"
puts $output [join $body \n]
puts $output ".ends $cell"
close $output
puts "$cell: [llength $body] elements, $merged merged devices, $dropped shorted dummies dropped"
quit -noprompt
