# Top-plate switch and bootstrap layouts

source [file join [file dirname [info script]] devices.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

proc setting {name default} {
    return [expr {[info exists ::env($name)] ? $::env($name) : $default}]
}

set sizes_file [setting DRIVERS_SIZES [file join $root cells drivers.sizes.json]]
set switch_gds [setting SWITCH_GDS [file normalize ../gds/sar_switch.gds]]
set bootstrap_gds [setting BOOTSTRAP_GDS [file normalize ../gds/sar_bootstrap.gds]]
set sizes [read_json $sizes_file]

# Rings, tracks and spacings (um)
set ring_w 0.41
set port_w 0.40
set port_pitch 0.80
set tap_margin 0.30
set landing 3.0
# Cells 0.33 um apart in metal leave the minimum 0.27 um between their diffusions
set unit_gap 0.33
# Metal3 around capm, wider above it where the bottom plate's vias sit
set plate_margin 0.14
set plate_top_margin 0.45
# Tap implant reaches past the tap diffusion, so rings stand this far in from the cell's edges
set implant 0.125
# Magic keeps metal3 that is not a bottom plate this far from capm
set mim_clear 1.34

# Drain, gate and source of each bootstrap device
set nets {
    reset {bottom SB VSS}
    reset_late {bottom EN VSS}
    input {bottom G VCM}
    start {transfer_gate S bottom}
    follow {transfer_gate G bottom}
    cascode {G VDD cascode_source}
    discharge {cascode_source SB VSS}
    charge {top G VDD}
    shut {transfer_gate G top}
    transfer {G transfer_gate top}
    keep {cascode_source SB VDD}
}
# Model of each device
set models {reset nfet_01v8 reset_late nfet_01v8 input nfet_01v8 start nfet_01v8 follow nfet_01v8 cascode nfet_01v8
            discharge nfet_01v8 charge pfet_01v8 shut pfet_01v8 transfer pfet_01v8 keep pfet_01v8}

# Below L = 0.5 um the generator puts a multi-finger device's gate contacts on both sides, which the
# wiring can't reach, so a short device is drawn one finger to a cell
proc unit_fingers {device} {
    return [expr {[dict get $device l] < 0.5 ? 1 : [dict get $device nf]}]
}

# Net of each strip of a device's units: the first unit's left strip takes the first net and the
# nets alternate, so neighbouring units meet on the same net
proc strip_nets {unit_nf units first second} {
    set result {}
    for {set u 0} {$u < $units} {incr u} {
        set row {}
        for {set k 0} {$k <= $unit_nf} {incr k} {
            lappend row [expr {($k + $u * $unit_nf) % 2 == 0 ? $first : $second}]
        }
        lappend result $row
    }
    return $result
}

# Units of a row from the left edge of its first cell: device, cell, centre and strip nets of each
proc row_units {devices specs left} {
    global nets models unit_gap
    set units {}
    set x $left
    foreach {name first} $specs {
        set device [dict get $devices $name]
        set unit_nf [unit_fingers $device]
        set count [expr {[dict get $device nf] / $unit_nf}]
        set made [sized_cell $devices $name [dict get $models $name] top $unit_nf]
        lassign [dict get $nets $name] drain gate source
        if {$first ni [list $drain $source]} { error "$name: $first is neither its drain nor its source" }
        set second [expr {$first eq $drain ? $source : $drain}]
        set u 0
        foreach strips [strip_nets $unit_nf $count $first $second] {
            set centre [expr {$x + [width $made] / 2.0}]
            lappend units [dict create device $name index $u made $made x $centre nets $strips]
            set x [expr {$x + [width $made] + $unit_gap}]
            incr u
        }
    }
    return $units
}

# Right edge of a row's last cell
proc row_right {units} {
    set last [lindex $units end]
    return [expr {[dict get $last x] + [width [dict get $last made]] / 2.0}]
}

# Centre x of each strip of a unit
proc strip_xs {unit} {
    set xs {}
    foreach piece [dict get $unit made strips] {
        lappend xs [expr {[dict get $unit x] + ([lindex $piece 0] + [lindex $piece 2]) / 2.0}]
    }
    return $xs
}

# Midpoint between a device's last unit and the next cell, clear of strips and gate contacts
proc after_device {units name} {
    set found -1
    for {set i 0} {$i < [llength $units]} {incr i} {
        if {[dict get [lindex $units $i] device] eq $name} { set found $i }
    }
    if {$found < 0 || $found == [llength $units] - 1} { error "no cell follows $name in its row" }
    return [expr {([dict get [lindex $units $found] x] + [dict get [lindex $units [expr {$found + 1}]] x]) / 2.0}]
}

# Give each track the lowest row where it keeps clear of the tracks already there; returns name row pairs
proc stack_rows {order spans} {
    set rows {}
    set result [dict create]
    foreach name $order {
        lassign [dict get $spans $name] x1 x2
        for {set r 0} {1} {incr r} {
            if {$r == [llength $rows]} { lappend rows {} }
            set free 1
            foreach span [lindex $rows $r] {
                lassign $span a b
                if {$x1 < $b + 0.3 && $x2 > $a - 0.3} { set free 0 }
            }
            if {$free} {
                lset rows $r [concat [lindex $rows $r] [list [list $x1 $x2]]]
                dict set result $name $r
                break
            }
        }
    }
    return $result
}

# Place a row's units with their lowest metal on a level; returns each device with its units merged
proc place_row {units level} {
    set placed [dict create]
    foreach unit $units {
        set name [dict get $unit device]
        set made [dict get $unit made]
        set cell [place ${name}_u[dict get $unit index] $made [dict get $unit x] [above $made $level]]
        dict set cell nets [dict get $unit nets]
        dict lappend placed $name $cell
    }
    set devices [dict create]
    dict for {name cells} $placed {
        set strips {}
        set gates {}
        set strip_nets {}
        foreach cell $cells {
            lappend strips {*}[dict get $cell strips]
            lappend gates {*}[dict get $cell gates]
            lappend strip_nets {*}[dict get $cell nets]
        }
        dict set devices $name [dict create name $name strips $strips gates [lsort -real -index 0 $gates] nets $strip_nets]
    }
    return $devices
}

# Run a strip down into a ring's metal1
proc strip_down {dev index level} {
    lassign [lindex [dict get $dev strips] $index] x1 y1 x2 y2
    rect metal1 $x1 [expr {$level - 0.2}] $x2 $y1
}

# Join a device's gate pads and run them up on metal1 to a track at the given x
proc gate_up {dev name x} {
    set y [track_y $name]
    set gates [dict get $dev gates]
    lassign [lindex $gates 0] x1 y1
    lassign [lindex $gates end] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    rect metal1 [expr {$x - 0.145}] $y2 [expr {$x + 0.145}] [expr {$y + 0.13}]
    via1 $x $y
    touch $name $x
}

# Where a device's gate leaves its pads: the middle, or else the pad nearest it that keeps 0.5 um
# from every x in avoid
proc clear_gate_x {units name avoid} {
    set xs {}
    foreach unit $units {
        if {[dict get $unit device] ne $name} { continue }
        foreach pad [dict get $unit made gates] {
            lappend xs [expr {[dict get $unit x] + ([lindex $pad 0] + [lindex $pad 2]) / 2.0}]
        }
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set ranked {}
    foreach x [concat $middle $xs] {
        lappend ranked [list [expr {abs($x - $middle)}] $x]
    }
    foreach pair [lsort -real -index 0 $ranked] {
        set x [lindex $pair 1]
        set clear 1
        foreach other $avoid {
            if {abs($x - $other) < 0.5} { set clear 0 }
        }
        if {$clear} { return $x }
    }
    error "$name: no gate pad keeps clear of the strips above it"
}

# Tap bar across a ring, with metal1 on it except in the gaps (x1 x2 pairs) where wires cross
proc tap_bar {tap contact x1 y1 x2 y2 gaps} {
    set inset 0.12
    rect $tap $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set pieces {}
    set start $x1
    foreach gap [lsort -real -index 0 $gaps] {
        lappend pieces [list $start [lindex $gap 0]]
        set start [lindex $gap 1]
    }
    lappend pieces [list $start $x2]
    foreach piece $pieces {
        lassign $piece a b
        if {$b - $a < 0.5} { continue }
        rect metal1 $a $y1 $b $y2
        rect viali [expr {$a + $inset}] [expr {$y1 + $inset}] [expr {$b - $inset}] [expr {$y2 - $inset}]
    }
}

# Check the open cell against Magic's full rules and stop on any error
proc check_drc {cell} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set found [drc listall why]
    set count 0
    foreach {why boxes} $found {
        incr count [llength $boxes]
        foreach box [lrange $boxes 0 4] {
            puts "$cell: $why at [lmap value $box {format %.3f [expr {$value * 0.005}]}] um"
        }
    }
    puts "$cell: Magic DRC (full) found $count errors"
    if {$count > 0} { error "$cell: Magic DRC errors" }
}

proc write_cell {cell path} {
    select top cell
    save $cell
    file mkdir [file dirname $path]
    gds write $path
    puts "$cell: wrote $path"
}

drc off
snap internal

# ---------------------------------------------------------------------------
# Switch: one NMOS in a substrate ring, four tracks across the whole cell

open_cell sar_switch
set cell_prefix switch_

# Device units side by side, strips alternating between VCM and TOP
set device [dict get $sizes switch n]
set unit_nf [unit_fingers $device]
set units [expr {[dict get $device nf] / $unit_nf}]
set made [sized_cell [dict get $sizes switch] n nfet_01v8 top $unit_nf]
lassign [extent $made] - strip_low - pad_high
set strip_h [expr {[lindex [dict get $made strips] 0 3] - $strip_low}]
set unit_w [width $made]
set inside [expr {$implant + $ring_w + $tap_margin}]
set level $inside
set cells {}
for {set u 0} {$u < $units} {incr u} {
    set x [expr {$inside + $unit_w / 2.0 + $u * ($unit_w + $unit_gap)}]
    lappend cells [place Mn_u$u $made $x [above $made $level]]
}
set cell_w [expr {2 * $inside + $units * $unit_w + ($units - 1) * $unit_gap}]
set ring_top [expr {$level + $pad_high - $strip_low + $tap_margin}]
set cell_h [expr {$ring_top + $ring_w + $implant}]
tap_ring psubdiff psubdiffcont $implant $implant [expr {$cell_w - $implant}] [expr {$cell_h - $implant}] $ring_w {top}

# Tracks: VSS on the ring, VCM and TOP across the strips, G on the ring's bare top side
dict set tracks VSS [expr {$implant + $ring_w / 2.0}]
dict set tracks VCM [expr {$level + $strip_h / 4.0}]
dict set tracks TOP [expr {$level + 3.0 * $strip_h / 4.0}]
dict set tracks G [expr {$ring_top + $ring_w / 2.0}]
if {[track_y TOP] - [track_y VCM] - $port_w < 0.5} {
    error "sar_switch: fingers of [format %.2f $strip_h] um leave TOP under 0.5 um from VCM"
}
foreach name {TOP VCM G VSS} {
    dict set track_widths $name $port_w
    touch $name 0.25
    touch $name [expr {$cell_w - 0.25}]
}

set gates {}
for {set u 0} {$u < $units} {incr u} {
    set dev [lindex $cells $u]
    lappend gates {*}[dict get $dev gates]
    set index 0
    foreach net [lindex [strip_nets $unit_nf $units VCM TOP] $u] {
        strip_to $dev $index $net
        incr index
    }
}
gate_to [dict create gates [lsort -real -index 0 $gates]] G

# Ring to VSS at both corners and between the units
via1 [expr {$implant + $ring_w / 2.0}] [track_y VSS]
via1 [expr {$cell_w - $implant - $ring_w / 2.0}] [track_y VSS]
for {set u 1} {$u < $units} {incr u} {
    via1 [expr {$inside + $u * ($unit_w + $unit_gap) - $unit_gap / 2.0}] [track_y VSS]
}
draw_tracks

set index 1
foreach name {TOP VCM G VSS} {
    set y [track_y $name]
    port_label $name metal2 0 [expr {$y - $port_w / 2.0}] $cell_w [expr {$y + $port_w / 2.0}] $index
    incr index
}
puts "sar_switch: [g $cell_w] x [g $cell_h] um, tracks TOP [g [track_y TOP]] VCM [g [track_y VCM]] G [g [track_y G]] VSS [g [track_y VSS]]"
check_drc sar_switch
write_cell sar_switch $switch_gds

# ---------------------------------------------------------------------------
# Bootstrap: the MiM capacitor at the bottom, the reset devices in a row above it, the other NMOS
# and the PMOS side by side above them, ports in one channel along the top edge

open_cell sar_bootstrap
set cell_prefix boot_
set devices [dict get $sizes bootstrap devices]
set cap_w [dict get $sizes bootstrap cap w]
set cap_l [dict get $sizes bootstrap cap l]

# Capacitor outline
set capm_x1 $plate_margin
set capm_y1 $plate_margin
set capm_x2 [expr {$capm_x1 + $cap_w}]
set capm_y2 [expr {$capm_y1 + $cap_l}]

# Rows, each device listed with the net of its left strip. The resets sit in the lower half of a
# substrate ring with a bar across it, the other NMOS in the upper half, and the PMOS beside them in a
# well of their own on net top.
set inside [expr {$implant + $ring_w + $tap_margin}]
set reset_units [row_units $devices {reset VSS reset_late VSS} $inside]
set n_units [row_units $devices {input bottom start bottom follow bottom discharge VSS cascode cascode_source} $inside]
set n_ring_x2 [expr {max([row_right $reset_units], [row_right $n_units]) + $tap_margin + $ring_w}]
set well_x1 [expr {$n_ring_x2 + 0.15}]
set p_ring_x1 [expr {$well_x1 + 0.2}]
set p_units [row_units $devices {transfer G shut transfer_gate charge top keep VDD} [expr {$p_ring_x1 + $ring_w + $tap_margin}]]
set p_ring_x2 [expr {[row_right $p_units] + $tap_margin + $ring_w}]
set well_x2 [expr {$p_ring_x2 + 0.2}]

# Bring the reset gates up through the bar away from the VSS strips that come down to it from above
set vss_xs {}
foreach unit $n_units {
    foreach net [dict get $unit nets] x [strip_xs $unit] {
        if {$net eq "VSS"} { lappend vss_xs $x }
    }
}
set reset_gates {reset sb_lower reset_late en_lower}
set gate_x [dict create]
foreach name {reset reset_late} {
    dict set gate_x $name [clear_gate_x $reset_units $name $vss_xs]
}

# Risers, clear of the landing zones where they reach the port channel
set riser_x [dict create]
dict set riser_x bottom [after_device $n_units input]
dict set riser_x vcm_lower [expr {max([after_device $n_units input], $landing + 0.5)}]
dict set riser_x sb_lower [expr {max([dict get $riser_x vcm_lower] + 0.8, [dict get $gate_x reset] + 0.6)}]
dict set riser_x en_lower [expr {max([dict get $riser_x sb_lower] + 0.8, [dict get $gate_x reset_late] + 0.6)}]
dict set riser_x g_lower [expr {($n_ring_x2 + $well_x1) / 2.0}]
dict set riser_x transfer_gate [after_device $p_units transfer]
dict set riser_x vdd_lower [after_device $p_units charge]

# Drop to the bottom plate below the reset row's first bottom strip
foreach unit $reset_units {
    set found [lsearch [dict get $unit nets] bottom]
    if {$found >= 0} {
        set bottom_x [lindex [strip_xs $unit] $found]
        break
    }
}

# Stack the channel tracks, every strip net but the rings' own, in as few rows as they allow. The
# resets' gate tracks take the lowest rows of the upper channel, which no strip of the upper row reaches.
set lower [dict create bottom bottom VCM vcm_lower G g_lower VDD vdd_lower transfer_gate transfer_gate cascode_source cascode_source]
set spans [dict create]
foreach unit [concat $n_units $p_units] {
    foreach net [dict get $unit nets] x [strip_xs $unit] {
        if {[dict exists $lower $net]} { dict lappend spans [dict get $lower $net] $x }
    }
}
foreach unit $reset_units {
    foreach net [dict get $unit nets] x [strip_xs $unit] {
        if {$net eq "bottom"} { dict lappend spans reset_bottom $x }
    }
}
dict for {name x} $riser_x {
    dict lappend spans $name $x
}
dict lappend spans reset_bottom [dict get $riser_x bottom] $bottom_x
dict lappend spans sb_lower [dict get $gate_x reset]
dict lappend spans en_lower [dict get $gate_x reset_late]
dict for {name xs} $spans {
    dict set spans $name [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
}
set gate_rows [stack_rows {sb_lower en_lower} $spans]
set rows [stack_rows {bottom vcm_lower g_lower vdd_lower transfer_gate cascode_source} $spans]
set gate_count [expr {[tcl::mathfunc::max {*}[dict values $gate_rows]] + 1}]
set row_count [expr {[tcl::mathfunc::max {*}[dict values $rows]] + 1}]

# Heights: ring bottom far enough above capm for the bottom riser, the reset row, the bar, the upper
# channel and row, the ring top
set ring_y1 [expr {$capm_y2 + $mim_clear + 0.2 - $ring_w - 0.45}]
set ring_y1 [expr {max($ring_y1, $capm_y2 + $plate_top_margin + 0.2)}]
dict set tracks reset_bottom [expr {$ring_y1 + $ring_w + 0.45}]
set reset_level [expr {[track_y reset_bottom] + 0.45}]
set reset_devices [place_row $reset_units $reset_level]
set bar_y1 [expr {[row_top $reset_level {*}[lmap unit $reset_units {dict get $unit made}]] + $tap_margin}]
set bar_y2 [expr {$bar_y1 + $ring_w}]
set channel [expr {$bar_y2 + 0.45}]
dict for {name row} $gate_rows {
    dict set tracks $name [expr {$channel + $row * $track_pitch}]
}
dict for {name row} $rows {
    dict set tracks $name [expr {$channel + ($gate_count + $row) * $track_pitch}]
}
set level [expr {$channel + ($gate_count + $row_count - 1) * $track_pitch + 0.45}]
set n_devices [place_row $n_units $level]
set p_devices [place_row $p_units $level]
set high [row_top $level {*}[lmap unit [concat $n_units $p_units] {dict get $unit made}]]
set ring_y2 [expr {$high + $tap_margin + $ring_w}]

# Port channel: VSS over the ring tops beside the transfer device's gate track, then the ports
dict set tracks VSS [expr {$ring_y2 - $ring_w / 2.0}]
dict set tracks transfer_gate_upper [track_y VSS]
set index 1
foreach name {G SB EN S VDD VCM} {
    dict set tracks $name [expr {[track_y VSS] + $index * $port_pitch}]
    incr index
}
set ports {S SB EN VCM G VDD VSS}
foreach name $ports {
    dict set track_widths $name $port_w
    touch $name 0.25
    touch $name $landing
}
set cell_h [expr {[track_y VCM] + $port_w / 2.0}]

# Rings, bar and well; the ring tops stay bare so the gates' metal1 can cross them
tap_ring psubdiff psubdiffcont $implant $ring_y1 $n_ring_x2 $ring_y2 $ring_w {top}
set gaps {}
dict for {name x} $gate_x {
    lappend gaps [list [expr {$x - 0.345}] [expr {$x + 0.345}]]
}
tap_bar psubdiff psubdiffcont $implant $bar_y1 $n_ring_x2 $bar_y2 $gaps
tap_ring nsubdiff nsubdiffcont $p_ring_x1 $bar_y1 $p_ring_x2 $ring_y2 $ring_w {top}
rect nwell $well_x1 [expr {$bar_y1 - 0.2}] $well_x2 [expr {$ring_y2 + 0.2}]

# Strips: the substrate and well nets straight down into their ring or the bar, the rest to the
# channel below their row
foreach {devs own ring_metal tracks_of} [list $reset_devices VSS [expr {$ring_y1 + $ring_w}] {bottom reset_bottom} \
                                              $n_devices VSS $bar_y2 $lower $p_devices top $bar_y2 $lower] {
    dict for {name dev} $devs {
        set index 0
        foreach net [dict get $dev nets] {
            if {$net eq $own} {
                strip_down $dev $index $ring_metal
            } else {
                strip_to $dev $index [dict get $tracks_of $net]
            }
            incr index
        }
    }
}

# Gates: the resets' up through the bar, the others straight to the port channel
dict for {name dev} $reset_devices {
    gate_up $dev [dict get $reset_gates $name] [dict get $gate_x $name]
}
dict for {name dev} [dict merge $n_devices $p_devices] {
    set gate [lindex [dict get $nets $name] 1]
    gate_to $dev [expr {$gate eq "transfer_gate" ? "transfer_gate_upper" : $gate}]
}

riser [dict get $riser_x bottom] reset_bottom bottom
riser [dict get $riser_x vcm_lower] vcm_lower VCM
riser [dict get $riser_x sb_lower] sb_lower SB
riser [dict get $riser_x en_lower] en_lower EN
riser [dict get $riser_x g_lower] g_lower G
riser [dict get $riser_x vdd_lower] vdd_lower VDD
riser [dict get $riser_x transfer_gate] transfer_gate transfer_gate_upper

# Substrate ring to VSS at its top corners
foreach x [list [expr {$implant + $ring_w / 2.0}] [expr {$n_ring_x2 - $ring_w / 2.0}]] {
    via1 $x [track_y VSS]
    touch VSS $x
}

# Capacitor: plate, capm, contact and top plate on metal4
set plate_x2 [expr {$capm_x2 + $plate_margin}]
set plate_y2 [expr {$capm_y2 + $plate_top_margin}]
rect metal3 0 0 $plate_x2 $plate_y2
rect mimcap $capm_x1 $capm_y1 $capm_x2 $capm_y2
rect metal4 [expr {$capm_x1 + 0.195}] [expr {$capm_y1 + 0.195}] [expr {$capm_x2 - 0.195}] [expr {$capm_y2 - 0.195}]
rect mimcc [expr {$capm_x1 + 0.2}] [expr {$capm_y1 + 0.2}] [expr {$capm_x2 - 0.2}] [expr {$capm_y2 - 0.2}]

# Bottom plate: a metal2 drop from its track to a via2 in the plate's top margin, 0.1 um clear of capm
set drop_y [expr {$capm_y2 + 0.1 + 0.14}]
rect metal2 [expr {$bottom_x - 0.15}] [expr {$drop_y - 0.2}] [expr {$bottom_x + 0.15}] [track_y reset_bottom]
via2 $bottom_x $drop_y

# Top plate to the well ring's right side: metal4 up past the capm clearance, then down to metal1
set stack_x [expr {$p_ring_x2 - $ring_w / 2.0}]
set stack_y [expr {max($capm_y2 + $mim_clear + 0.55, $bar_y1 + 1.2)}]
set tab_x [expr {min($stack_x, $capm_x2 - 0.6)}]
set arm_y [expr {$stack_y + 0.25}]
rect metal4 [expr {$tab_x - 0.2}] [expr {$capm_y2 - 0.6}] [expr {$tab_x + 0.2}] [expr {$arm_y + 0.25}]
rect metal4 [expr {$tab_x - 0.2}] [expr {$arm_y - 0.25}] [expr {$stack_x + 0.225}] [expr {$arm_y + 0.25}]
rect metal3 [expr {$stack_x - 0.225}] [expr {$stack_y - 0.5}] [expr {$stack_x + 0.225}] [expr {$stack_y + 0.5}]
rect via3 [expr {$stack_x - 0.16}] [expr {$arm_y - 0.16}] [expr {$stack_x + 0.16}] [expr {$arm_y + 0.16}]
rect metal2 [expr {$stack_x - 0.225}] [expr {$stack_y - 1.0}] [expr {$stack_x + 0.225}] [expr {$stack_y - 0.05}]
via2 $stack_x [expr {$stack_y - 0.25}]
via1 $stack_x [expr {$stack_y - 0.75}]

draw_tracks

set index 1
foreach name $ports {
    set xs [dict get $reach $name]
    set y [track_y $name]
    port_label $name metal2 0 [expr {$y - $port_w / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $port_w / 2.0}] $index
    incr index
}
set cell_w [expr {max($well_x2, $plate_x2)}]
set report {}
foreach name $ports {
    lappend report $name [g [track_y $name]] [g [expr {[tcl::mathfunc::max {*}[dict get $reach $name]] + 0.25}]]
}
puts "sar_bootstrap: [g $cell_w] x [g $cell_h] um, port tracks (name y right end) $report"
check_drc sar_bootstrap
write_cell sar_bootstrap $bootstrap_gds
quit -noprompt
