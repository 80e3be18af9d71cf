# ----------------------------------------------------------------------------
# core.tcl  second-stage folder core drawn from the kit generators
# ----------------------------------------------------------------------------

# ============================================================================
# Sizes
# ============================================================================
# These follow cells/tdp.spice, amp.spice, follower.spice and interp.spice and
# must be changed with them, or LVS fails.

set tdp_w            10.0
set tdp_l            1.0
set tdp_units        2
set rd_w             2.85
set rd_l             64.5
set rt_w             2.85
set rt_l             80.0
set rd_segments      2
set rt_segments      2

set amp_w            12.0
set amp_l            0.5
set amp_units        2
set amp_load_w       1.41
set amp_load_l       24.6
set amp_tail_w       1.41
set amp_tail_l       10.8

set follower_units   16
set follower_unit_w  3.0
set follower_l       0.5
set sink_unit_w      4.0
set sink_l           1.0

# Links are 0.52 um rather than the generator's 0.50 um minimum, because the
# generator draws the body 0.16 um short and Magic's P+ poly.1a rule then
# fails below 0.51 um.
set ring_w           1.41
set ring_outer_l     3.88
set ring_inner_l     2.39
set link_l           0.52
set cm_w             0.69
set cm_l             41.4

# ============================================================================
# Drawing rules of this script
# ============================================================================

set track_pitch      0.8
set track_width      0.3
set stub_width       0.3
set column_pitch     1.2
set channel_margin   1.0
set mos_gap          0.6
set res_gap          1.0
set block_gap        3.0

# Generator offsets, from the drawn cells: a device with its gate contact on
# one side only sits 0.155 um off the cell origin, and the guard ring centre
# line lies 0.265 um inside the cell box.
set mos_shift        0.155
set pad_near         0.16
set pad_far          0.39
set ring_inset       0.265
set res_head         1.04

load core -silent
tech unlock *

# The old GDS goes first, so a script error leaves no layout behind and
# the build fails, since magic itself exits 0 on a Tcl error.
set gds_path build/layout/core.gds
file delete -force $gds_path

# ============================================================================
# Helpers
# ============================================================================

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

# Nothing is painted while dry is set, so a first pass can count tracks.
set dry 0

proc paint_rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} return
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1_at {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2_at {x y} {
    set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc mcon_at {x y} {
    global dry
    if {$dry} return
    set_box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

# Generated cells are made once for each set of parameters.
array set generated {}
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $generated($key)
}

proc cell_box {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    set values [box values]
    delete
    return [lmap value $values {expr {$value * 0.005}}]
}

proc resistor_cell {w l} {
    set name [string map {. p} [format %.2f $w]]
    return [generate sky130_fd_pr__res_high_po_$name w $w l $l m 1 nx 1 guard 0]
}

proc mos_cell {model w l nf} {
    return [generate $model w $w l $l nf $nf m 1 guard 1 topc 1 botc 0]
}

# ============================================================================
# Placement records
# ============================================================================
# A row holds elements left to right. Each element leaves terminals: an
# x position, the y where its stub starts, up or down, the net and the stub
# width. Every terminal is wired straight up or down to its net's track in
# the channel on that side.

array set row_elements {}

proc row_add {row element} {
    global row_elements
    lappend row_elements($row) $element
}

proc mos_element {row model w l nf nets flipped} {
    set cell [mos_cell $model $w $l $nf]
    set bbox [cell_box $cell]
    row_add $row [list mos $cell $bbox $w $l $nf $nets $flipped]
}

proc res_element {row w l bottom top} {
    set cell [resistor_cell $w $l]
    set half [expr {$l / 2.0 + 2.08}]
    row_add $row [list res $cell [list [expr {-$w / 2.0}] -$half [expr {$w / 2.0}] $half] $w $l $bottom $top]
}

proc gap_element {row width} {
    row_add $row [list gap $width]
}

proc element_width {element} {
    if {[lindex $element 0] eq "gap"} {
        return [lindex $element 1]
    }
    set bbox [lindex $element 2]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

proc element_extent {element} {
    if {[lindex $element 0] eq "gap"} {
        return {0 0}
    }
    set bbox [lindex $element 2]
    if {[lindex $element 0] eq "mos" && [lindex $element end]} {
        return [list [expr {-[lindex $bbox 3]}] [expr {-[lindex $bbox 1]}]]
    }
    return [list [lindex $bbox 1] [lindex $bbox 3]]
}

proc element_gap {left right} {
    global mos_gap res_gap
    if {[lindex $left 0] eq "gap" || [lindex $right 0] eq "gap"} {
        return 0
    }
    if {[lindex $left 0] eq "res" && [lindex $right 0] eq "res"} {
        return $res_gap
    }
    return $mos_gap
}

# ============================================================================
# Interpolation ring
# ============================================================================
# Driven taps (bn, ap, bp, an) sit on the top heads so that the followers
# reach them in the next channel up; odd taps sit on the bottom heads.

set ring_nodes {bn t1 t2 t3 ap t5 t6 t7 bp t9 t10 t11 an t13 t14 t15 bn}

gap_element 1 0
res_element 1 $ring_w $ring_outer_l vssa vssa
for {set k 0} {$k < 16} {incr k} {
    set length [expr {($k % 4 == 0 || $k % 4 == 3) ? $ring_outer_l : $ring_inner_l}]
    set first [lindex $ring_nodes $k]
    set second [lindex $ring_nodes [expr {$k + 1}]]
    if {$k % 2 == 0} {
        res_element 1 $ring_w $length $second $first
    } else {
        res_element 1 $ring_w $length $first $second
    }
}
res_element 1 $ring_w $ring_outer_l vssa vssa

foreach {tap node} {t0 bn t4 ap t8 bp t12 an} {
    res_element 1 $ring_w $link_l $tap $node
}
res_element 1 $ring_w $link_l vssa vssa

# ============================================================================
# Followers and sinks
# ============================================================================
# One multi-finger device each. Fingers alternate drain and source.

foreach {input output} {oap ap oan an} {
    mos_element 2 sky130_fd_pr__nfet_01v8 $sink_unit_w $sink_l $follower_units [list $output nbias vssa] 0
}
foreach {input output} {oap ap oan an obp bp obn bn} {
    mos_element 2 sky130_fd_pr__nfet_01v8_lvt $follower_unit_w $follower_l $follower_units [list vdda $input $output] 0
}
foreach {input output} {obp bp obn bn} {
    mos_element 2 sky130_fd_pr__nfet_01v8 $sink_unit_w $sink_l $follower_units [list $output nbias vssa] 0
}

# ============================================================================
# TDP pairs and amplifier pairs
# ============================================================================
# TDP devices are split into units placed in mirror order about the block
# centre, with a dummy at each end. TDP units are flipped so that their
# drains and sources meet RD and RT in the channel above.

proc tdp_block {inputs outputs sources} {
    global tdp_w tdp_l tdp_units
    lassign $inputs ap an bp bn
    lassign $outputs outp outn
    lassign $sources sa sb
    set unit_w [expr {$tdp_w / $tdp_units}]
    set devices [list [list $outn $ap $sa] [list $outn $an $sa] [list $outp $bp $sb] [list $outp $bn $sb]]
    set order {}
    for {set u 0} {$u < $tdp_units} {incr u} {
        if {$u % 2 == 0} {
            lappend order {*}$devices
        } else {
            lappend order {*}[lreverse $devices]
        }
    }
    mos_element 3 sky130_fd_pr__nfet_01v8_lvt $unit_w $tdp_l 1 {vssa vssa vssa} 1
    foreach nets $order {
        mos_element 3 sky130_fd_pr__nfet_01v8_lvt $unit_w $tdp_l 1 $nets 1
    }
    mos_element 3 sky130_fd_pr__nfet_01v8_lvt $unit_w $tdp_l 1 {vssa vssa vssa} 1
}

proc amp_block {inputs outputs tail} {
    global amp_w amp_l amp_units
    lassign $inputs inp inn
    lassign $outputs outp outn
    set unit_w [expr {$amp_w / $amp_units}]
    set devices [list [list $outn $inp $tail] [list $outp $inn $tail]]
    mos_element 3 sky130_fd_pr__nfet_01v8_lvt $unit_w $amp_l 1 {vssa vssa vssa} 0
    for {set u 0} {$u < $amp_units} {incr u} {
        foreach nets [expr {$u % 2 == 0 ? $devices : [lreverse $devices]}] {
            mos_element 3 sky130_fd_pr__nfet_01v8_lvt $unit_w $amp_l 1 $nets 0
        }
    }
    mos_element 3 sky130_fd_pr__nfet_01v8_lvt $unit_w $amp_l 1 {vssa vssa vssa} 0
}

tdp_block {fb0p fb0n fb2p fb2n} {dap dan} {saa sba}
gap_element 3 $block_gap
amp_block {dap dan} {oap oan} taila
gap_element 3 $block_gap
amp_block {dbp dbn} {obp obn} tailb
gap_element 3 $block_gap
tdp_block {fb1p fb1n fb3p fb3n} {dbp dbn} {sab sbb}

# ============================================================================
# Load, tail, source and common-mode resistors
# ============================================================================
# Each pair of matched resistors is split into segments placed in mirror
# order with a dummy at each end. Segment ends alternate between the bottom
# and top heads, so a two-segment resistor has both ends at the bottom.

proc segment_nets {name first last segments} {
    set nets {}
    for {set s 0} {$s < $segments} {incr s} {
        set lower [expr {$s == 0 ? $first : "${name}_$s"}]
        set upper [expr {$s == $segments - 1 ? $last : "${name}_[expr {$s + 1}]"}]
        lappend nets [expr {$s % 2 == 0 ? [list $lower $upper] : [list $upper $lower]}]
    }
    return $nets
}

proc matched_resistors {w l segments first second} {
    set length [expr {$l / $segments}]
    set a [segment_nets {*}$first $segments]
    set b [segment_nets {*}$second $segments]
    res_element 4 $w $length vssa vssa
    for {set s 0} {$s < $segments} {incr s} {
        if {$s % 2 == 0} {
            res_element 4 $w $length {*}[lindex $a $s]
            res_element 4 $w $length {*}[lindex $b $s]
        } else {
            res_element 4 $w $length {*}[lindex $b $s]
            res_element 4 $w $length {*}[lindex $a $s]
        }
    }
    res_element 4 $w $length vssa vssa
}

proc amp_resistors {outputs tail} {
    global amp_load_w amp_load_l amp_tail_w amp_tail_l
    lassign $outputs outp outn
    res_element 4 $amp_load_w $amp_load_l vssa vssa
    res_element 4 $amp_load_w $amp_load_l $outp vdda
    res_element 4 $amp_tail_w $amp_tail_l $tail vssa
    res_element 4 $amp_load_w $amp_load_l $outn vdda
    res_element 4 $amp_load_w $amp_load_l vssa vssa
}

matched_resistors $rd_w $rd_l $rd_segments {rdna dan vdda} {rdpa dap vdda}
matched_resistors $rt_w $rt_l $rt_segments {rtaa saa vssa} {rtba sba vssa}
gap_element 4 $block_gap
amp_resistors {oap oan} taila
gap_element 4 $block_gap
res_element 4 $cm_w $cm_l vssa vssa
res_element 4 $cm_w $cm_l ap cm
res_element 4 $cm_w $cm_l an cm
res_element 4 $cm_w $cm_l vssa vssa
gap_element 4 $block_gap
amp_resistors {obp obn} tailb
gap_element 4 $block_gap
matched_resistors $rt_w $rt_l $rt_segments {rtab sab vssa} {rtbb sbb vssa}
matched_resistors $rd_w $rd_l $rd_segments {rdnb dbn vdda} {rdpb dbp vdda}

# ============================================================================
# Rows
# ============================================================================

proc element_origin {element left row_y} {
    set bbox [lindex $element 2]
    return [list [expr {$left - [lindex $bbox 0]}] $row_y]
}

proc element_terminals {element origin} {
    global mos_shift pad_near pad_far ring_inset res_head stub_width
    lassign $origin ox oy
    set kind [lindex $element 0]
    set terminals {}
    if {$kind eq "res"} {
        lassign $element kind cell bbox w l bottom top
        set head [expr {$l / 2.0 + $res_head}]
        lappend terminals [list $ox [expr {$oy - $head}] down $bottom $stub_width]
        lappend terminals [list $ox [expr {$oy + $head}] up $top $stub_width]
        return $terminals
    }
    lassign $element kind cell bbox w l nf nets flipped
    lassign $nets drain gate source
    set pitch [expr {$l + 0.29}]
    set sign [expr {$flipped ? -1 : 1}]
    set away [expr {$flipped ? "up" : "down"}]
    set toward [expr {$flipped ? "down" : "up"}]

    # drains and sources
    set edge [expr {$oy - $sign * ($w / 2.0 + $mos_shift - 0.2)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$ox + ($k - $nf / 2.0) * $pitch}]
        lappend terminals [list $x $edge $away [expr {$k % 2 == 0 ? $drain : $source}] 0.23]
    }

    # gate bar over the finger contacts
    set near [expr {$oy + $sign * ($w / 2.0 - $mos_shift + $pad_near)}]
    set far [expr {$oy + $sign * ($w / 2.0 - $mos_shift + $pad_far)}]
    if {$nf > 1} {
        set reach [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
        paint_rect m1 [expr {$ox - $reach}] [expr {min($near, $far)}] [expr {$ox + $reach}] [expr {max($near, $far)}]
    }
    lappend terminals [list $ox [expr {($near + $far) / 2.0}] $toward $gate 0.23]

    # guard ring tie
    set ring_x [expr {$ox + [lindex $bbox 0] + $ring_inset}]
    if {$flipped} {
        set ring_y [expr {$oy - [lindex $bbox 1] - $ring_inset - 0.4}]
    } else {
        set ring_y [expr {$oy + [lindex $bbox 1] + $ring_inset + 0.4}]
    }
    mcon_at $ring_x $ring_y
    lappend terminals [list $ring_x $ring_y $away vssa 0.23]
    return $terminals
}

proc row_width {row} {
    global row_elements
    set total 0
    set previous {}
    foreach element $row_elements($row) {
        if {$previous ne {}} {
            set total [expr {$total + [element_gap $previous $element]}]
        }
        set total [expr {$total + [element_width $element]}]
        set previous $element
    }
    return $total
}

proc row_span {row} {
    global row_elements
    set low 0
    set high 0
    foreach element $row_elements($row) {
        lassign [element_extent $element] bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    return [list $low $high]
}

# Channel c lies above row c; terminals pointing down from row c + 1 use its
# upper tracks, and those pointing up from row c its lower tracks.
proc channel_of {row direction} {
    return [expr {$direction eq "up" ? [list $row lower] : [list [expr {$row - 1}] upper]}]
}

proc place_row {row row_y} {
    global row_elements
    set terminals {}
    set left [expr {-[row_width $row] / 2.0}]
    set previous {}
    foreach element $row_elements($row) {
        if {$previous ne {}} {
            set left [expr {$left + [element_gap $previous $element]}]
        }
        if {[lindex $element 0] ne "gap"} {
            set origin [element_origin $element $left $row_y]
            lassign $origin ox oy
            set orientation [expr {[lindex $element 0] eq "mos" && [lindex $element end] ? "v" : "0"}]
            box values 0 0 0 0
            getcell [lindex $element 1] $orientation child 0 0 parent [grid $ox]um [grid $oy]um
            foreach terminal [element_terminals $element $origin] {
                lappend terminals [list $row {*}$terminal]
            }
        }
        set left [expr {$left + [element_width $element]}]
        set previous $element
    }
    return $terminals
}

# ============================================================================
# Channels and tracks
# ============================================================================

proc channel_halves {terminals} {
    array set halves {}
    foreach terminal $terminals {
        lassign $terminal row x y direction net
        set key [channel_of $row $direction]
        if {![info exists halves($key)] || $net ni $halves($key)} {
            lappend halves($key) $net
        }
    }
    return [array get halves]
}

# first pass, nets of each channel half
set dry 1
set planned {}
foreach row {1 2 3 4} {
    foreach element $row_elements($row) {
        if {[lindex $element 0] eq "gap"} continue
        foreach terminal [element_terminals $element {0 0}] {
            lappend planned [list $row {*}$terminal]
        }
    }
}
set dry 0
array set halves [channel_halves $planned]

# nets in more than one channel get a column
array set channels_of {}
foreach key [array names halves] {
    foreach net $halves($key) {
        set channel [lindex $key 0]
        if {![info exists channels_of($net)] || $channel ni $channels_of($net)} {
            lappend channels_of($net) $channel
        }
    }
}
set column_nets {}
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] > 1} {
        lappend column_nets $net
    }
}

# track heights
array set track_y {}
array set row_y {}
set y 0.0
for {set channel 0} {$channel <= 4} {incr channel} {
    set index 0
    foreach half {lower upper} {
        if {![info exists halves([list $channel $half])]} continue
        foreach net $halves([list $channel $half]) {
            set track_y([list $channel $half $net]) [expr {$y + $channel_margin + ($index + 0.5) * $track_pitch}]
            incr index
        }
    }
    set y [expr {$y + 2 * $channel_margin + $index * $track_pitch}]
    if {$channel < 4} {
        set row [expr {$channel + 1}]
        lassign [row_span $row] low high
        set row_y($row) [grid [expr {$y - $low}]]
        set y [expr {$row_y($row) + $high}]
    }
}

# ============================================================================
# Devices
# ============================================================================

set terminals {}
foreach row {1 2 3 4} {
    lappend terminals {*}[place_row $row $row_y($row)]
}

# ============================================================================
# Stubs and tracks
# ============================================================================

array set track_left {}
array set track_right {}
array set channel_right {}
set core_left 1e9
set core_right -1e9

foreach terminal $terminals {
    lassign $terminal row x y direction net width
    lassign [channel_of $row $direction] channel half
    set key [list $channel $half $net]
    set ty $track_y($key)
    paint_rect m1 [expr {$x - $width / 2.0}] [expr {min($y, $ty - 0.13)}] [expr {$x + $width / 2.0}] [expr {max($y, $ty + 0.13)}]
    via1_at $x $ty
    set track_left($key) [expr {[info exists track_left($key)] ? min($track_left($key), $x) : $x}]
    set track_right($key) [expr {[info exists track_right($key)] ? max($track_right($key), $x) : $x}]
    set channel_right($channel) [expr {[info exists channel_right($channel)] ? max($channel_right($channel), $x) : $x}]
    set core_left [expr {min($core_left, $x)}]
    set core_right [expr {max($core_right, $x)}]
}

# jumpers between the halves of one channel, each just past its own net
foreach channel [lsort [array names channel_right]] {
    if {![info exists halves([list $channel lower])] || ![info exists halves([list $channel upper])]} continue
    set taken {}
    foreach net $halves([list $channel lower]) {
        if {$net ni $halves([list $channel upper]) || $net in $column_nets} continue
        set lower [list $channel lower $net]
        set upper [list $channel upper $net]
        set jumper_x [expr {max($track_right($lower), $track_right($upper)) + 0.8}]
        while {[llength [lmap other $taken {expr {abs($other - $jumper_x) < $column_pitch ? 1 : [continue]}}]]} {
            set jumper_x [expr {$jumper_x + 0.2}]
        }
        lappend taken $jumper_x
        foreach key [list $lower $upper] {
            via2_at $jumper_x $track_y($key)
            set track_right($key) [expr {max($track_right($key), $jumper_x)}]
        }
        paint_rect m3 [expr {$jumper_x - 0.15}] [expr {$track_y($lower) - 0.19}] [expr {$jumper_x + 0.15}] [expr {$track_y($upper) + 0.19}]
    }
}

# columns for nets that span channels, on the side nearer their terminals
array set net_sum {}
array set net_count {}
foreach terminal $terminals {
    lassign $terminal row x y direction net
    set net_sum($net) [expr {[info exists net_sum($net)] ? $net_sum($net) + $x : $x}]
    incr net_count($net)
}
array set column_x {}
set left_x [expr {$core_left - 3.0}]
set right_x [expr {$core_right + 3.0}]
foreach net $column_nets {
    if {$net_sum($net) / $net_count($net) < 0} {
        set x $left_x
        set left_x [expr {$left_x - $column_pitch}]
    } else {
        set x $right_x
        set right_x [expr {$right_x + $column_pitch}]
    }
    set column_x($net) $x
    set bottom 1e9
    set top -1e9
    foreach key [array names track_y] {
        if {[lindex $key 2] ne $net} continue
        via2_at $x $track_y($key)
        set track_left($key) [expr {min($track_left($key), $x)}]
        set track_right($key) [expr {max($track_right($key), $x)}]
        set bottom [expr {min($bottom, $track_y($key))}]
        set top [expr {max($top, $track_y($key))}]
    }
    paint_rect m3 [expr {$x - 0.15}] [expr {$bottom - 0.19}] [expr {$x + 0.15}] [expr {$top + 0.19}]
}

foreach key [array names track_y] {
    set ty $track_y($key)
    paint_rect m2 [expr {$track_left($key) - 0.18}] [expr {$ty - $track_width / 2.0}] [expr {$track_right($key) + 0.18}] [expr {$ty + $track_width / 2.0}]
}

# ============================================================================
# Ports
# ============================================================================

set ports {fb0p fb0n fb1p fb1n fb2p fb2n fb3p fb3n
           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
           cm nbias vdda vssa}

foreach net $ports {
    if {[info exists column_x($net)]} {
        set keys [lmap key [array names track_y] {expr {[lindex $key 2] eq $net ? $key : [continue]}}]
        set key [lindex [lsort -command {apply {{a b} {
            upvar track_y track_y
            expr {$track_y($a) < $track_y($b) ? -1 : 1}
        }}} $keys] 0]
        set x $column_x($net)
        set y $track_y($key)
        set_box [expr {$x - 0.15}] [expr {$y + 0.3}] [expr {$x + 0.15}] [expr {$y + 0.6}]
        label $net c m3
    } else {
        set key [lindex [lmap key [array names track_y] {expr {[lindex $key 2] eq $net ? $key : [continue]}}] 0]
        if {$key eq ""} {
            error "port $net has no wire"
        }
        set x [expr {$track_left($key) - 0.1}]
        set y $track_y($key)
        set_box $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
        label $net c m2
    }
    port make
}

# ============================================================================
# Output
# ============================================================================

select top cell
puts "core box [box values]"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
