file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag *.ext unit_array.gds] { file delete $stale }
units microns
drc off

# DRAWING HELPERS

proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} { rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}] }
proc vwire {layer x y1 y2 {width 0.2}} { rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2 }

# A via stack from metal low to metal high. The inner metals are 0.4 um square for their minimum area.
proc via {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level == $low || $level == $high ? 0.15 : 0.2}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $high} { rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    }
}

proc pin {name layer x y} {
    via $x $y [string index $layer end] [string index $layer end]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Substrate or well tie: diffusion with a row of contacts under a metal1 strip. A horizontal
# strip's metal1 may run on to the given ends, so that ties of abutting slices join.
proc tie {diffusion contact x1 y1 x2 y2 {metal_x1 ""} {metal_x2 ""}} {
    rect $diffusion $x1 $y1 $x2 $y2
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    set middle [expr {$horizontal ? ($y1 + $y2) / 2 : ($x1 + $x2) / 2}]
    if {$horizontal} {
        if {$metal_x1 eq ""} { lassign [list $x1 $x2] metal_x1 metal_x2 }
        rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.1}] [expr {$x2 - 0.2}] [expr {$middle + 0.1}]
        rect m1 $metal_x1 [expr {$middle - 0.35}] $metal_x2 [expr {$middle + 0.35}]
    } else {
        rect $contact [expr {$middle - 0.1}] [expr {$y1 + 0.2}] [expr {$middle + 0.1}] [expr {$y2 - 0.2}]
        rect m1 [expr {$middle - 0.35}] $y1 [expr {$middle + 0.35}] $y2
    }
    return $middle
}

# KIT DEVICES
# Each size is drawn once as a cell, centred on its gate. Minimum-length and narrow devices take
# their gate on metal1 with the poly contact 0.3 um out: the generator's gate via and contact
# otherwise land closer than M2.b and M1.b to the drain's.

proc device {type w l gate_up} {
    set name [string map {. p} "${type}_${w}_${l}_[expr {$gate_up ? "up" : "down"}]"]
    if {[info exists ::device($name)]} { return $name }
    load $name
    set options [dict create w $w l $l nf 1 topc $gate_up botc [expr {!$gate_up}]]
    set narrow [expr {$w < 1.5 || $l < 0.5}]
    if {$narrow} { dict set options viagate 0; dict set options gate_to_polycont 0.3 }
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] $options]
    findlabel D
    lassign [box values] drain_x drain_y
    findlabel G
    lassign [box values] gate_x gate_y
    select top cell
    lassign [box values] left bottom right top
    erase labels
    save
    set ::device($name) [dict create side [expr {-$drain_x}] pin_y $drain_y gate_y $gate_y \
        bottom $bottom top $top gate_metal [expr {$narrow ? 1 : 2}]]
    return $name
}

proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# UNIT SLICE
# The latch driver and the test-select inverter on VDDD sit above the cascode, switches and
# dump steering on VDDA, which keeps GO and GD short. Every slice is the same cell, so each
# unit sees the same COM, DAC and dump wiring. Tracks run on metal3, one for each net of a
# channel, and columns on metal2 at the right join a net's tracks, ties and exits.

# name w l drain gate source, sizes as in the unit_cell and latch_driver schematics
set switch_pmos {
    M2   10   0.5  COM   VBPC  MID
    MSO  2    0.2  DAC   GO    COM
    MSD  2    0.2  DUMP  GD    COM
}
set switch_nmos {
    MNV1 0.6  0.13 DUMP  TESTB NV
    MNV2 0.6  0.13 NV    TESTB VSS
    MNA1 0.6  0.13 DUMP  TEST  NA
    MNA2 0.6  0.13 NA    TEST  ATEST
}
set driver_pmos {
    MPC  0.3  0.13 PH1B  PH1   VDDD
    MPT  0.3  0.13 X     PH1B  ON
    MPK2 0.3  0.13 X     PH1   K1
    MPK1 0.3  0.13 K1    XB    VDDD
    MPL  0.3  0.13 XB    X     VDDD
    MPA  0.3  0.13 A     XB    VDDD
    MPAB 0.3  0.13 AB    A     VDDD
    MPO1 0.15 6    PO    GD    VDDD
    MPO2 0.15 0.13 GO    A     PO
    MPD2 0.15 0.13 GD    AB    PD
    MPD1 0.15 6    PD    GO    VDDD
    MPI  1.12 0.13 TESTB TEST  VDDD
}
set driver_nmos {
    MNC  0.15 0.13 PH1B  PH1   VSS
    MNT  0.15 0.13 ON    PH1   X
    MNK2 0.15 0.13 X     PH1B  K2
    MNK1 0.15 0.13 K2    XB    VSS
    MNL  0.15 0.13 XB    X     VSS
    MNA  0.15 0.13 A     XB    VSS
    MNAB 0.15 0.13 AB    A     VSS
    MNO1 0.15 1.5  GO    A     VSS
    MNO2 0.15 1.5  GO    GD    VSS
    MND2 0.15 1.5  GD    GO    VSS
    MND1 0.15 1.5  GD    AB    VSS
    MNI  0.74 0.13 TESTB TEST  VSS
}
set shared {DAC ATEST VBPC VSS PH1 VDDD}
set exits {MID top TEST bottom ON bottom}

# device cells and x places of one row; returns the row's right end
proc row_places {devices type gate_up} {
    set x 0.6
    set placed {}
    foreach {name w l drain gate source} $devices {
        set cell [device $type $w $l $gate_up]
        set half [expr {[dict get $::device($cell) side] + 0.15}]
        lappend placed [list $cell [expr {$x + $half}] $drain $gate $source]
        set x [expr {$x + 2 * $half + 0.35}]
    }
    return [list $placed $x]
}

set widest 0
foreach {devices type gate_up} [list $switch_pmos pmos 1 $switch_nmos nmos 0 $driver_pmos pmos 1 $driver_nmos nmos 0] {
    lassign [row_places $devices $type $gate_up] placed end
    lappend left_rows $placed
    lappend ends $end
    set widest [expr {max($widest, $end)}]
}

# rows end at the columns, to keep the tracks short
foreach placed $left_rows end $ends {
    lappend rows [lmap entry $placed { lset entry 1 [expr {[lindex $entry 1] + $widest - $end}] }]
}

# nets of each channel, in order of first use
proc channel_nets {placed roles} {
    set nets {}
    foreach device $placed {
        lassign $device cell x drain gate source
        foreach role $roles {
            if {[set $role] ni $nets} { lappend nets [set $role] }
        }
    }
    return $nets
}

# Nets that join channels, ties or the slice's edges run in columns. The quiet VSS and VDDD
# columns sit between GO and GD, which switch against each other.
set columns {GO VSS GD VDDD MID DUMP TEST TESTB PH1 PH1B X XB A AB ON}
set slice_width [expr {$widest + 0.3 + 0.6 * [llength $columns] + 0.3}]
foreach net $columns {
    set column($net) [expr {$widest + 0.3 + 0.6 * [lsearch $columns $net] + 0.3}]
}

proc track_span {key x} {
    if {![info exists ::span($key)]} { set ::span($key) [list $x $x] }
    lassign $::span($key) low high
    set ::span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Stubs from each device's pins to its channel tracks. The metal1 patch on each drain and
# source gives the small contacts their minimum area.
proc draw_row {placed y gate_channel gate_tracks pin_channel pin_tracks gate_up} {
    set toward [expr {$gate_up ? -1 : 1}]
    foreach device $placed {
        lassign $device cell x drain gate source
        place $cell $x $y
        dict with ::device($cell) {}
        set track [dict get $gate_tracks $gate]
        vwire m$gate_metal $x [expr {$y + $gate_y}] $track
        via $x $track $gate_metal 3
        track_span $gate_channel/$gate $x
        foreach net [list $drain $source] offset [list [expr {-$side}] $side] {
            set px [expr {$x + $offset}]
            set track [dict get $pin_tracks $net]
            rect m1 [expr {$px - 0.15}] [expr {$y + $pin_y}] [expr {$px + 0.15}] [expr {$y + $pin_y + 0.45 * $toward}]
            vwire m2 $px [expr {$y + $pin_y}] $track
            via $px $track 2 3
            track_span $pin_channel/$net $px
        }
    }
}

# Tracks from the first y down, with a free track between GO and GD.
proc tracks_from {nets first} {
    set tracks [dict create]
    set previous ""
    foreach net $nets {
        if {[lsort [list $previous $net]] eq {GD GO}} { set first [expr {$first - 0.6}] }
        dict set tracks $net $first
        set first [expr {$first - 0.6}]
        set previous $net
    }
    return $tracks
}

proc lowest {tracks} { lindex [lsort -real [dict values $tracks]] 0 }

proc column_point {net y low high} {
    if {![info exists ::column($net)]} { return }
    lappend ::column_points($net) $y
    via $::column($net) $y $low $high
}

proc row_extent {placed} {
    set high -1e9
    set low 1e9
    foreach device $placed {
        set high [expr {max($high, [dict get $::device([lindex $device 0]) top])}]
        set low [expr {min($low, [dict get $::device([lindex $device 0]) bottom])}]
    }
    return [list $low $high]
}

# One block: well tie, gate channel, PMOS row, two pin channels, NMOS row, gate channel,
# substrate tie. Returns the block's bottom. The tie diffusions stop 0.3 um short of the slice
# sides, inside the well at the ends of the row of slices.
proc block {name top well_net pmos nmos} {
    set width $::slice_width
    set y [tie nsd nsc 0.3 [expr {$top - 1.24}] [expr {$width - 0.3}] [expr {$top - 0.24}] 0 $width]
    column_point $well_net $y 1 2
    set ::tie($well_net) $y

    set gate_p [tracks_from [channel_nets $pmos gate] [expr {$top - 1.9}]]
    lassign [row_extent $pmos] low high
    set row_p [expr {[lowest $gate_p] - 0.8 - $high}]
    rect nwell 0 $top $width [expr {$row_p + $low}]
    set pins_p [tracks_from [channel_nets $pmos {drain source}] [expr {$row_p + $low - 0.6}]]
    set pins_n [tracks_from [channel_nets $nmos {drain source}] [expr {[lowest $pins_p] - 1.0}]]
    lassign [row_extent $nmos] low high
    set row_n [expr {[lowest $pins_n] - 0.6 - $high}]
    set gate_n [tracks_from [channel_nets $nmos gate] [expr {$row_n + $low - 0.6}]]
    set y [expr {[lowest $gate_n] - 0.8}]

    draw_row $pmos $row_p $name/gp $gate_p $name/mp $pins_p 1
    draw_row $nmos $row_n $name/gn $gate_n $name/mn $pins_n 0

    foreach channel {gp mp mn gn} tracks [list $gate_p $pins_p $pins_n $gate_n] {
        dict for {net track} $tracks {
            lassign $::span($name/$channel/$net) low high
            if {$net in $::shared} {
                set low 0.15
                set high [expr {$width - 0.15}]
                if {![info exists ::shared_track($net)]} { set ::shared_track($net) $track }
            }
            column_point $net $track 2 3
            if {[info exists ::column($net)]} { set high [expr {max($high, $::column($net))}] }
            hwire m3 $track [expr {$low - 0.15}] [expr {$high + 0.15}]
        }
    }

    set y [tie psd psc 0.3 [expr {$y - 1.0}] [expr {$width - 0.3}] $y 0 $width]
    column_point VSS $y 1 2
    set ::tie(VSS) $y
    return [expr {$y - 1.0}]
}

load unit_slice
set driver_bottom [block driver 0 VDDD [lindex $rows 2] [lindex $rows 3]]
set slice_bottom [block switch [expr {$driver_bottom - 0.6}] VDDA [lindex $rows 0] [lindex $rows 1]]
foreach net $columns {
    set points [lsort -real $column_points($net)]
    set low [lindex $points 0]
    set high [lindex $points end]
    if {[dict exists $exits $net]} {
        if {[dict get $exits $net] eq "top"} { set high 0 } else { set low $slice_bottom }
    }
    vwire m2 $column($net) [expr {$low - 0.15}] [expr {$high + 0.15}] 0.3
}
save

# CURRENT SEGMENTS
# 10/4 um PMOS segments in a 4 by 8 common centroid inside a ring of dummies. Rows alternate
# their gate side so that two rows face each drain channel: upright rows take the left pin as
# drain, turned rows the right, so drain stubs from facing rows never share an x.

set segment_w 10
set segment_l 4
foreach gate_up {0 1} { device pmos $segment_w $segment_l $gate_up }
load unit_array

set pattern {ABCDDCBA EFGHHGFE EFGHHGFE ABCDDCBA}
set pitch 5.6
set ring 1.48
set gate_pad 5.22
set slices 8
set array_width [expr {2 * $ring + 10 * $pitch}]
set array_left [expr {($slices * $slice_width - $array_width) / 2}]
set array_right [expr {$array_left + $array_width}]
set array_bottom 6.5

# places a segment and returns the offset of its pins from the gate
proc segment {x y gate_up} {
    set cell [device pmos $::segment_w $::segment_l $gate_up]
    place $cell $x $y
    dict get $::device($cell) side
}

# rows from the bottom: dummy, turned, channel, upright, tie, turned, channel, upright, dummy
set y [expr {$array_bottom + $ring + 0.3}]
foreach {kind gate_up} {dummy 1 active 0 channel - active 1 tie - active 0 channel - active 1 dummy 0} {
    switch $kind {
        channel {
            lappend channels [expr {$y + 0.4}]
            set y [expr {$y + 0.4 + 8 * 0.6 + 0.2}]
        }
        tie {
            set middle_tie [list [expr {$y + 0.1}] [expr {$y + 1.1}]]
            set y [expr {$y + 1.5}]
        }
        default {
            dict with device([device pmos $segment_w $segment_l $gate_up]) {}
            set centre [expr {$y - $bottom}]
            lappend segment_rows [list $kind $gate_up $centre]
            set y [expr {$centre + $top + 0.6}]
        }
    }
}
set array_top [expr {$y + $ring - 0.3}]

rect nwell $array_left $array_bottom $array_right $array_top
set tie_left [tie nsd nsc [expr {$array_left + 0.24}] [expr {$array_bottom + 0.24}] [expr {$array_left + 1.24}] [expr {$array_top - 0.24}]]
set tie_right [tie nsd nsc [expr {$array_right - 1.24}] [expr {$array_bottom + 0.24}] [expr {$array_right - 0.24}] [expr {$array_top - 0.24}]]
foreach {low high} [list [expr {$array_bottom + 0.24}] [expr {$array_bottom + 1.24}] [expr {$array_top - 1.24}] [expr {$array_top - 0.24}] {*}$middle_tie] {
    tie nsd nsc [expr {$array_left + 0.24}] $low [expr {$array_right - 0.24}] $high
}

proc column_x {column} { expr {$::array_left + $::ring + ($column + 0.5) * $::pitch} }
proc mid_x {unit} { expr {($::array_left + $::array_right) / 2 + ($unit - 3.5) * 0.8} }
proc mid_track {row unit} { expr {[lindex $::channels [expr {$row / 2}]] + $unit * 0.6} }

set active 0
foreach segment_row $segment_rows {
    lassign $segment_row kind gate_up centre
    set sign [expr {$gate_up ? 1 : -1}]
    hwire m3 $centre [expr {$tie_left - 0.15}] [expr {$tie_right + 0.15}] 0.4
    via $tie_left $centre 1 3
    via $tie_right $centre 1 3
    if {$kind eq "active"} {
        set letters [lindex $pattern end-$active]
        set vbp_rail [expr {$centre + $sign * $gate_pad}]
        hwire m3 $vbp_rail [expr {$tie_left - 0.15}] [expr {[column_x 8] + 0.15}]
        lappend vbp_rails $vbp_rail
    }
    for {set position 0} {$position < 10} {incr position} {
        set x [column_x $position]
        if {$kind eq "dummy" || $position == 0 || $position == 9} {
            # dummy: both pins on the VDDA rail, gate strapped to the right pin
            set side [segment $x $centre $gate_up]
            foreach pin {-1 1} { via [expr {$x + $pin * $side}] $centre 2 3 }
            rect m2 [expr {$x + $side - 0.4}] [expr {$centre + $sign * 4.8}] [expr {$x + $side + 0.1}] [expr {$centre + $sign * 5.365}]
            continue
        }
        set unit [expr {[scan [string index $letters [expr {$position - 1}]] %c] - 65}]
        set side [segment $x $centre $gate_up]
        set drain [expr {$x - $sign * $side}]
        set track [mid_track $active $unit]
        via [expr {$x + $sign * $side}] $centre 2 3
        via $x $vbp_rail 2 3
        vwire m2 $drain $centre $track
        via $drain $track 2 3
    }
    if {$kind eq "active"} { incr active }
}

# MID tracks of both drain channels and the leads down to the slices
set channel_left [expr {[column_x 1] - 2.6}]
set channel_right [expr {[column_x 8] + 2.6}]
for {set unit 0} {$unit < 8} {incr unit} {
    set x [mid_x $unit]
    set lead_bottom [expr {1.0 + 0.6 * $unit}]
    foreach row {0 2} {
        set track [mid_track $row $unit]
        hwire m3 $track $channel_left $channel_right
        via $x $track 3 4
    }
    vwire m4 $x $lead_bottom [mid_track 2 $unit] 0.3
    via $x $lead_bottom 3 4
    set slice_x [expr {$unit * $slice_width + $column(MID)}]
    hwire m3 $lead_bottom $x $slice_x
    vwire m2 $slice_x -0.15 $lead_bottom 0.3
    via $slice_x $lead_bottom 2 3
}

# VBP strap over the left tie, and VDDA round the left end of the slices to their VDDA tie
set strap $tie_left
vwire m4 $strap [lindex $vbp_rails 0] [expr {$array_top - 0.5}] 0.4
foreach rail $vbp_rails { via $strap $rail 3 4 }
set bend [expr {$array_bottom - 0.7}]
vwire m1 $tie_left [expr {$array_bottom + 0.5}] [expr {$bend - 0.35}] 0.7
hwire m1 $bend -1.85 [expr {$tie_left + 0.35}] 0.7
vwire m1 -1.5 [expr {$bend + 0.35}] [expr {$tie(VDDA) - 0.35}] 0.7
hwire m1 $tie(VDDA) -1.85 0.5 0.7

# SLICES AND PORTS
for {set unit 0} {$unit < $slices} {incr unit} {
    place unit_slice [expr {$unit * $slice_width}] 0
    pin ON$unit m2 [expr {$unit * $slice_width + $column(ON)}] $slice_bottom
    pin TEST$unit m2 [expr {$unit * $slice_width + $column(TEST)}] $slice_bottom
}
pin VBP m4 $strap [expr {$array_top - 0.8}]
foreach net {VDDA VDDD VSS} { pin $net m1 0.5 $tie($net) }
foreach net {VBPC DAC ATEST PH1} { pin $net m3 0.5 $shared_track($net) }

save
writeall force
gds write unit_array.gds
quit -noprompt
