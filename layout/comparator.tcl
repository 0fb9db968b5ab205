# Comparator layout
#
# Run from an empty build folder with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Sizes come from cells/comparator.sizes.json, the file that the schematic is written from.
# The script writes the GDS file named by COMPARATOR_GDS (default ../gds/comparator.gds).

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set sizes_file [file join $root cells comparator.sizes.json]
set out_gds [expr {[info exists ::env(COMPARATOR_GDS)] ? $::env(COMPARATOR_GDS) : [file normalize ../gds/comparator.gds]}]

set handle [open $sizes_file]
set sizes [dict get [json::json2dict [read $handle]] devices]
close $handle

# Grid and layer widths (um)
set track_w 0.30
set track_pitch 0.56
set riser_w 0.40
set gap 0.40

proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Square contact centred at (x, y) with a pad on the given layer; the track supplies the other side
proc contact {type size pad layer x y} {
    set h [expr {$size / 2.0}]
    set p [expr {$pad / 2.0}]
    rect $layer [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { contact via1 0.26 0.32 metal1 $x $y }
proc via2 {x y} { contact via2 0.28 0.40 metal3 $x $y }

# Read the metal1 shapes of a device cell from its .mag file and merge them into pieces
proc metal_pieces {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set section ""
    set boxes {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {$section ni {metal1 viali}} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend boxes [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    # Merge boxes that touch until nothing changes
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach box $boxes {
            set placed 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] x1 y1 x2 y2
                lassign $box a b c d
                if {$a <= $x2 + 1e-6 && $c >= $x1 - 1e-6 && $b <= $y2 + 1e-6 && $d >= $y1 - 1e-6} {
                    lset result $i [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
                    set placed 1
                    set merged 1
                    break
                }
            }
            if {!$placed} { lappend result $box }
        }
        set boxes $result
    }
    return $boxes
}

# Generate a device cell and read its strips and gate pads in cell coordinates. Each cell is renamed
# after its parameters and made once, because the generator's hashed names can repeat for devices
# that differ only in their finger count, and a repeat overwrites the first cell.
set made_cells [dict create]
proc make_cell {model finger l nf pads} {
    global made_cells
    set key [list $model $finger $l $nf $pads]
    if {[dict exists $made_cells $key]} { return [dict get $made_cells $key] }
    set topc [expr {$pads eq "top"}]
    set botc [expr {$pads ne "top"}]
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__$model w $finger l $l nf $nf m 1 guard 0 \
                  topc $topc botc $botc full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set cell [string map {. p} "${model}_w${finger}_l${l}_nf${nf}_$pads"]
    load $generated
    cellname rename $generated $cell
    save $cell
    load comparator
    set pieces [metal_pieces $cell]
    set tallest 0
    foreach piece $pieces {
        set tallest [expr {max($tallest, [lindex $piece 3] - [lindex $piece 1])}]
    }
    set strips {}
    set gates {}
    foreach piece $pieces {
        if {abs(([lindex $piece 3] - [lindex $piece 1]) - $tallest) < 1e-6} {
            lappend strips $piece
        } else {
            lappend gates $piece
        }
    }
    if {[llength $strips] != $nf + 1} {
        error "cell $cell: found [llength $strips] source/drain strips, expected [expr {$nf + 1}]"
    }
    # Short fingers get their gate contacts on alternate sides, which the wiring below can't reach.
    set strip_low [lindex $strips 0 1]
    set strip_high [lindex $strips 0 3]
    foreach pad $gates {
        if {($topc && [lindex $pad 1] < $strip_high) || ($botc && [lindex $pad 3] > $strip_low)} {
            error "cell $cell: gate contacts on both sides (w $finger l $l nf $nf); use nf = 1 at this length"
        }
    }
    set made [dict create cell $cell strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates]]
    dict set made_cells $key $made
    return $made
}

proc shifted {pieces dx dy} {
    set moved {}
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

# Place a generated cell with its origin at (x, y); returns the placed strips and pads
proc place {name made x y} {
    set x [g $x]
    set y [g $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $made cell] child 0 0
    identify $name
    return [dict create name $name strips [shifted [dict get $made strips] $x $y] gates [shifted [dict get $made gates] $x $y]]
}

# Cell for one named device of the sizes file, split into units of the given finger count
proc sized_cell {name model pads {unit_nf 0}} {
    global sizes
    set w [dict get $sizes $name w]
    set l [dict get $sizes $name l]
    set nf [dict get $sizes $name nf]
    if {$unit_nf == 0} { set unit_nf $nf }
    if {$nf % $unit_nf != 0} {
        error "$name: nf = $nf is not a whole number of $unit_nf-finger units"
    }
    return [make_cell $model [expr {$w / $nf}] $l $unit_nf $pads]
}

# Place a device's units side by side about x; returns them as one device, strips and pads from the left
proc place_units {name made units x y} {
    global gap
    if {$units == 1} { return [place $name $made $x $y] }
    set pitch [expr {[width $made] + $gap}]
    set strips {}
    set gates {}
    for {set i 0} {$i < $units} {incr i} {
        set unit [place ${name}_u$i $made [expr {$x + ($i - ($units - 1) / 2.0) * $pitch}] $y]
        lappend strips {*}[dict get $unit strips]
        lappend gates {*}[dict get $unit gates]
    }
    return [dict create name $name strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates]]
}

# Outline of a cell's strips and pads
proc extent {made} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach piece [concat [dict get $made strips] [dict get $made gates]] {
        lassign $piece a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc width {made} {
    lassign [extent $made] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Origin y that puts a cell's strips and pads just above the given level
proc above {made level} {
    lassign [extent $made] x1 y1 x2 y2
    return [expr {$level - $y1}]
}

# Tracks are named; each connection records its x so the track can be drawn to fit
set tracks [dict create]
set reach [dict create]

proc touch {name x} {
    global reach
    dict lappend reach $name $x
}

proc track_y {name} {
    global tracks
    return [dict get $tracks $name]
}

# Run a source/drain strip on metal1 to a track and drop a via there
proc strip_to {dev index name} {
    set y [track_y $name]
    lassign [lindex [dict get $dev strips] $index] x1 y1 x2 y2
    if {$y < $y1} {
        rect metal1 $x1 [expr {$y - 0.13}] $x2 $y1
    } else {
        rect metal1 $x1 $y2 $x2 [expr {$y + 0.13}]
    }
    via1 [expr {($x1 + $x2) / 2.0}] $y
    touch $name [expr {($x1 + $x2) / 2.0}]
}

# Join a device's gate pads and run them on metal1 to a track
proc gate_to {dev name} {
    set y [track_y $name]
    set gates [dict get $dev gates]
    lassign [lindex $gates 0] x1 y1 x2 y2
    lassign [lindex $gates end] a b c d
    rect metal1 $x1 $y1 $c $d
    set middle [expr {($x1 + $c) / 2.0}]
    if {$y > $d} {
        rect metal1 [expr {$middle - 0.145}] $d [expr {$middle + 0.145}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$middle - 0.145}] [expr {$y - 0.13}] [expr {$middle + 0.145}] $y1
    }
    via1 $middle $y
    touch $name $middle
}

# Draw every track from its leftmost to its rightmost connection
proc draw_tracks {} {
    global tracks reach track_w
    dict for {name y} $tracks {
        if {![dict exists $reach $name]} { error "track $name has no connection" }
        set xs [dict get $reach $name]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect metal2 $x1 [expr {$y - $track_w / 2.0}] $x2 [expr {$y + $track_w / 2.0}]
    }
}

# Vertical metal3 with a via to each named track
proc riser {x args} {
    global riser_w
    set ys {}
    foreach name $args {
        lappend ys [track_y $name]
        touch $name $x
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - $riser_w / 2.0}] [expr {$low - 0.2}] [expr {$x + $riser_w / 2.0}] [expr {$high + 0.2}]
    foreach y $ys { via2 $x $y }
}

# Tap ring: tap diffusion with contacts, local interconnect and metal1 on top
proc tap_ring {tap contact x1 y1 x2 y2 width} {
    set inset 0.12
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 \
                            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}] \
                            [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]] {
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect viali [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------

drc off
snap internal
load comparator

# Device cells
set c_tail [sized_cell Mtail nfet_01v8 bottom]
set c_in1 [sized_cell Min1 nfet_01v8 top 2]
set c_in2 [sized_cell Min2 nfet_01v8 top 2]
set c_dummy [make_cell nfet_01v8 [expr {[dict get $sizes Min2 w] / [dict get $sizes Min2 nf]}] [dict get $sizes Min2 l] 1 top]
set c_mid1 [sized_cell Mmid1 nfet_01v8 top]
set c_mid2 [sized_cell Mmid2 nfet_01v8 top]
set c_latn1 [sized_cell Mlatn1 nfet_01v8 top]
set c_latn2 [sized_cell Mlatn2 nfet_01v8 top]
set c_invn1 [sized_cell Minvn1 nfet_01v8 top]
set c_invn2 [sized_cell Minvn2 nfet_01v8 top]
# Below L = 0.5 um the generator puts a multi-finger device's gate contacts on both sides, which the
# wiring can't reach, so a short latch pull-up is drawn one finger to a cell
set latp_nf [dict get $sizes Mlatp1 nf]
set latp_unit_nf [expr {[dict get $sizes Mlatp1 l] < 0.5 ? 1 : $latp_nf}]
set latp_units [expr {$latp_nf / $latp_unit_nf}]
set c_latp1 [sized_cell Mlatp1 pfet_01v8 top $latp_unit_nf]
set c_latp2 [sized_cell Mlatp2 pfet_01v8 top $latp_unit_nf]
set c_ltail [sized_cell Mltail pfet_01v8 top]
set c_invp1 [sized_cell Minvp1 pfet_01v8 top]
set c_invp2 [sized_cell Minvp2 pfet_01v8 top]
set c_pre1 [sized_cell Mpre1 pfet_01v8 top]
set c_pre2 [sized_cell Mpre2 pfet_01v8 top]

# Rows are mirror images about x = 0: path 1 (INP, fp, latn, OUTN) on the left.
set units [expr {[dict get $sizes Min1 nf] / 2}]
if {$units != [dict get $sizes Min2 nf] / 2 || $units % 2 != 0} {
    error "Min1 and Min2 need equal nf, a multiple of 4, for the common-centroid pair"
}

# Stack tracks upward from a level; returns the level above the last one
proc channel {level args} {
    global tracks track_pitch
    set y [expr {$level + 0.45}]
    foreach name $args {
        if {$name eq "-"} {
            set y [expr {$y + 0.3}]
            continue
        }
        dict set tracks $name $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.45}]
}

# Highest point of a row's cells placed with their bottoms at a level
proc row_top {level args} {
    set top -1e9
    foreach made $args {
        lassign [extent $made] - y1 - y2
        set top [expr {max($top, $level + $y2 - $y1)}]
    }
    return $top
}

set ring_w 0.6
set n_ring_bottom 0.0

# Channel 0 and row A: the tail device, gate contact below
set level [channel $n_ring_bottom clk0]
set tail [place Mtail $c_tail 0 [above $c_tail $level]]
set level [row_top $level $c_tail]

# Channel 1: the tail's strips come up, the input pair's come down. fp and fn each run
# between a tail track and a grounded shield, so both integration nodes see the same neighbours.
set level [channel $level vss1 tail2 fn shield fp tail]

# Row B: the input pair, A B B A in each group of four units, a dummy at each end
set pattern {}
for {set i 0} {$i < $units / 2} {incr i} { lappend pattern 1 2 2 1 }
set unit_w [expr {max([width $c_in1], [width $c_in2])}]
set pitch [expr {$unit_w + $gap}]
set count [llength $pattern]
set pair {}
for {set i 0} {$i < $count} {incr i} {
    set side [lindex $pattern $i]
    set made [expr {$side == 1 ? $c_in1 : $c_in2}]
    set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
    lappend pair [list $side [place Min${side}_u$i $made $x [above $made $level]]]
}
set dummy_x [expr {(($count - 1) / 2.0) * $pitch + $unit_w / 2.0 + $gap + [width $c_dummy] / 2.0}]
set dummy_l [place Mdummy_l $c_dummy [expr {-$dummy_x}] [above $c_dummy $level]]
set dummy_r [place Mdummy_r $c_dummy $dummy_x [above $c_dummy $level]]
set pair_edge [expr {$dummy_x + [width $c_dummy] / 2.0}]
set level [row_top $level $c_in1 $c_in2 $c_dummy]

# Channel 2: the pair's gates either side of the dummies' gate track, row C's strips above
set level [channel $level inp vssg inn - out_l lat_l vss2]
dict set tracks out_r [track_y out_l]
dict set tracks lat_r [track_y lat_l]

# Row C: intermediate stage, latch pull-downs and output inverters, from the centre out
set x_mid [expr {[width $c_mid1] / 2.0 + $gap}]
set x_latn [expr {$x_mid + [width $c_mid1] / 2.0 + $gap + [width $c_latn1] / 2.0}]
set x_invn [expr {$x_latn + [width $c_latn1] / 2.0 + $gap + [width $c_invn1] / 2.0 + 0.3}]
set mid1 [place Mmid1 $c_mid1 [expr {-$x_mid}] [above $c_mid1 $level]]
set mid2 [place Mmid2 $c_mid2 $x_mid [above $c_mid2 $level]]
set latn1 [place Mlatn1 $c_latn1 [expr {-$x_latn}] [above $c_latn1 $level]]
set latn2 [place Mlatn2 $c_latn2 $x_latn [above $c_latn2 $level]]
set invn1 [place Minvn1 $c_invn1 [expr {-$x_invn}] [above $c_invn1 $level]]
set invn2 [place Minvn2 $c_invn2 $x_invn [above $c_invn2 $level]]
set level [row_top $level $c_mid1 $c_mid2 $c_latn1 $c_latn2 $c_invn1 $c_invn2]

# Channel 3: row C's gates; two full-width tracks carry the latch's cross-coupling
set level [channel $level midg_l crossn crossp invg_l]
dict set tracks midg_r [track_y midg_l]
dict set tracks invg_r [track_y invg_l]

# Substrate ring around the NMOS rows
set n_ring_top [expr {$level + 0.45}]
set ring_in [expr {max($pair_edge, $x_invn + 0.6) + 0.45}]
tap_ring psubdiff psubdiffcont [expr {-$ring_in - $ring_w}] [expr {$n_ring_bottom - $ring_w}] [expr {$ring_in + $ring_w}] [expr {$n_ring_top + $ring_w}] $ring_w

# N-well and its tap ring around the PMOS rows
set p_ring_bottom [expr {$n_ring_top + $ring_w + 1.2}]
set level [channel [expr {$p_ring_bottom + $ring_w + 0.45}] out4_l vdd4 lat4_l ltail]
dict set tracks out4_r [track_y out4_l]
dict set tracks lat4_r [track_y lat4_l]

# Row D: latch tail at the centre, latch pull-ups, output inverters
set latp_w [expr {$latp_units * [width $c_latp1] + ($latp_units - 1) * $gap}]
set x_latp [expr {[width $c_ltail] / 2.0 + $gap + $latp_w / 2.0}]
set x_invp [expr {$x_latp + $latp_w / 2.0 + $gap + [width $c_invp1] / 2.0}]
set ltail [place Mltail $c_ltail 0 [above $c_ltail $level]]
set latp1 [place_units Mlatp1 $c_latp1 $latp_units [expr {-$x_latp}] [above $c_latp1 $level]]
set latp2 [place_units Mlatp2 $c_latp2 $latp_units $x_latp [above $c_latp2 $level]]
set invp1 [place Minvp1 $c_invp1 [expr {-$x_invp}] [above $c_invp1 $level]]
set invp2 [place Minvp2 $c_invp2 $x_invp [above $c_invp2 $level]]
set level [row_top $level $c_ltail $c_latp1 $c_latp2 $c_invp1 $c_invp2]

# Channel 5: row D's gates, then row E's strips
set level [channel $level clkb crossp5 crossn5 invg5_l - fp5_l vdd5]
dict set tracks invg5_r [track_y invg5_l]
dict set tracks fp5_r [track_y fp5_l]

# Row E: precharge devices, over the intermediate stage
set pre1 [place Mpre1 $c_pre1 [expr {-$x_mid}] [above $c_pre1 $level]]
set pre2 [place Mpre2 $c_pre2 $x_mid [above $c_pre2 $level]]
set level [row_top $level $c_pre1 $c_pre2]
set level [channel $level clk6]
set p_ring_top [expr {$level + 0.45}]
set p_ring_in [expr {max($x_invp + 0.8, $ring_in)}]
tap_ring nsubdiff nsubdiffcont [expr {-$p_ring_in - $ring_w}] $p_ring_bottom [expr {$p_ring_in + $ring_w}] [expr {$p_ring_top + $ring_w}] $ring_w
rect nwell [expr {-$p_ring_in - $ring_w - 0.2}] [expr {$p_ring_bottom - 0.2}] [expr {$p_ring_in + $ring_w + 0.2}] [expr {$p_ring_top + $ring_w + 0.2}]

# ---------------------------------------------------------------------------
# Wiring. Strips are counted from the left; a left device's inner strip is its last.

# Tail and clock
gate_to $tail clk0
strip_to $tail 0 vss1
strip_to $tail 1 tail
strip_to $tail 1 tail2

# Input pair: sources to the tail, drains to fp (Min1) and fn (Min2), gates to INP and INN
foreach unit $pair {
    lassign $unit side dev
    set last [expr {[llength [dict get $dev strips]] - 1}]
    for {set s 0} {$s <= $last} {incr s} {
        if {$s % 2 == 0} {
            strip_to $dev $s tail
        } elseif {$side == 2} {
            strip_to $dev $s fn
        } else {
            # Run Min1's drains on past fp to fn's depth, so they cross the same tracks as Min2's
            strip_to $dev $s fp
            lassign [lindex [dict get $dev strips] $s] x1 - x2 -
            rect metal1 $x1 [expr {[track_y fn] - 0.13}] $x2 [track_y fp]
        }
    }
    gate_to $dev [expr {$side == 1 ? "inp" : "inn"}]
}

# Merge the tail device's drain strip with the pair's nearest source strip, both on the tail track
set nearest [lindex $pair [expr {$count / 2}] 1]
lassign [lindex [dict get $tail strips] 1] tx1 - tx2 -
lassign [lindex [dict get $nearest strips] 0] nx1 - nx2 -
rect metal1 [expr {min($tx1, $nx1)}] [expr {[track_y tail] - 0.16}] [expr {max($tx2, $nx2)}] [expr {[track_y tail] + 0.16}]
foreach dev [list $dummy_l $dummy_r] {
    strip_to $dev 0 vss1
    strip_to $dev 1 vss1
    gate_to $dev vssg
}

# Row C, left then right
foreach {mid latn inv side} [list $mid1 $latn1 $invn1 l $mid2 $latn2 $invn2 r] {
    set inner [expr {$side eq "l" ? 1 : 0}]
    set outer [expr {1 - $inner}]
    strip_to $mid 0 vss2
    strip_to $mid 1 lat_$side
    strip_to $mid 2 vss2
    strip_to $latn $inner lat_$side
    strip_to $latn $outer vss2
    strip_to $inv $inner out_$side
    strip_to $inv $outer vss2
    gate_to $mid midg_$side
    gate_to $inv invg_$side
}
gate_to $latn1 crossp
gate_to $latn2 crossn

# Row D
strip_to $ltail 0 vdd4
strip_to $ltail 1 ltail
gate_to $ltail clkb
foreach {latp inv side} [list $latp1 $invp1 l $latp2 $invp2 r] {
    set inner [expr {$side eq "l" ? 1 : 0}]
    set outer [expr {1 - $inner}]
    # Sources on the latch tail, drains on the latch node; single-finger units face each other in pairs
    set strips [llength [dict get $latp strips]]
    for {set s 0} {$s < $strips} {incr s} {
        set source [expr {$latp_unit_nf == 1 ? ($s % 4 == 0 || $s % 4 == 3) : ($s % 2 == 0)}]
        strip_to $latp $s [expr {$source ? "ltail" : "lat4_$side"}]
    }
    strip_to $inv $inner out4_$side
    strip_to $inv $outer vdd4
    gate_to $inv invg5_$side
}
gate_to $latp1 crossp5
gate_to $latp2 crossn5

# Row E
foreach {pre side} [list $pre1 l $pre2 r] {
    set inner [expr {$side eq "l" ? 1 : 0}]
    strip_to $pre $inner fp5_$side
    strip_to $pre [expr {1 - $inner}] vdd5
    gate_to $pre clk6
}

# Risers, mirrored: fp over the intermediate stage, the latch node between it and the
# pull-down, the output over the inverter
set x_fp $x_mid
set x_lat [expr {($x_mid + $x_latn) / 2.0}]
set x_out $x_invn
riser 0 clk0 clk6
riser [expr {-$x_fp}] fp midg_l fp5_l
# Extend fp's riser down over fn's track, as fn's riser crosses fp's
rect metal3 [expr {-$x_fp - $riser_w / 2.0}] [expr {[track_y fn] - 0.2}] [expr {-$x_fp + $riser_w / 2.0}] [track_y fp]
riser $x_fp fn midg_r fp5_r
riser [expr {-$x_lat}] lat_l invg_l lat4_l invg5_l crossn crossn5
riser $x_lat lat_r invg_r lat4_r invg5_r crossp crossp5
riser [expr {-$x_out}] out_l out4_l
riser $x_out out_r out4_r

# The integration nodes' tracks in channel 1 are drawn alike, so both nodes see the same wiring
foreach name {fp fn tail tail2 shield} {
    touch $name [expr {-$pair_edge + 0.25}]
    touch $name [expr {$pair_edge - 0.25}]
}

# Supply tracks end on the rings
foreach name {vss1 vssg vss2 shield} {
    foreach sign {-1 1} {
        set x [expr {$sign * ($ring_in + $ring_w / 2.0)}]
        via1 $x [track_y $name]
        touch $name $x
    }
}
foreach name {vdd4 vdd5} {
    foreach sign {-1 1} {
        set x [expr {$sign * ($p_ring_in + $ring_w / 2.0)}]
        via1 $x [track_y $name]
        touch $name $x
    }
}

# Inputs leave at the sides, the pair's tracks drawn alike
set edge [expr {max($ring_in, $p_ring_in) + $ring_w + 0.3}]
touch inp [expr {-$edge + 0.25}]
touch inp [expr {$pair_edge - 0.25}]
touch inn [expr {$edge - 0.25}]
touch inn [expr {-$pair_edge + 0.25}]
touch clkb [expr {-$edge + 0.25}]
draw_tracks

# Ports, labelled on metal in this cell
set h [expr {$track_w / 2.0}]
port_label INP metal2 [expr {-$edge}] [expr {[track_y inp] - $h}] [expr {-$edge + 0.5}] [expr {[track_y inp] + $h}] 1
port_label INN metal2 [expr {$edge - 0.5}] [expr {[track_y inn] - $h}] $edge [expr {[track_y inn] + $h}] 2
port_label CLK metal3 -0.2 [expr {[track_y clk6] - 0.2}] 0.2 [expr {[track_y clk6] + 0.2}] 3
port_label CLKB metal2 [expr {-$edge}] [expr {[track_y clkb] - $h}] [expr {-$edge + 0.5}] [expr {[track_y clkb] + $h}] 4
port_label OUTP metal3 [expr {$x_out - 0.2}] [expr {[track_y out4_r] - 0.2}] [expr {$x_out + 0.2}] [expr {[track_y out4_r] + 0.2}] 5
port_label OUTN metal3 [expr {-$x_out - 0.2}] [expr {[track_y out4_l] - 0.2}] [expr {-$x_out + 0.2}] [expr {[track_y out4_l] + 0.2}] 6
port_label VDD metal1 -0.3 [expr {$p_ring_top}] 0.3 [expr {$p_ring_top + $ring_w}] 7
port_label VSS metal1 -0.3 [expr {$n_ring_bottom - $ring_w}] 0.3 $n_ring_bottom 8

# Write the cell and its layout
select top cell
save comparator
file mkdir [file dirname $out_gds]
gds write $out_gds
puts "comparator: wrote $out_gds"
quit -noprompt
