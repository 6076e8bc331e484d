# Binary CDAC layout

set unit_side 2.0
set output [expr {[info exists env(CDAC_GDS)] ? $env(CDAC_GDS) : "build/layout/sar_cdac.gds"}]

# units per capacitor, the dummy last
set units {8 256 7 128 6 64 5 32 4 16 3 8 2 4 1 2 0 1 d 1}

# driver widths in um, index = capacitor
set ref_width {8 20 7 10 6 5 5 2.5 4 1.25 3 0.625 2 0.625 1 0.625 0 0.625}
set gnd_width {8 4 7 2 6 1 5 0.5 4 0.42 3 0.42 2 0.42 1 0.42 0 0.42}
set vcm_width {8 8 7 4 6 2 5 2 4 2 3 1 2 1 1 1 0 1}
set dummy_width 1
set top_width 16

set bits {8 7 6 5 4 3 2 1 0}
set nets {8 7 6 5 4 3 2 1 0 d}
set columns 32
set rows 16

# unit pitch
# Foreign met3, a neighbour's contact tab too, keeps 1.34 um from every capm (capm.11).
set s $unit_side
set pitch_x [expr {$s + 3.05}]
set pitch_y [expr {$s + 1.6}]
set north_gap 3.0
set tab_lo [expr {$s / 2 + 0.2}]
set tab_hi [expr {$s / 2 + 1.66}]
set tab_mid [expr {($tab_lo + $tab_hi) / 2}]
set plate_lo [expr {-$s / 2 - 0.2}]
set plate_hi [expr {$s / 2 + 0.2}]

# centre channel
# The mixed centre columns reach their own tracks in a channel between them.
set channel_nets {0 1 2 3 4 d}
set track_pitch 0.8
set track_width 0.4
set channel_gap [expr {0.5 + ([llength $channel_nets] - 1) * $track_pitch + 1.6}]
set channel_extra [expr {$channel_gap - ($pitch_x - ($s + 1.86))}]

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y width height} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $name c $layer
}

# via stacks, each cut centred on (x, y)
# Metals go down first, because paint over a contact replaces it.
proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.28 0.45
    centred m3 $x $y 0.45 0.45
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.45 0.45
    centred m4 $x $y 0.45 0.45
    centred via3 $x $y 0.32 0.32
}

proc column_x {column} {
    global pitch_x channel_extra columns
    set x [expr {$column * $pitch_x}]
    if {$column >= $columns / 2} {
        set x [expr {$x + $channel_extra}]
    }
    return $x
}

proc row_y {row} {
    global pitch_y north_gap rows
    set y [expr {$row * $pitch_y}]
    if {$row >= $rows} {
        set y [expr {$y + $north_gap}]
    }
    return $y
}

# place one MIM unit with its capm centred on (x, y)
# The kit draws its devices at the origin of the edit cell, so each is drawn once in a cell of its own.
proc mim_unit {x y} {
    box values [grid [expr {$x + 0.73}]]um [grid $y]um [grid [expr {$x + 0.73}]]um [grid $y]um
    getcell sar_cdac_unit child 0 0
}

# short a unit's plates through its own contact tab
proc short_unit {x y} {
    global s
    rect m4 [expr {$x + $s / 2 - 0.4}] [expr {$y - 0.3}] [expr {$x + $s / 2 + 1.4}] [expr {$y + 0.3}]
}

# assign array positions
# Outer columns are whole capacitors in a binary ruler order mirrored about the centre, so 8 7 8 6 8 7 8 5
# from the centre outward; the two centre columns hold capacitors 4 to 0 and the dummy.
set centre_low {4 3 4 2 4 3 4}
proc kind {column row} {
    global columns rows centre_low
    set half [expr {$columns / 2}]
    set distance [expr {$column < $half ? $half - 1 - $column : $column - $half}]
    if {$distance > 0} {
        if {$distance % 2 == 1} {return 8}
        if {$distance % 4 == 2} {return 7}
        if {$distance % 8 == 4} {return 6}
        return 5
    }
    set mirrored [expr {$row < $rows / 2 ? $row : $rows - 1 - $row}]
    if {$mirrored < $rows / 2 - 1} {
        return [lindex $centre_low $mirrored]
    }
    # the centre four: capacitor 1 on the diagonal, capacitor 0 and the dummy beside it
    set left [expr {$column < $half}]
    set low [expr {$row < $rows / 2}]
    if {$left == $low} {return 1}
    return [expr {$left ? 0 : "d"}]
}

foreach net $nets {set positions($net) {}}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend positions([kind $column $row]) [list $column $row]
    }
}

# claim each capacitor's units, the spare ones become shorted dummies
array set net_at {}
foreach net $nets {
    set wanted [dict get $units $net]
    if {$wanted > [llength $positions($net)]} {
        error "capacitor $net wants $wanted units, the pattern has [llength $positions($net)]"
    }
    foreach position [lrange $positions($net) 0 [expr {$wanted - 1}]] {
        set net_at($position) $net
    }
    foreach position [lrange $positions($net) $wanted end] {
        set net_at($position) spare
    }
}
puts "assigned [array size net_at] positions"

# report each capacitor's centroid against the centre, in unit pitches
foreach net $nets {
    set count 0
    set dx 0.0
    set dy 0.0
    foreach {position owner} [array get net_at] {
        if {$owner ne $net} continue
        lassign $position column row
        incr count
        set dx [expr {$dx + $column - ($columns - 1) / 2.0}]
        set dy [expr {$dy + $row - ($rows - 1) / 2.0}]
    }
    puts [format "capacitor %s: size %d, centroid %+.2f %+.2f" $net $count [expr {$dx / $count}] [expr {$dy / $count}]]
}

# draw the unit
load sar_cdac_unit
snap internal
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w $unit_side l $unit_side]]
load sar_cdac_build

# draw array units
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [column_x $column]
        set y [row_y $row]
        mim_unit $x $y
        if {$net_at([list $column $row]) eq "spare"} {
            short_unit $x $y
        }
    }
}
puts "drew the array"

# draw the dummy ring
set ring {}
for {set column -1} {$column <= $columns} {incr column} {
    lappend ring [list $column -1] [list $column $rows]
}
for {set row 0} {$row < $rows} {incr row} {
    lappend ring [list -1 $row] [list $columns $row]
}
foreach position $ring {
    lassign $position column row
    set x [column_x $column]
    set y [row_y $row]
    mim_unit $x $y
    short_unit $x $y
}

# tie the ring plates together on met3
for {set column -1} {$column < $columns} {incr column} {
    foreach row [list -1 $rows] {
        set y [row_y $row]
        rect m3 [expr {[column_x $column] + $tab_hi - 0.1}] [expr {$y + $plate_lo}] \
            [expr {[column_x [expr {$column + 1}]] + $plate_lo + 0.1}] [expr {$y + $plate_hi}]
    }
}
foreach column [list -1 $columns] {
    set x [column_x $column]
    for {set row -1} {$row < $rows} {incr row} {
        rect m3 [expr {$x + $tab_lo}] [expr {[row_y $row] + $plate_hi - 0.1}] \
            [expr {$x + $tab_hi}] [expr {[row_y [expr {$row + 1}]] + $plate_lo + 0.1}]
    }
}
puts "drew the ring"

# join the top plates
# One met4 strap runs over each column's plates into a bus in the widened gap under the north ring row.
set bus_y [expr {([row_y [expr {$rows - 1}]] + [row_y $rows]) / 2}]
set spine_x [expr {[column_x $columns] + $tab_hi + 1.6}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    rect m4 [expr {$x - 0.5}] [expr {-$pitch_y / 2}] [expr {$x + 0.5}] $bus_y
}
rect m4 [expr {[column_x 0] - 0.5}] [expr {$bus_y - 1}] [expr {$spine_x + 0.75}] [expr {$bus_y + 1}]

# shield each bottom-plate tab from the next column's top plate
# A tab couples about 0.1 fF to a neighbouring top plate, which the units beside the ring and the channel lack.
# Grounded met4 strips between the columns give every unit the same surroundings.
set shield_x [expr {$s / 2 + 2.1}]
for {set column -1} {$column < $columns} {incr column} {
    set x [expr {[column_x $column] + $shield_x}]
    rect m4 $x [expr {[row_y -1] - 0.3}] [expr {$x + 0.3}] [expr {[row_y [expr {$rows - 1}]] + $s / 2 + 1}]
    rect m4 [expr {[column_x $column] + $tab_hi - 0.2}] [expr {[row_y -1] - 0.3}] [expr {$x + 0.3}] [expr {[row_y -1] + 0.3}]
}

# route bottom plates of the whole columns
# Each column is joined on met3 beside the strap and leaves south on met2 under the ring.
set tracks {}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    if {[kind $column 0] ni {8 7 6 5}} continue
    set net $net_at([list $column 0])
    set last 0
    while {$last + 1 < $rows && $net_at([list $column [expr {$last + 1}]]) eq $net} {incr last}
    for {set row [expr {$last + 1}]} {$row < $rows} {incr row} {
        if {$net_at([list $column $row]) ne "spare"} {
            error "column $column is not one capacitor from row 0"
        }
    }
    for {set row 0} {$row < $last} {incr row} {
        rect m3 [expr {$x + $tab_lo}] [expr {[row_y $row] + $plate_hi - 0.1}] \
            [expr {$x + $tab_hi}] [expr {[row_y [expr {$row + 1}]] + $plate_lo + 0.1}]
    }
    via2 [expr {$x + $tab_mid}] [expr {$plate_lo + 0.45}]
    lappend tracks [list $net [expr {$x + $tab_mid}] [expr {$plate_lo + 0.45}]]
}

# route bottom plates of the centre columns
# Stubs on met3 reach each net's met2 track in the channel.
set left_edge [expr {[column_x [expr {$columns / 2 - 1}]] + $tab_hi}]
set right_edge [expr {[column_x [expr {$columns / 2}]] + $plate_lo}]
foreach net $channel_nets {
    set track_x($net) [expr {$left_edge + 0.5 + [lsearch $channel_nets $net] * $track_pitch}]
    set track_top($net) ""
}
foreach column [list [expr {$columns / 2 - 1}] [expr {$columns / 2}]] {
    for {set row 0} {$row < $rows} {incr row} {
        set net $net_at([list $column $row])
        if {$net eq "spare"} continue
        set y [row_y $row]
        if {$column < $columns / 2} {
            rect m3 [expr {$left_edge - 0.1}] [expr {$y - 0.25}] [expr {$track_x($net) + 0.25}] [expr {$y + 0.25}]
        } else {
            rect m3 [expr {$right_edge + 0.1}] [expr {$y - 0.25}] [expr {$track_x($net) - 0.25}] [expr {$y + 0.25}]
        }
        via2 $track_x($net) $y
        if {$track_top($net) eq "" || $y > $track_top($net)} {set track_top($net) $y}
    }
}
foreach net $channel_nets {
    if {$track_top($net) ne ""} {
        lappend tracks [list $net $track_x($net) $track_top($net)]
    }
}
puts "routed [llength $tracks] bottom-plate tracks"

# bottom-plate buses
# Buses keep 1.2 um from the ring's plates (capm.2b_a).
set bus_top [expr {[row_y -1] - $s / 2 - 1.55}]
set bus_pitch 1.2
foreach net $nets {
    set bus($net) [expr {$bus_top - 0.3 - [lsearch $nets $net] * $bus_pitch}]
}
set driver_top [expr {$bus($net) - 1.2}]

# driver rows
set row_pitch 6.0
set row_ref [expr {$driver_top - 3.0}]
set row_gnd [expr {$row_ref - $row_pitch}]
set row_vcmn [expr {$row_gnd - $row_pitch}]
set row_vcmp [expr {$row_vcmn - $row_pitch}]

# draw one transistor size in a cell of its own and measure it
# The kit moves contacts and rings with the width, so every size is measured once.
proc bbox_um {} {
    lassign [select bbox] x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

proc device_cell {model w nf} {
    global devices
    set name [string map {. p} "sar_cdac_${model}_w${w}_nf${nf}"]
    if {[info exists devices($name)]} {return $devices($name)}
    load $name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [dict create w $w l 0.15 nf $nf viagb 100]]
    box values -20um -20um 20um 20um
    select area
    set outline [bbox_um]
    set half [expr {$w / 2.0}]
    box values -20um [grid [expr {-$half / 2}]]um 20um [grid [expr {$half / 2}]]um
    select area m1
    set strips [bbox_um]
    box values -20um -20um 20um [grid [expr {-$half - 0.55}]]um
    select area m1
    set ring [bbox_um]
    box values -20um [grid [expr {$half + 0.05}]]um 20um [grid [expr {$half + 0.6}]]um
    select area m1
    set top_pads [bbox_um]
    box values -20um [grid [expr {-$half - 0.6}]]um 20um [grid [expr {-$half - 0.05}]]um
    select area m1
    set bottom_pads [bbox_um]
    select clear
    load sar_cdac_build
    set devices($name) [dict create name $name outline $outline strips $strips ring $ring top_pads $top_pads bottom_pads $bottom_pads]
    return $devices($name)
}

# place one transistor and wire it
# Drain strap goes west to the group's drop, source strap east to the rail via at the row's centre line.
proc fet {model w_total nf x_left y gate drop_x source_layer} {
    set w [grid [expr {$w_total / double($nf)}]]
    set shape [device_cell $model $w $nf]
    lassign [dict get $shape outline] ox1 oy1 ox2 oy2
    set x [grid [expr {$x_left - $ox1}]]
    box values ${x}um [grid $y]um ${x}um [grid $y]um
    getcell [dict get $shape name] child 0 0

    # finger strips
    lassign [dict get $shape strips] sx1 sy1 sx2 sy2
    set first [expr {$x + $sx1 + 0.115}]
    set last [expr {$x + $sx2 - 0.115}]
    set step [expr {$nf > 0 ? ($last - $first) / $nf : 0}]
    set half [expr {$w / 2.0}]
    if {$nf == 1} {
        set drains [list $first]
        set sources [list $last]
        set drain_y $y
        set source_y $y
    } else {
        set drains {}
        set sources {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend [expr {$i % 2 ? "drains" : "sources"}] [expr {$first + $i * $step}]
        }
        set drain_y [expr {$y - $half + 0.2}]
        set source_y [expr {$y + $half - 0.2}]
    }

    # drain strap
    foreach strip $drains {via1 $strip $drain_y}
    rect m2 $drop_x [expr {$drain_y - 0.13}] [lindex $drains end] [expr {$drain_y + 0.13}]

    # source strap to the rail
    foreach strip $sources {via1 $strip $source_y}
    set rail_x [expr {$x + $ox2 + 0.4}]
    rect m2 [lindex $sources 0] [expr {$source_y - 0.13}] [expr {$rail_x + 0.14}] [expr {$source_y + 0.13}]
    rect m2 [expr {$rail_x - 0.14}] [expr {min($source_y, $y) - 0.13}] [expr {$rail_x + 0.14}] [expr {max($source_y, $y) + 0.13}]
    via2 $rail_x $y

    # gate straps and pin
    lassign [dict get $shape top_pads] tx1 ty1 tx2 ty2
    set pad_lo [expr {$y + $ty1}]
    set pad_hi [expr {$y + $ty2}]
    if {$nf == 1} {
        # widen the lone pads to the met1 minimum area
        rect m1 [expr {$x + $tx1}] $pad_lo [expr {$x + $tx2}] [expr {$pad_hi + 0.14}]
        lassign [dict get $shape bottom_pads] bx1 by1 bx2 by2
        rect m1 [expr {$x + $bx1}] [expr {$y + $by1 - 0.14}] [expr {$x + $bx2}] [expr {$y + $by2}]
        tag $gate m1 $x [expr {($pad_lo + $pad_hi) / 2}]
    } else {
        set join_x [expr {$first - 0.4}]
        rect m1 [expr {$join_x - 0.1}] [expr {$pad_lo}] [expr {$x + $tx2}] $pad_hi
        lassign [dict get $shape bottom_pads] bx1 by1 bx2 by2
        rect m1 [expr {$join_x - 0.1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}]
        rect m1 [expr {$join_x - 0.1}] [expr {$y + $by1}] [expr {$join_x + 0.1}] $pad_hi
        tag $gate m1 $join_x $y
    }

    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    return [dict create outline [list [expr {$x + $ox1}] [expr {$y + $oy1}] [expr {$x + $ox2}] [expr {$y + $oy2}]] right [expr {$rail_x + 0.3}] ring_x1 [expr {$x + $rx1}] ring_x2 [expr {$x + $rx2}] \
        ring_y1 [expr {$y + $ry1}] ring_y2 [expr {$y + $ry2}] drain_y $drain_y]
}

proc fingers {width} {
    return [expr {max(1, int(ceil($width / 2.0 - 1e-9)))}]
}

# keep a drop clear of every bottom-plate track
proc free_x {x} {
    global tracks
    set moved 1
    while {$moved} {
        set moved 0
        foreach track $tracks {
            if {abs([lindex $track 1] - $x) < 1.0} {
                set x [expr {[lindex $track 1] + 1.0}]
                set moved 1
            }
        }
    }
    return $x
}

# list the driver groups
# Rows from north to south hold the VREF pfets, the ground nfets, the VCM nfets and the VCM pfets.
set driver_rows {ref gnd vcmn vcmp}
set row_y_of [dict create ref $row_ref gnd $row_gnd vcmn $row_vcmn vcmp $row_vcmp]
set row_model [dict create ref sky130_fd_pr__pfet_01v8 gnd sky130_fd_pr__nfet_01v8 \
    vcmn sky130_fd_pr__nfet_01v8 vcmp sky130_fd_pr__pfet_01v8]
set groups {}
foreach k $bits {
    lappend groups [list $k [dict create ref [list [dict get $ref_width $k] ref_gate$k] \
        gnd [list [dict get $gnd_width $k] gnd_gate$k] vcmn [list [dict get $vcm_width $k] vcm_on$k] \
        vcmp [list [dict get $vcm_width $k] vcm_off$k]]]
}
lappend groups [list d [dict create vcmn [list $dummy_width hold] vcmp [list $dummy_width hold_b]]]
lappend groups [list t [dict create vcmn [list $top_width sample_top] vcmp [list $top_width sample_top_b]]]

# place the driver groups
# Each group's bottom-plate drop runs on met2 down its west side; the top-plate switch sits under the spine.
set cursor 0.0
foreach row $driver_rows {
    set placed($row) {}
    set row_end($row) 0
}
foreach group $groups {
    lassign $group net parts
    if {$net eq "t"} {
        set drop [expr {max($cursor + 0.2, $spine_x)}]
    } else {
        set drop [free_x [expr {$cursor + 0.2}]]
    }
    set drop_x($net) $drop
    set cursor [expr {$drop - 0.2}]
    set right $cursor
    foreach row $driver_rows {
        if {![dict exists $parts $row]} continue
        lassign [dict get $parts $row] width gate
        set result [fet [dict get $row_model $row] $width [fingers $width] [expr {$cursor + 1.0}] \
            [dict get $row_y_of $row] $gate $drop m3]
        lappend placed($row) $result
        set right [expr {max($right, [dict get $result right])}]
        set row_end($row) [dict get $result right]
        set drop_low($net) [expr {[dict get $result drain_y] - 0.13}]
    }
    set cursor [expr {$right + 0.5}]
}
puts "placed [llength $groups] driver groups"

# body and source rails
set rail_start -0.9
set tie_x [expr {[column_x -1] + $tab_mid}]
foreach row $driver_rows {
    set y [dict get $row_y_of $row]
    set low 0
    foreach result $placed($row) {set low [expr {min($low, [dict get $result ring_y1] - $y)}]}
    set body_y($row) [expr {$y + $low - 0.35}]
    foreach result $placed($row) {
        rect m1 [dict get $result ring_x1] [expr {$body_y($row) - 0.15}] [dict get $result ring_x2] [dict get $result ring_y2]
    }
    set start [expr {$row in {gnd vcmn} ? $tie_x - 0.3 : $rail_start}]
    rect m1 $start [expr {$body_y($row) - 0.15}] $row_end($row) [expr {$body_y($row) + 0.15}]
    set start [expr {$row in {vcmn vcmp} ? $rail_start - 0.6 : $rail_start}]
    rect m3 $start [expr {$y - 0.225}] $row_end($row) [expr {$y + 0.225}]
}

# join sources to bodies where they are one net
foreach row {ref gnd} {
    set y [dict get $row_y_of $row]
    via2 [expr {$rail_start + 0.3}] $y
    rect m2 [expr {$rail_start + 0.16}] $body_y($row) [expr {$rail_start + 0.44}] $y
    via1 [expr {$rail_start + 0.3}] $body_y($row)
}

# join the VCM rails
rect m3 [expr {$rail_start - 0.6}] $row_vcmp [expr {$rail_start - 0.2}] $row_vcmn

# n-wells, VREF for the row of VREF pfets and VDD for the VCM pfets
foreach row {ref vcmp} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach result $placed($row) {
        lassign [dict get $result outline] ox1 oy1 ox2 oy2
        set x1 [expr {min($x1, $ox1)}]; set y1 [expr {min($y1, $oy1)}]
        set x2 [expr {max($x2, $ox2)}]; set y2 [expr {max($y2, $oy2)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# tie the ring to ground
rect m3 [expr {$tie_x - 0.3}] [expr {[row_y -1] + $plate_lo + 0.1}] [expr {$tie_x + 0.3}] $body_y(vcmn)
foreach row {gnd vcmn} {
    via2 $tie_x $body_y($row)
    via1 $tie_x $body_y($row)
}

# bottom-plate tracks, buses and drops
foreach net $nets {
    set low $drop_x($net)
    set high $drop_x($net)
    foreach track $tracks {
        lassign $track track_net x y
        if {$track_net ne $net} continue
        rect m2 [expr {$x - $track_width / 2}] [expr {$bus($net) - 0.225}] [expr {$x + $track_width / 2}] $y
        via2 $x $bus($net)
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
    rect m3 [expr {$low - 0.3}] [expr {$bus($net) - 0.3}] [expr {$high + 0.3}] [expr {$bus($net) + 0.3}]
    via2 $drop_x($net) $bus($net)
    rect m2 [expr {$drop_x($net) - 0.2}] $drop_low($net) [expr {$drop_x($net) + 0.2}] [expr {$bus($net) + 0.225}]
    tag bot$net m3 [expr {$low - 0.1}] $bus($net)
}

# top-plate spine down to the top-plate switch
set join_y [expr {$bus_top + 0.5}]
rect m4 [expr {$spine_x - 0.75}] [expr {$join_y - 0.3}] [expr {$spine_x + 0.75}] $bus_y
centred m3 $spine_x $join_y 0.6 0.6
via3 $spine_x $join_y
via2 $spine_x $join_y
rect m2 [expr {$spine_x - 0.2}] $drop_low(t) [expr {$spine_x + 0.2}] $join_y
tag top m4 $spine_x [expr {$join_y + 1.0}]

# supply and ground pins
tag vref m1 [expr {$rail_start + 0.1}] $body_y(ref)
tag vss m1 [expr {$rail_start + 0.1}] $body_y(gnd)
tag vdd m1 [expr {$rail_start + 0.1}] $body_y(vcmp)
tag vcm m3 [expr {$rail_start - 0.4}] $row_vcmn

# write the flattened cell
select top cell
flatten sar_cdac
load sar_cdac
file mkdir [file dirname $output]
gds write $output
select top cell
lassign [bbox_um] x1 y1 x2 y2
puts [format "wrote %s, %.1f um x %.1f um" $output [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
