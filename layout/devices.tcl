# Device placement and wiring for Magic layout scripts

package require json

# Grid and layer widths (um)
set track_w 0.30
set track_pitch 0.56
set riser_w 0.40
set gap 0.40

# Prefix of the generated device cells' names, so that cells of two scripts can share one layout
set cell_prefix ""

set top_cell ""
set made_cells [dict create]
set tracks [dict create]
set reach [dict create]
set track_widths [dict create]

proc read_json {path} {
    set handle [open $path]
    set data [json::json2dict [read $handle]]
    close $handle
    return $data
}

# Open a new top cell and forget the previous cell's tracks
proc open_cell {name} {
    global top_cell tracks reach track_widths
    set top_cell $name
    set tracks [dict create]
    set reach [dict create]
    set track_widths [dict create]
    load $name
}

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
proc make_cell {model finger l nf pads} {
    global made_cells cell_prefix top_cell
    set key [list $cell_prefix $model $finger $l $nf $pads]
    if {[dict exists $made_cells $key]} { return [dict get $made_cells $key] }
    set topc [expr {$pads eq "top"}]
    set botc [expr {$pads ne "top"}]
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__$model w $finger l $l nf $nf m 1 guard 0 \
                  topc $topc botc $botc full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set cell [string map {. p} "${cell_prefix}${model}_w${finger}_l${l}_nf${nf}_$pads"]
    load $generated
    cellname rename $generated $cell
    save $cell
    load $top_cell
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

# Cell for one named device of a sizes table, split into units of the given finger count
proc sized_cell {sizes name model pads {unit_nf 0}} {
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

# Highest point of a row's cells placed with their bottoms at a level
proc row_top {level args} {
    set top -1e9
    foreach made $args {
        lassign [extent $made] - y1 - y2
        set top [expr {max($top, $level + $y2 - $y1)}]
    }
    return $top
}

# Tracks are named; each connection records its x so the track can be drawn to fit
proc touch {name x} {
    global reach
    dict lappend reach $name $x
}

proc track_y {name} {
    global tracks
    return [dict get $tracks $name]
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

# Draw every track from its leftmost to its rightmost connection, track_w wide unless track_widths
# names another width
proc draw_tracks {} {
    global tracks reach track_w track_widths
    dict for {name y} $tracks {
        if {![dict exists $reach $name]} { error "track $name has no connection" }
        set xs [dict get $reach $name]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set h [expr {([dict exists $track_widths $name] ? [dict get $track_widths $name] : $track_w) / 2.0}]
        rect metal2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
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

# Tap ring: tap diffusion with contacts, local interconnect and metal1 on top. Sides named in bare
# (bottom, top, left, right) keep to local interconnect, so metal1 can cross them.
proc tap_ring {tap contact x1 y1 x2 y2 width {bare {}}} {
    set inset 0.12
    foreach side {bottom top left right} \
            {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 \
                            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
        if {$side ni $bare} { rect metal1 $a $b $c $d }
    }
    foreach side {bottom top left right} \
            {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}] \
                            [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]] {
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        if {$side ni $bare} {
            rect viali [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $index
}
