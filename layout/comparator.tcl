# Comparator layout
#
# Run from an empty build folder with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Sizes come from cells/comparator.sizes.json, the file that the schematic is written from.
# The script writes the GDS file named by COMPARATOR_GDS (default ../gds/comparator.gds).

source [file join [file dirname [info script]] devices.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sizes_file [file join $root cells comparator.sizes.json]
set out_gds [expr {[info exists ::env(COMPARATOR_GDS)] ? $::env(COMPARATOR_GDS) : [file normalize ../gds/comparator.gds]}]
set sizes [dict get [read_json $sizes_file] devices]

drc off
snap internal
open_cell comparator

# Device cells
set c_tail [sized_cell $sizes Mtail nfet_01v8 bottom]
set c_in1 [sized_cell $sizes Min1 nfet_01v8 top 2]
set c_in2 [sized_cell $sizes Min2 nfet_01v8 top 2]
set c_dummy [make_cell nfet_01v8 [expr {[dict get $sizes Min2 w] / [dict get $sizes Min2 nf]}] [dict get $sizes Min2 l] 1 top]
set c_mid1 [sized_cell $sizes Mmid1 nfet_01v8 top]
set c_mid2 [sized_cell $sizes Mmid2 nfet_01v8 top]
set c_latn1 [sized_cell $sizes Mlatn1 nfet_01v8 top]
set c_latn2 [sized_cell $sizes Mlatn2 nfet_01v8 top]
set c_invn1 [sized_cell $sizes Minvn1 nfet_01v8 top]
set c_invn2 [sized_cell $sizes Minvn2 nfet_01v8 top]
# Below L = 0.5 um the generator puts a multi-finger device's gate contacts on both sides, which the
# wiring can't reach, so a short latch pull-up is drawn one finger to a cell
set latp_nf [dict get $sizes Mlatp1 nf]
set latp_unit_nf [expr {[dict get $sizes Mlatp1 l] < 0.5 ? 1 : $latp_nf}]
set latp_units [expr {$latp_nf / $latp_unit_nf}]
set c_latp1 [sized_cell $sizes Mlatp1 pfet_01v8 top $latp_unit_nf]
set c_latp2 [sized_cell $sizes Mlatp2 pfet_01v8 top $latp_unit_nf]
set c_ltail [sized_cell $sizes Mltail pfet_01v8 top]
set c_invp1 [sized_cell $sizes Minvp1 pfet_01v8 top]
set c_invp2 [sized_cell $sizes Minvp2 pfet_01v8 top]
set c_pre1 [sized_cell $sizes Mpre1 pfet_01v8 top]
set c_pre2 [sized_cell $sizes Mpre2 pfet_01v8 top]

# Rows are mirror images about x = 0: path 1 (INP, fp, latn, OUTN) on the left.
set units [expr {[dict get $sizes Min1 nf] / 2}]
if {$units != [dict get $sizes Min2 nf] / 2 || $units % 2 != 0} {
    error "Min1 and Min2 need equal nf, a multiple of 4, for the common-centroid pair"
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
