# fll_ota layout

drc off
snap internal
cellname rename (UNNAMED) fll_ota
set segments {}
set devcells [dict create]

# Snap a length to the 5 nm grid and give it in microns
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon_at {x y} {
    square li $x $y 0.085
    square metal1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1_at {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2_at {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3_at {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

# Record a horizontal wire that trunks of its net may tap
proc segment {net layer x1 x2 y1 y2 {strips {}}} {
    lappend ::segments [list $net $layer $x1 $x2 $y1 $y2 $strips]
}

# Place one kit device cell with its origin at x y, generating each size once
proc place {device x y params} {
    set key "$device $params"
    if {![dict exists $::devcells $key]} {
        box 0 0 0 0
        magic::gencell sky130::$device scratch {*}$params
        dict set ::devcells $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    box 0 0 0 0
    getcell [dict get $::devcells $key] child 0 0 parent [um $x] [um $y]
}

# Draw a MOS unit centred on its diffusion, sources down to a bus below and
# drains up to a bus above, gates joined by a local-interconnect bar on top
proc mos {kind x yc w l nf snet dnet gnet {sspan {}} {dspan {}} {gspan {}}} {
    set pitch [expr {$l + 0.29}]
    set h [expr {$w / 2.0}]
    if {$kind eq "pfet"} {
        set offset 0.18
        set gate 0.235
    } else {
        set offset 0.155
        set gate 0.19
    }
    place sky130_fd_pr__${kind}_01v8 $x [expr {$yc + $offset}] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0]

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
    }
    set left [expr {[lindex $strips 0] - 0.115}]
    set right [expr {[lindex $strips end] + 0.115}]
    set sbot [expr {$yc - $h - 0.77}]
    set dtop [expr {$yc + $h + 1.12}]
    set k 0
    foreach xs $strips {
        if {$k % 2 == 0} {
            rect metal1 [expr {$xs - 0.115}] $sbot [expr {$xs + 0.115}] [expr {$yc - $h}]
        } else {
            rect metal1 [expr {$xs - 0.115}] [expr {$yc + $h}] [expr {$xs + 0.115}] $dtop
        }
        incr k
    }

    foreach {net span y1 y2} [list $snet $sspan $sbot [expr {$sbot + 0.32}] \
                                   $dnet $dspan [expr {$dtop - 0.32}] $dtop] {
        set x1 $left
        set x2 $right
        if {$span ne {}} {
            set x1 [expr {min($x1, [lindex $span 0])}]
            set x2 [expr {max($x2, [lindex $span 1])}]
        }
        rect metal1 $x1 $y1 $x2 $y2
        segment $net metal1 $x1 $x2 $y1 $y2
    }

    set x1 [expr {[lindex $strips 0] + 0.145}]
    set x2 [expr {[lindex $strips end] - 0.145}]
    if {$gspan ne {}} {
        set x1 [expr {min($x1, [lindex $gspan 0])}]
        set x2 [expr {max($x2, [lindex $gspan 1])}]
    }
    set g1 [expr {$yc + $h + $gate}]
    rect li $x1 $g1 $x2 [expr {$g1 + 0.17}]
    segment $gnet li $x1 $x2 $g1 [expr {$g1 + 0.17}] $strips
}

# Draw a substrate or well tap strip, 0.53 um wide, along x or y
proc tap {type x1 y1 x2 y2 {net {}}} {
    if {$type eq "psd"} {set contact psc} else {set contact nsc}
    rect $type $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.18}] [expr {$ym - 0.085}] [expr {$x2 - 0.18}] [expr {$ym + 0.085}]
        rect li [expr {$x1 + 0.1}] [expr {$ym - 0.085}] [expr {$x2 - 0.1}] [expr {$ym + 0.085}]
        if {$net ne {}} {
            segment $net li $x1 $x2 [expr {$ym - 0.085}] [expr {$ym + 0.085}]
        }
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.18}] [expr {$xm + 0.085}] [expr {$y2 - 0.18}]
        rect li [expr {$xm - 0.085}] [expr {$y1 + 0.1}] [expr {$xm + 0.085}] [expr {$y2 - 0.1}]
    }
}

proc ring {type x1 y1 x2 y2 net} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.53}] $net
    tap $type $x1 [expr {$y2 - 0.53}] $x2 $y2 $net
    tap $type $x1 $y1 [expr {$x1 + 0.53}] $y2
    tap $type [expr {$x2 - 0.53}] $y1 $x2 $y2
}

# Run a vertical metal2 trunk and tap every recorded wire of its net that it crosses
proc trunk {net x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    set done {}
    foreach seg $::segments {
        lassign $seg segnet layer x1 x2 sy1 sy2 strips
        set ym [expr {($sy1 + $sy2) / 2.0}]
        if {$segnet ne $net || $x < $x1 + 0.2 || $x > $x2 - 0.2} continue
        if {$ym < $y1 - 0.01 || $ym > $y2 + 0.01} continue
        if {[lsearch $done $ym] >= 0} continue
        lappend done $ym
        if {$layer eq "li"} {
            foreach other $::segments {
                lassign $other - - - - oy1 oy2 ostrips
                if {abs(($oy1 + $oy2) / 2.0 - $ym) > 0.01} continue
                foreach xs $ostrips {
                    if {abs($xs - $x) < 0.45} {
                        error "trunk $net at x $x taps a gate next to a strip at $xs"
                    }
                }
            }
            mcon_at $x $ym
        }
        via1_at $x $ym
    }
}

# Join trunks of one net along a channel
proc hlink {net y x1 x2} {
    set x1 [expr {$x1 - 0.3}]
    set x2 [expr {$x2 + 0.3}]
    rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    segment $net metal1 $x1 $x2 [expr {$y - 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

puts "fll_ota: nmos array"

# fold sinks, stacks a1-a2 and b1-b2, common centroid in two columns
set left 75.0
set right 220.0
set pattern {{a1 b1} {b1 a1} {a2 b2} {b2 a2}}
set nets {a1 {VSS fa1} b1 {VSS fb1} a2 {fa1 fa} b2 {fb1 fb} dummy {VSS VSS}}
for {set row 0} {$row < 14} {incr row} {
    set yc [expr {5.0 + 3.1 * $row + 1.1 * ($row > 4) + 1.1 * ($row > 9)}]
    if {$row == 0 || $row == 13} {
        set pair {dummy dummy}
    } else {
        set pair [lindex $pattern [expr {($row - 1) % 4}]]
    }
    foreach side [list $left $right] unit $pair {
        lassign [dict get $nets $unit] snet dnet
        set gnet [expr {$unit eq "dummy" ? "VSS" : "sink"}]
        mos nfet $side $yc 1 20 7 $snet $dnet $gnet
    }
}

# Keep every n diffusion within 15 um of a substrate tap
tap psd 1.5 19.45 294.03 19.98 VSS
tap psd 1.5 36.05 294.03 36.58 VSS

# sink diode and tail feed stacks
mos nfet $left 50.6 1 20 5 VSS sinkmid sink {6 30}
mos nfet $left 53.7 1 20 5 sinkmid sink sink
mos nfet $right 50.6 1 20 5 VSS tailfeedmid sink
mos nfet $right 53.7 1 20 5 tailfeedmid tail sink

# folding cascodes and start-up ties
mos nfet 64 56.8 1 2 5 fa xa VBNC {} {} {58 118}
mos nfet 112 56.8 1 2 5 fb OUT VBNC
mos nfet 229 56.8 0.42 1 1 VBP tail START {222 236} {222 236} {222 256}
mos nfet 246 56.8 0.42 1 1 VBN sink START {238 256} {238 256} {238 256}

ring psd 1.5 0 294.03 60.53 VSS

puts "fll_ota: pmos array"

rect nwell -12 67 307 106.1
ring nsd -11.5 67.5 306.5 105.63 VDD

# cascodes of the top mirror and the feed
mos pfet 68 70 1 2 5 pa xa VBPC {} {} {62 154}
mos pfet 114 70 1 2 5 pb OUT VBPC
mos pfet 150 70 1 2 3 feedmid sink VBPC

# top mirror, ABBA with end dummies
mos pfet 48.5 82.7 20 20 1 VDD VDD VDD {38 257}
foreach x {81.5 125.5 169.5 213.5} drain {pa pb pb pa} {
    mos pfet $x 82.7 20 20 2 VDD $drain xa {38 257} {} {61 234}
}
mos pfet 246.5 82.7 20 20 1 VDD VDD VDD {38 257}

# Keep the top mirror within 15 um of a well tap
tap nsd -11.5 94.24 306.5 94.77 VDD

# tail halves around the tail diode and the feed, with a dummy row
set columns {21.5 84.5 147.5 210.5 273.5}
foreach x $columns drain {sb sa tail sa sb} {
    mos pfet $x 96.4 1 20 3 VDD $drain tail {-10 305} {} {-10 305}
}
foreach x $columns drain {sb sa feedmid sa sb} gate {tail tail VBP tail tail} {
    set span {}
    if {$x < 100} {set span {-10 115}}
    if {$x > 200} {set span {179 305}}
    mos pfet $x 99.7 1 20 3 VDD $drain $gate {-10 305} {} $span
}
foreach x $columns {
    mos pfet $x 103.0 1 20 3 VDD VDD VDD {-10 305} {-10 305} {-10 305}
}

puts "fll_ota: input pair"

# input pair, each unit in its own well tied to its source, ABBA with end dummies
foreach x {32.5 78.5 124.5 170.5 216.5 262.5} source {VDD sa sb sb sa VDD} \
        drain {VDD fa fb fb fa VDD} gate {VDD INP INN INN INP VDD} {
    rect nwell [expr {$x - 22.25}] 111.45 [expr {$x + 22.25}] 125.55
    ring nsd [expr {$x - 22.03}] 111.67 [expr {$x + 22.03}] 125.33 $source
    mos pfet $x 118.3 10 20 2 $source $drain $gate
}

puts "fll_ota: resistors"

# Every resistor finger sits on one 0.83 um pitch: a dummy, the two
# degeneration halves, a dummy, then the two halves of R_Z
set rx0 312.5
set rpitch 0.83
proc finger_x {i} {
    return [expr {$::rx0 + $::rpitch * $i}]
}

# Contact a snake's head to metal1
# The generator draws the heads of a folded resistor in local interconnect only.
proc head {i y1 y2} {
    set x [finger_x $i]
    rect metal1 [expr {$x - 0.125}] [expr {$y1 + 0.05}] [expr {$x + 0.125}] [expr {$y2 - 0.05}]
    for {set k 0} {$k < 5} {incr k} {
        square mcon $x [expr {$y1 + 0.25 + 0.36 * $k}] 0.085
    }
}

# Join the heads of two neighbouring fingers in local interconnect
proc bridge {i y1 y2} {
    rect li [expr {[finger_x $i] - 0.175}] $y1 [expr {[finger_x [expr {$i + 1}]] + 0.175}] $y2
}

ring psd 309.5 0 470.03 128.5 VSS
tap psd 1.5 0 470.03 0.53 VSS

# zero resistor, two snakes side by side with their heads at the bottom
# Magic extracts a snake of n fingers of length L as n (L + 0.13) - 4.29 um,
# so 74 fingers of 121.55 um give 9000.03 um.
set zfingers 74
set zlength 121.55
set zbot 2.0
set zhead [expr {$zbot + 2.16}]
set zlink [expr {$zbot + 1.08}]
set z1 38
set z2 [expr {$z1 + $zfingers}]
set zlast [expr {$z2 + $zfingers - 1}]
foreach first [list $z1 $z2] {
    place sky130_fd_pr__res_high_po_0p35 [expr {[finger_x $first] + ($zfingers - 1) * $rpitch / 2.0}] \
        [expr {$zbot + $zlength / 2.0}] [list w 0.35 l $zlength nx $zfingers snake 1 guard 0]
}
bridge [expr {$z2 - 1}] $zbot $zhead
head $z1 $zbot $zhead
head $zlast $zbot $zhead
rect metal1 311.0 [expr {$zlink - 0.16}] [expr {[finger_x $z1] + 0.125}] [expr {$zlink + 0.16}]
segment OUT metal1 311.0 [expr {[finger_x $z1] + 0.125}] [expr {$zlink - 0.16}] [expr {$zlink + 0.16}]
rect metal1 [expr {[finger_x $zlast] - 0.125}] [expr {$zlink - 0.16}] 468.3 [expr {$zlink + 0.16}]
segment INT metal1 [expr {[finger_x $zlast] - 0.125}] 468.3 [expr {$zlink - 0.16}] [expr {$zlink + 0.16}]

# degeneration, two snakes side by side, heads at the bottom
# Eighteen fingers of 119.55 um give 2149.95 um, the nearest to 2150 um that an
# even count reaches on the 10 nm grid. The snakes stay upright, because Magic's
# GDS output leaves a notch in RPM between two neighbouring snakes turned over.
set dfingers 18
set dlength 119.55
set dtop 125.55
set dbot [expr {$dtop - $dlength}]
set dhead [expr {$dbot + 2.16}]
set dc [expr {$dtop - $dlength / 2.0}]
foreach first {1 19} {
    place sky130_fd_pr__res_high_po_0p35 [expr {[finger_x $first] + ($dfingers - 1) * $rpitch / 2.0}] $dc \
        [list w 0.35 l $dlength nx $dfingers snake 1 guard 0]
}
bridge 18 $dbot $dhead
head 1 $dbot $dhead
head 36 $dbot $dhead

# Flank the degeneration with straight dummies of the same extent, tied to the guard ring
foreach i {0 37} {
    set x [finger_x $i]
    place sky130_fd_pr__res_high_po_0p35 $x $dc [list w 0.35 l [expr {$dlength - 4.16}] nx 1 snake 0 guard 0]
    rect li [expr {$x - 0.175}] 0.18 [expr {$x + 0.175}] [expr {$dbot + 0.1}]
    rect li [expr {$x - 0.175}] [expr {$dtop - 0.1}] [expr {$x + 0.175}] 128.32
}

# Bring the outer ends to the pair's source lines
hlink sa 108.0 88 [finger_x 1]
hlink sb 109.1 280 [finger_x 36]
rect metal1 [expr {[finger_x 1] - 0.125}] [expr {$dhead - 1.0}] [expr {[finger_x 1] + 0.125}] 108.0
rect metal1 [expr {[finger_x 36] - 0.125}] [expr {$dhead - 1.0}] [expr {[finger_x 36] + 0.125}] 109.1

puts "fll_ota: capacitors"

# C_INT and the ripple capacitor over the zero resistor in two rows, bottom plates on one metal3 sheet
set rowa 45.0
set rowb 75.0
place sky130_fd_pr__cap_mim_m3_1 374.0 $rowa {w 18 l 18}
foreach {x y} [list 400.0 $rowa 428.0 $rowa 372.0 $rowb 400.0 $rowb 428.0 $rowb] {
    place sky130_fd_pr__cap_mim_m3_1 $x $y {w 25.5 l 25.5}
    rect metal4 [expr {$x - 13.285}] [expr {$y + 12.0}] [expr {$x + 11.825}] [expr {$y + 14.8}]
}
rect metal3 358.32 [expr {$rowa - 12.95}] 441.68 [expr {$rowb + 12.95}]

# Join the top plates of both rows and drop INT to its trunk
rect metal4 [expr {400.0 - 13.285}] [expr {$rowa + 13.8}] 468.4 [expr {$rowa + 14.8}]
rect metal4 [expr {372.0 - 13.285}] [expr {$rowb + 13.8}] 443.2 [expr {$rowb + 14.8}]
rect metal4 442.2 [expr {$rowa + 13.8}] 443.2 [expr {$rowb + 14.8}]
via3_at 468.0 [expr {$rowa + 14.3}]
via2_at 468.0 [expr {$rowa + 14.3}]

# Take the ripple plate to the OUT trunk and the sheet to a VSS trunk
rect metal4 311.3 [expr {$rowa - 0.5}] 374.0 [expr {$rowa + 0.5}]
via3_at 311.5 $rowa
via2_at 311.5 $rowa
via2_at 360.0 [expr {$rowa - 12.0}]

puts "fll_ota: channels"

# bottom channel, inner nodes of the sink stacks
hlink fa1 1.5 10 285
hlink fb1 2.5 12 287

# channel between the nmos and pmos arrays
hlink OUT 61.0 112 311.5
hlink sink 61.9 30 240
hlink pa 62.8 71 196
hlink pb 63.7 117 186
hlink VBP 64.6 160.5 233
hlink fa 65.5 59.4 205
hlink fb 66.4 107.42 175

# channel below the input pair
hlink sb 106.9 25 280

# channel above the input pair
hlink INP 127.0 68 227
hlink INN 128.0 116 180

puts "fll_ota: trunks"

trunk VSS 8 0 60.53
trunk VSS 260.6 0 60.53
trunk VSS 360.0 0 [expr {$rowa - 12.0}]
trunk fa1 10 1.5 50
trunk fb1 12 2.5 50
trunk fa1 285 1.5 50
trunk fb1 287 2.5 50
trunk sink 30 5 61.9
trunk sink 240 5 61.9
trunk sink 147.7 61.9 72
trunk sinkmid 100 50 56
trunk tailfeedmid 180 50 56
trunk fa 59.4 5 125
trunk fa 205 5 125
trunk fb 107.42 5 125
trunk fb 175 5 125
trunk VBNC 61.7 57 58
trunk xa 66.29 56 94
trunk OUT 112 56 72
trunk OUT 311.5 $zlink 61.0
trunk tail 226 54 101.5
trunk tail 42 96 101.5
trunk tail 128 96.5 98.5
trunk START 224 57 58
trunk VBP 233 55.5 64.6
trunk VBP 160.5 64.6 101.5
trunk VBN 252 55.5 57
trunk pa 71 62.8 94
trunk pa 196 62.8 94
trunk pb 117 63.7 94
trunk pb 186 63.7 94
trunk VBPC 90 70.5 71
trunk feedmid 152.29 68 102
trunk VDD 45 67.5 125
trunk VDD 250 67.5 125
trunk sa 88 96 113
trunk sa 219 96 113
trunk sb 25 96 106.9
trunk sb 280 96 109.1
trunk sb 130 106.9 113
trunk sb 165 106.9 113
trunk INP 68 123 127
trunk INP 227 123 127
trunk INN 116 123 128
trunk INN 180 123 128
trunk INT 468.0 $zlink [expr {$rowa + 14.3}]

puts "fll_ota: ports"

pin VDD metal2 45 110
pin VSS metal2 8 30
pin VBP metal2 160.5 80
pin VBPC metal2 90 70.75
pin VBN metal2 252 56.5
pin VBNC metal2 61.7 57.5
pin INP metal1 150 127
pin INN metal1 150 128
pin OUT metal2 311.5 30
pin INT metal4 420 [expr {$rowa + 14.3}]
pin START metal2 224 57.5

puts "fll_ota: writing"

file mkdir build/layout
select top cell
gds write build/layout/fll_ota.gds

# Render a small picture of the cell with KLayout
puts "fll_ota: picture"
set picture [open build/layout/fll_ota_png.py w]
puts $picture {import pya
view = pya.LayoutView()
view.load_layout("build/layout/fll_ota.gds", True)
view.max_hier()
view.zoom_fit()
view.save_image("doc/fll_ota_layout.png", 960, 400)
}
close $picture
exec klayout -zz -r build/layout/fll_ota_png.py
quit -noprompt
