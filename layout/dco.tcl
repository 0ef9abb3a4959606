# The script runs itself under catch, because an error in a batch run would leave Magic at its prompt with a
# passing status.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} message]} {
        puts "error: $message"
        exit 1
    }
    exit 0
}

# Coordinates are in Magic's internal units of 5 nm.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
snap internal
drc off

# DEVICES
# name model w l nf gate drain source, in placing order; w is a finger's width
set left_row {
    xdbase  nfet_01v8 0.5 2 16 nbias dbase vss
    xsbase  nfet_01v8 1 0.15 16 vdd dsum dbase
    xdac4   nfet_01v8 0.5 2 16 nbias dac4 vss
    xsw4    nfet_01v8 1 0.15 16 band4 dsum dac4
    xdump4  nfet_01v8 1 0.15 16 bandb4 dump dac4
    xdac3   nfet_01v8 0.5 2 8 nbias dac3 vss
    xsw3    nfet_01v8 1 0.15 8 band3 dsum dac3
    xdump3  nfet_01v8 1 0.15 8 bandb3 dump dac3
    xdac2   nfet_01v8 0.5 2 4 nbias dac2 vss
    xsw2    nfet_01v8 1 0.15 4 band2 dsum dac2
    xdump2  nfet_01v8 1 0.15 4 bandb2 dump dac2
    xdac1   nfet_01v8 0.5 2 2 nbias dac1 vss
    xsw1    nfet_01v8 1 0.15 2 band1 dsum dac1
    xdump1  nfet_01v8 1 0.15 2 bandb1 dump dac1
    xdac0   nfet_01v8 0.5 2 1 nbias dac0 vss
    xsw0    nfet_01v8 1 0.15 1 band0 dsum dac0
    xdump0  nfet_01v8 1 0.15 1 bandb0 dump dac0
    xsen    nfet_01v8 4 0.15 2 en pgate dsum
    xspark  nfet_01v8 4 0.15 2 enb pdump dsum
    xdsen   nfet_01v8 4 0.15 2 vdd pdump dump
    xbin4   nfet_01v8 0.5 0.15 1 band4 bandb4 vss
    xbin3   nfet_01v8 0.5 0.15 1 band3 bandb3 vss
    xbin2   nfet_01v8 0.5 0.15 1 band2 bandb2 vss
    xbin1   nfet_01v8 0.5 0.15 1 band1 bandb1 vss
    xbin0   nfet_01v8 0.5 0.15 1 band0 bandb0 vss
}
set middle_row {
    xbip4   pfet_01v8 1 0.15 1 band4 bandb4 vdd
    xbip3   pfet_01v8 1 0.15 1 band3 bandb3 vdd
    xbip2   pfet_01v8 1 0.15 1 band2 bandb2 vdd
    xbip1   pfet_01v8 1 0.15 1 band1 bandb1 vdd
    xbip0   pfet_01v8 1 0.15 1 band0 bandb0 vdd
    xddiode pfet_01v8_lvt 4 0.5 2 pdump pdump vdd
    xpdiode pfet_01v8_lvt 4 0.5 2 pgate pgate vdd
    xpoff   pfet_01v8 1 0.15 1 en pgate vdd
    xpcopy  pfet_01v8_lvt 4 0.5 2 pgate ngate vdd
    xenp    pfet_01v8 1 0.15 1 en enb vdd
    xps2    pfet_01v8_lvt 9 0.5 10 pgate vp2 vdd
    xps1    pfet_01v8_lvt 9 0.5 10 pgate vp1 vdd
    xps0    pfet_01v8_lvt 9 0.5 10 pgate vp0 vdd
    xbuf2p  pfet_01v8 8 0.15 1 sq ckv vdd
    xbuf1p  pfet_01v8 2 0.15 1 x2 sq vdd
    xhold1  pfet_01v8 1 0.15 1 en x1 vdd
    xpi2    pfet_01v8_lvt 8 0.35 4 x1 x2 vp2
    xpi1    pfet_01v8_lvt 8 0.35 4 x0 x1 vp1
    xpi0    pfet_01v8_lvt 8 0.35 4 x2 x0 vp0
}
set right_row {
    xni0    nfet_01v8_lvt 6 0.3 4 x2 x0 vn0
    xni1    nfet_01v8_lvt 6 0.3 4 x0 x1 vn1
    xni2    nfet_01v8_lvt 6 0.3 4 x1 x2 vn2
    xhold0  nfet_01v8 1 0.15 1 enb x0 vss
    xhold2  nfet_01v8 1 0.15 1 enb x2 vss
    xload0  nfet_01v8 2 1 5 x0 vss vss
    xbuf1n  nfet_01v8 1 0.15 1 x2 sq vss
    xbuf2n  nfet_01v8 4 0.15 1 sq ckv vss
    xns0    nfet_01v8 9 0.5 5 ngate vn0 vss
    xns1    nfet_01v8 9 0.5 5 ngate vn1 vss
    xns2    nfet_01v8 9 0.5 5 ngate vn2 vss
    xndiode nfet_01v8 4 0.5 1 ngate ngate vss
    xnoff   nfet_01v8 1 0.15 1 enb ngate vss
    xenn    nfet_01v8 0.5 0.15 1 en enb vss
}
set ports {vdd vss en nbias band4 band3 band2 band1 band0 ckv}

# GEOMETRY
set column_pitch 140
set riser_half 35
set device_gap 120
set track_pitch 120
set track_half 30

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A wire is painted and its length kept for the floorplan's figures
set lengths [dict create]

proc wire {net layer x1 y1 x2 y2} {
    global lengths
    paint_box $layer $x1 $y1 $x2 $y2
    dict incr lengths "$net $layer" [expr {max($x2 - $x1, $y2 - $y1)}]
}

proc read_mag {path} {
    set shapes [dict create]
    set layer ""
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set shapes fixed [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^[rf]label (\S+) \D*(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> label_layer x1 y1 x2 y2 text]} {
            dict set shapes label $text [list $label_layer $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $shapes
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc center_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
}

proc center_y {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
}

# Magic stores met1 in tiles around each contact, so a pad or stripe is the box over the tiles near its contact
proc metal_extent {pieces rect} {
    lassign $rect wx1 wy1 wx2 wy2
    set wx1 [expr {$wx1 - 13}]
    set wy1 [expr {$wy1 - 13}]
    set wx2 [expr {$wx2 + 13}]
    set wy2 [expr {$wy2 + 13}]
    set extent [list 1e9 1e9 -1e9 -1e9]
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        if {$x1 < $wx2 && $x2 > $wx1 && $y1 < $wy2 && $y2 > $wy1} {
            lassign $extent ex1 ey1 ex2 ey2
            set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
        }
    }
    return $extent
}

# Via1 with met1 and met2 wide enough on every side for the enclosure rules, and via12 with via2 stacked on it,
# both centred on (x, y)
proc via1 {x y} {
    paint_box metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via12 {x y} {
    via1 $x $y
    paint_box metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# A riser {net x y} is a met3 line from its via at y up to the net's track
set risers {}
set device_list {}

proc place_device {name model w l nf gate drain source x} {
    global risers device_list column_pitch riser_half device_gap
    set body [expr {[string index $model 0] eq "n" ? "vss" : "vdd"}]
    set ntype [expr {$body eq "vss"}]
    set parameters [list w $w l $l nf $nf m 1 guard 1 full_metal 1]
    if {$nf == 1 || $l >= 0.26} {
        lappend parameters topc 1 botc 0
    }

    # The generator draws into a scratch cell, because writing a device while the row holds it leaves the row
    # with stale timestamps.
    load generated
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select cell $name
    set cell [instance list celldef]
    select clear
    if {![file exists $cell.mag]} {
        writeall force $cell
    }
    set shapes [read_mag $cell.mag]
    lassign [dict get $shapes fixed] fx1 fy1
    set dx [expr {$x - $fx1}]
    set dy [expr {-$fy1}]
    load dco
    getcell $cell child 0 0 parent $dx $dy

    # stripes, gate pads and guard ring in the row's coordinates
    set contact [expr {$ntype ? "ndiffc" : "pdiffc"}]
    set stripes {}
    foreach rect [lsort -integer -index 0 [dict get $shapes $contact]] {
        lappend stripes [shifted $rect $dx $dy]
    }
    set metal1 {}
    foreach rect [concat [dict get $shapes metal1] [dict get $shapes viali]] {
        lappend metal1 [shifted $rect $dx $dy]
    }
    set top_pads {}
    set bottom_pads {}
    set stripe_y [center_y [lindex $stripes 0]]
    foreach rect [dict get $shapes polycont] {
        set rect [shifted $rect $dx $dy]
        set pad [metal_extent $metal1 $rect]
        if {[center_y $rect] > $stripe_y} {lappend top_pads $pad} else {lappend bottom_pads $pad}
    }
    set top_pads [lsort -integer -index 0 $top_pads]
    set bottom_pads [lsort -integer -index 0 $bottom_pads]
    set tap [expr {$ntype ? "psubdiffcont" : "nsubdiffcont"}]
    set ring_x1 1e9
    set ring_x2 -1e9
    set ring_y2 -1e9
    set ring_bottom {}
    foreach rect [dict get $shapes $tap] {
        lassign [shifted $rect $dx $dy] x1 y1 x2 y2
        set ring_x1 [expr {min($ring_x1, $x1)}]
        set ring_x2 [expr {max($ring_x2, $x2)}]
        set ring_y2 [expr {max($ring_y2, $y2)}]
        if {$x2 - $x1 > $y2 - $y1 && ($ring_bottom eq "" || $y1 < [lindex $ring_bottom 1])} {
            set ring_bottom [list $x1 $y1 $x2 $y2]
        }
    }
    set nwell {}
    if {!$ntype} {
        foreach rect [dict get $shapes nwell] {
            lappend nwell [shifted $rect $dx $dy]
        }
    }

    # stripe nets: drain on the left of the first finger
    set stripe_nets {}
    set index 0
    foreach stripe $stripes {
        lappend stripe_nets [expr {$index % 2 == 0 ? $drain : $source}]
        incr index
    }
    set strapped {}
    foreach net [list $drain $source] {
        if {$net ne $body && [lsearch $strapped $net] < 0} {lappend strapped $net}
    }
    if {[llength $bottom_pads] > 0 && [lsearch $stripe_nets $body] >= 0} {
        error "$name: a body-tied stripe cannot pass the bottom gate contacts"
    }

    # columns over the device where it is wide enough, else beside it
    set columns [expr {1 + [llength $strapped]}]
    set inner_x1 [expr {$ring_x1 + 60}]
    set inner_x2 [expr {$ring_x2 - 60}]
    if {$inner_x2 - $inner_x1 >= $columns * $column_pitch} {
        set first_column [expr {$inner_x1 + $riser_half}]
        set right_edge $ring_x2
    } else {
        set first_column [expr {$ring_x2 + 60 + $riser_half}]
        set right_edge [expr {$first_column + ($columns - 1) * $column_pitch + $riser_half}]
    }
    set gate_column $first_column

    # sources and drains tied to the body reach the guard ring in local interconnect
    set ring_top [lindex $ring_bottom 3]
    foreach stripe $stripes net $stripe_nets {
        if {$net eq $body} {
            lassign $stripe x1 y1 x2 y2
            paint_box locali $x1 $ring_top $x2 $y1
        }
    }

    # met2 straps across the other stripes, drain on top
    set slot 0
    foreach net $strapped {
        set column [expr {$first_column + ($slot + 1) * $column_pitch}]
        set via_x1 $column
        set via_x2 $column
        set strap_y ""
        foreach stripe $stripes stripe_net $stripe_nets {
            if {$stripe_net ne $net} continue
            set cx [center_x $stripe]
            lassign [metal_extent $metal1 $stripe] mx1 my1 mx2 my2
            if {[llength $strapped] == 1} {
                set yc [expr {($my1 + $my2) / 2}]
            } elseif {$slot == 0} {
                set yc [expr {$my2 - 38}]
            } else {
                set yc [expr {$my1 + 38}]
            }
            if {[llength $strapped] == 2 && $my2 - $my1 < 168} {
                error "$name: stripes too short for two straps"
            }
            via1 $cx $yc
            set via_x1 [expr {min($via_x1, $cx)}]
            set via_x2 [expr {max($via_x2, $cx)}]
            set strap_y $yc
        }
        wire $net metal2 [expr {$via_x1 - 45}] [expr {$strap_y - 30}] [expr {$via_x2 + 45}] [expr {$strap_y + 30}]
        paint_box via2 [expr {$column - 28}] [expr {$strap_y - 28}] [expr {$column + 28}] [expr {$strap_y + 28}]
        lappend risers [list $net $column [expr {$strap_y - 34}]]
        incr slot
    }

    # gate bars in met1 over the poly contacts
    set gate_y ""
    foreach pads [list $bottom_pads $top_pads] side {bottom top} {
        if {[llength $pads] == 0} continue
        set x1 1e9
        set y1 1e9
        set y2 -1e9
        foreach pad $pads {
            set x1 [expr {min($x1, [lindex $pad 0])}]
            set y1 [expr {min($y1, [lindex $pad 1])}]
            set y2 [expr {max($y2, [lindex $pad 3])}]
        }
        set x2 [expr {max($gate_column + 45, [lindex [lindex $pads end] 2])}]
        wire $gate metal1 [expr {min($x1, $gate_column - 45)}] $y1 $x2 $y2
        set yc [expr {$side eq "top" ? $y1 + 32 : $y2 - 32}]
        via12 $gate_column $yc
        if {$gate_y eq ""} {set gate_y [expr {$yc - 34}]}
    }
    lappend risers [list $gate $gate_column $gate_y]

    # body through the guard ring's bottom side onto the rail
    paint_box mcon {*}$ring_bottom

    lappend device_list [dict create name $name body $body x1 [expr {$ring_x1 - 17}] x2 $right_edge \
        top [expr {$ring_y2 + 17}] nwell $nwell]
    return [expr {$right_edge + $device_gap}]
}

proc place_row {devices x} {
    foreach {name model w l nf gate drain source} $devices {
        set x [place_device $name $model $w $l $nf $gate $drain $source $x]
    }
    return $x
}

# ROW
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
load generated -force
load dco -force
set rail_y1 -29
set rail_y2 29
set rails {}

# each region starts with a tap column that joins its rail to the channel
proc region {devices body x} {
    global risers rails rail_y1 rail_y2 column_pitch
    set tap [expr {$x + 35}]
    via12 $tap 0
    lappend risers [list $body $tap -34]
    set end [place_row $devices [expr {$x + $column_pitch}]]
    lappend rails [list $body $x [expr {$end - 120}]]
    return $end
}

set x 0
set x [region $left_row vss $x]
set middle_x1 [expr {$x + 200}]
set x [region $middle_row vdd $middle_x1]
set middle_x2 [expr {$x - 120}]
set x [region $right_row vss [expr {$x + 200}]]
set row_x2 [expr {$x - 120}]

foreach rail $rails {
    lassign $rail net x1 x2
    paint_box metal1 $x1 $rail_y1 $x2 $rail_y2
}

# one n-well over the middle region
set well_x1 1e9
set well_y1 1e9
set well_x2 -1e9
set well_y2 -1e9
foreach device $device_list {
    foreach rect [dict get $device nwell] {
        lassign $rect x1 y1 x2 y2
        set well_x1 [expr {min($well_x1, $x1)}]
        set well_y1 [expr {min($well_y1, $y1)}]
        set well_x2 [expr {max($well_x2, $x2)}]
        set well_y2 [expr {max($well_y2, $y2)}]
    }
}
paint_box nwell [expr {min($well_x1, $middle_x1 - 60)}] $well_y1 [expr {max($well_x2, $middle_x2 + 60)}] $well_y2

# FINE BANK
# Every pin of the bank is on its west edge. x0 and the supplies are carried off the bank in met1 and dropped to
# the channel beside it.
source [file join $root layout fine_bank.tcl]
set bank_report [fine_bank::make]
writeall force fine_unit
writeall force fine_bank
set bank [read_mag fine_bank.mag]
load dco

# nearest column from x in the direction of step that keeps clear of every riser
proc free_column {x step} {
    global risers column_pitch
    set taken [lmap riser $risers {lindex $riser 1}]
    while {[llength [lmap column $taken {if {abs($x - $column) < $column_pitch} {set column} else continue}]] > 0} {
        incr x $step
    }
    return $x
}

# The bank is mirrored so that its pins face east, and its east edge is put just inside the end of the x0 track.
set x0_columns [lmap riser $risers {if {[lindex $riser 0] eq "x0"} {lindex $riser 1} else continue}]
set bank_east [expr {[tcl::mathfunc::max {*}$x0_columns] - 400}]
set bank_risers {}
set east [expr {$bank_east + 200}]
foreach net {x0 vss vdd} {
    set column [free_column $east 10]
    lappend risers [list $net $column 0]
    lappend bank_risers [list $net $column [lindex [dict get $bank label $net] 2]]
    set east [expr {$column + $column_pitch}]
}

# CHANNEL
# The ring nets take the lowest tracks, to keep their risers short, and the others follow by the left-edge rule.
set row_top -1e9
foreach device $device_list {
    set row_top [expr {max($row_top, [dict get $device top])}]
}
set track_y0 [expr {$row_top + 200}]

set spans [dict create]
foreach riser $risers {
    lassign $riser net column
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $column)}] [expr {max($x2, $column)}]]
    } else {
        dict set spans $net [list $column $column]
    }
}
set ring_nets {x0 x1 x2 sq ckv}
set order [lsort -integer -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
set order [concat [lmap net $ring_nets {list $net}] [lmap item $order {
    if {[lindex $item 0] in $ring_nets} continue
    set item
}]]
set track_spans {}
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] x1 x2
    set x1 [expr {$x1 - 45}]
    set x2 [expr {$x2 + 45}]
    set track 0
    while {$track < [llength $track_spans]} {
        set clear 1
        foreach span [lindex $track_spans $track] {
            lassign $span used1 used2
            if {$x1 < $used2 + 60 && $x2 > $used1 - 60} {set clear 0}
        }
        if {$clear} break
        incr track
    }
    if {$track == [llength $track_spans]} {
        lappend track_spans [list [list $x1 $x2]]
    } else {
        lset track_spans $track [concat [lindex $track_spans $track] [list [list $x1 $x2]]]
    }
    set track_y [expr {$track_y0 + $track * $track_pitch}]
    dict set tracks $net [list $x1 $track_y $x2]
    wire $net metal2 $x1 [expr {$track_y - $track_half}] $x2 [expr {$track_y + $track_half}]
}
set channel_top [expr {$track_y0 + ([llength $track_spans] - 1) * $track_pitch + $track_half}]

foreach riser $risers {
    lassign $riser net column y
    if {[lsearch -index 1 $bank_risers $column] >= 0} continue
    set track_y [lindex [dict get $tracks $net] 1]
    wire $net metal3 [expr {$column - $riser_half}] $y [expr {$column + $riser_half}] [expr {$track_y + 35}]
    paint_box via2 [expr {$column - 28}] [expr {$track_y - 28}] [expr {$column + 28}] [expr {$track_y + 28}]
}

set bank_y [expr {$channel_top + 300}]
getcell fine_bank h child 0 0 parent $bank_east $bank_y
foreach riser $bank_risers {
    lassign $riser net column pin_y
    set pin_y [expr {$bank_y + $pin_y}]
    set track_y [lindex [dict get $tracks $net] 1]
    wire $net metal1 [expr {$bank_east - 40}] [expr {$pin_y - 48}] [expr {$column + 45}] [expr {$pin_y + 48}]
    via12 $column $pin_y
    wire $net metal3 [expr {$column - $riser_half}] [expr {$track_y - 35}] [expr {$column + $riser_half}] [expr {$pin_y + 34}]
    paint_box via2 [expr {$column - 28}] [expr {$track_y - 28}] [expr {$column + 28}] [expr {$track_y + 28}]
}

# PORTS
# The bank's thermometer and sub lines are labelled at its pin edge, and pin(net) keeps the box of each label.
dict for {net where} [dict get $bank label] {
    if {[regexp {^(therm|sub)\d+$} $net]} {
        lassign $where layer x1 y1
        set pin($net) [list $layer [expr {$bank_east - $x1 - 20}] [expr {$bank_y + $y1 - 30}] [expr {$bank_east - $x1 + 20}] [expr {$bank_y + $y1 + 30}]]
        paint_box {*}$pin($net)
        label $net c $layer
    }
}
foreach net $ports {
    if {$net in {vss vdd}} {
        foreach rail $rails {
            lassign $rail rail_net x1
            if {$rail_net eq $net} break
        }
        box values [expr {$x1 + 10}] $rail_y1 [expr {$x1 + 60}] $rail_y2
        label $net c metal1
    } else {
        lassign [dict get $tracks $net] x1 y
        box values $x1 [expr {$y - $track_half}] [expr {$x1 + 60}] [expr {$y + $track_half}]
        label $net c metal2
    }
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "dco: %d devices, %d tracks, %.2f x %.2f um" [llength $device_list] [llength $track_spans] \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
foreach rail $rails {
    lassign $rail net x1 x2
    puts [format "row: %s region from %.2f to %.2f um" $net [expr {$x1 / 200.0}] [expr {$x2 / 200.0}]]
}
puts [format "row: top at %.2f um, channel from %.2f to %.2f um, fine bank from y = %.2f um, east edge at x = %.2f um" \
    [expr {$row_top / 200.0}] [expr {($track_y0 - $track_half) / 200.0}] [expr {$channel_top / 200.0}] \
    [expr {$bank_y / 200.0}] [expr {$bank_east / 200.0}]]
foreach line $bank_report {
    puts "fine_bank: $line"
}
foreach key [lsort [dict keys $lengths]] {
    puts [format "wire %s %s %.1f um" {*}$key [expr {[dict get $lengths $key] / 200.0}]]
}
save dco
gds write dco.gds
