# The script runs itself under catch, because an error in a batch run would leave Magic at its prompt with a
# passing status.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} message]} {
        puts "error: $message"
        puts $::errorInfo
        exit 1
    }
    exit 0
}

# DEVICE SIZES
# One row a device of spice/dco.sp, or a pattern for a family: model, finger width and length in um, fingers.
# The fingers of a device are its parallel copies (m) times the folds of one copy.
set sizes {
    xenp          pfet_01v8     1    0.15 1
    xenn          nfet_01v8     0.5  0.15 1
    xdbase        nfet_01v8     0.5  2    16
    xsbase        nfet_01v8     1    0.15 16
    xdac4         nfet_01v8     0.5  2    16
    xdac3         nfet_01v8     0.5  2    8
    xdac2         nfet_01v8     0.5  2    4
    xdac1         nfet_01v8     0.5  2    2
    xdac0         nfet_01v8     0.5  2    1
    xsw4          nfet_01v8     1    0.15 16
    xsw3          nfet_01v8     1    0.15 8
    xsw2          nfet_01v8     1    0.15 4
    xsw1          nfet_01v8     1    0.15 2
    xsw0          nfet_01v8     1    0.15 1
    xdump4        nfet_01v8     1    0.15 16
    xdump3        nfet_01v8     1    0.15 8
    xdump2        nfet_01v8     1    0.15 4
    xdump1        nfet_01v8     1    0.15 2
    xdump0        nfet_01v8     1    0.15 1
    xsen          nfet_01v8     4    0.15 2
    xspark        nfet_01v8     4    0.15 2
    xbip*         pfet_01v8     1    0.15 1
    xbin*         nfet_01v8     0.5  0.15 1
    xdsen         nfet_01v8     4    0.15 2
    xddiode       pfet_01v8_lvt 4    0.5  2
    xpdiode       pfet_01v8_lvt 4    0.5  2
    xpoff         pfet_01v8     1    0.15 1
    xpcopy        pfet_01v8_lvt 4    0.5  2
    xndiode       nfet_01v8     4    0.5  1
    xnoff         nfet_01v8     1    0.15 1
    xps*          pfet_01v8_lvt 9.6  0.5  10
    xpi*          pfet_01v8_lvt 8    0.35 4
    xni*          nfet_01v8_lvt 6    0.3  4
    xns*          nfet_01v8     9.6  0.5  5
    xhold1        pfet_01v8     1    0.15 1
    xhold*        nfet_01v8     1    0.15 1
    xcp_therm*    pfet_01v8     0.42 0.15 16
    xcn_therm*    nfet_01v8     0.42 0.15 16
    xf_therm*     nfet_01v8_lvt 0.55 0.15 16
    xcp_sub3      pfet_01v8     0.42 0.15 8
    xcn_sub3      nfet_01v8     0.42 0.15 8
    xf_sub3       nfet_01v8_lvt 0.55 0.15 8
    xcp_sub2      pfet_01v8     0.42 0.15 4
    xcn_sub2      nfet_01v8     0.42 0.15 4
    xf_sub2       nfet_01v8_lvt 0.55 0.15 4
    xcp_sub1      pfet_01v8     0.42 0.15 2
    xcn_sub1      nfet_01v8     0.42 0.15 2
    xf_sub1       nfet_01v8_lvt 0.55 0.15 2
    xcp_sub0      pfet_01v8     0.42 0.15 1
    xcn_sub0      nfet_01v8     0.42 0.15 1
    xf_sub0       nfet_01v8_lvt 0.55 0.15 1
    xbuf1p        pfet_01v8     2    0.15 1
    xbuf1n        nfet_01v8     1    0.15 1
    xbuf2p        pfet_01v8     4    0.15 2
    xbuf2n        nfet_01v8     4    0.15 1
}

proc size {name} {
    global sizes
    foreach {pattern model w l fingers} $sizes {
        if {[string match $pattern $name]} {return [list $model $w $l $fingers]}
    }
    error "no size for $name"
}

# CONNECTIONS
# Main row devices as name gate drain source, west to east; the ring and the bank are wired where they are drawn.
set left_row {
    xdbase  nbias dbase vss
    xsbase  vdd dsum dbase
    xdac4   nbias dac4 vss
    xsw4    band4 dsum dac4
    xdump4  bandb4 dump dac4
    xdac3   nbias dac3 vss
    xsw3    band3 dsum dac3
    xdump3  bandb3 dump dac3
    xdac2   nbias dac2 vss
    xsw2    band2 dsum dac2
    xdump2  bandb2 dump dac2
    xdac1   nbias dac1 vss
    xsw1    band1 dsum dac1
    xdump1  bandb1 dump dac1
    xdac0   nbias dac0 vss
    xsw0    band0 dsum dac0
    xdump0  bandb0 dump dac0
    xsen    en pgate dsum
    xspark  enb pdump dsum
    xdsen   vdd pdump dump
    xbin4   band4 bandb4 vss
    xbin3   band3 bandb3 vss
    xbin2   band2 bandb2 vss
    xbin1   band1 bandb1 vss
    xbin0   band0 bandb0 vss
}
set middle_row {
    xbip4   band4 bandb4 vdd
    xbip3   band3 bandb3 vdd
    xbip2   band2 bandb2 vdd
    xbip1   band1 bandb1 vdd
    xbip0   band0 bandb0 vdd
    xddiode pdump pdump vdd
    xpdiode pgate pgate vdd
    xpoff   en pgate vdd
    xpcopy  pgate ngate vdd
    xenp    en enb vdd
}
set right_row {
    xndiode ngate ngate vss
    xnoff   enb ngate vss
    xenn    en enb vss
}
set therm_lines {therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0}
set bank_lines [concat $therm_lines {sub3 sub2 sub1 sub0}]

# SETUP
# Coordinates are in Magic's internal units of 5 nm.
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
snap internal
drc off
foreach old [glob -nocomplain *.mag] {
    file delete $old
}

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {value} {
    return [expr {$value / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A wire is painted and its length kept for the report
set lengths [dict create]

proc wire {net layer x1 y1 x2 y2} {
    global lengths
    paint_box $layer $x1 $y1 $x2 $y2
    dict incr lengths "$net $layer" [expr {max(abs($x2 - $x1), abs($y2 - $y1))}]
}

# VIAS
# Each via is centred on (x, y) with its metals wide enough for the enclosure rules.
proc mcon {x y} {
    paint_box metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
    paint_box viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

proc via1 {x y} {
    paint_box metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 37}] [expr {$y - 32}] [expr {$x + 37}] [expr {$y + 32}]
    paint_box metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# PAINTED DEVICES
# A device is a row of fingers on one diffusion from (x, y), gates vertical, with a contact stripe left of the
# first gate and right of every gate. Stripe i is even for a drain, odd for a source. A gate row of poly with a
# contact on every gate and a li bar lies on the top or bottom side; "poly" extends the gates to a row that
# another device draws. The stripes get li only; stripe_li and stripe_m1 carry them further.
proc mos {name x y side {pitch ""}} {
    lassign [size $name] model w l fingers
    set width [u $w]
    set length [u $l]
    if {$pitch eq ""} {set pitch [expr {$length + 58}]}
    set channel [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $model]
    set diff [expr {[string index $model 0] eq "n" ? "ndiff" : "pdiff"}]
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {$x + 29 + $i * $pitch}]
    }
    set x2 [expr {[lindex $stripes end] + 29}]
    set y2 [expr {$y + $width}]
    paint_box $diff $x $y $x2 $y2

    # gates
    set centres {}
    foreach c [lrange $stripes 0 end-1] {
        set g [expr {$c + $pitch / 2 - $length / 2}]
        paint_box $channel $g $y [expr {$g + $length}] $y2
        lappend centres [expr {$g + $length / 2}]
    }
    set offset [gate_offset $model]
    switch $side {
        top - poly_top {set row [expr {$y2 + $offset}]}
        bottom - poly {set row [expr {$y - $offset}]}
        default {set row ""}
    }
    foreach centre $centres {
        set g [expr {$centre - $length / 2}]
        set g2 [expr {$g + $length}]
        if {$row eq "" || $row < $y} {paint_box poly $g $y2 $g2 [expr {$y2 + 26}]}
        if {$row eq "" || $row > $y2} {paint_box poly $g [expr {$y - 26}] $g2 $y}
        if {$row ne "" && $row < $y} {paint_box poly $g $row $g2 $y}
        if {$row ne "" && $row > $y2} {paint_box poly $g $y2 $g2 $row}
    }
    set bar_x1 [expr {min([lindex $centres 0] - $length / 2, [lindex $centres 0] - 33)}]
    set bar_x2 [expr {max([lindex $centres end] + $length / 2, [lindex $centres end] + 33)}]
    if {$side in {top bottom}} {
        paint_box poly $bar_x1 [expr {$row - 33}] $bar_x2 [expr {$row + 33}]
        paint_box locali [expr {[lindex $centres 0] - 33}] [expr {$row - 17}] [expr {[lindex $centres end] + 33}] [expr {$row + 17}]
        foreach centre $centres {
            paint_box polycont [expr {$centre - 17}] [expr {$row - 17}] [expr {$centre + 17}] [expr {$row + 17}]
        }
    }

    # stripes
    set contact [expr {$diff eq "ndiff" ? "ndiffc" : "pdiffc"}]
    foreach c $stripes {
        paint_box $contact [expr {$c - 17}] [expr {$y + 12}] [expr {$c + 17}] [expr {$y2 - 12}]
        paint_box locali [expr {$c - 17}] [expr {$y - 4}] [expr {$c + 17}] [expr {$y2 + 4}]
    }
    return [dict create name $name x1 $x y1 $y x2 $x2 y2 $y2 stripes $stripes gates $centres row $row \
        bar_x1 [expr {[lindex $centres 0] - 33}] bar_x2 [expr {[lindex $centres end] + 33}] model $model]
}

# Distance from the diffusion to the centre of its gate row; a poly contact keeps 0.235 um from p diffusion
proc gate_offset {model} {
    return [expr {[string index $model 0] eq "p" ? 64 : 55}]
}

# li of stripe i from the diffusion to y
proc stripe_li {device i y} {
    set c [lindex [dict get $device stripes] $i]
    set y1 [dict get $device y1]
    set y2 [dict get $device y2]
    paint_box locali [expr {$c - 17}] [expr {min($y, $y1 - 4)}] [expr {$c + 17}] [expr {max($y, $y2 + 4)}]
}

# mcon and met1 on stripe i, the met1 carried on to y where given
proc stripe_m1 {device i {y ""}} {
    set c [lindex [dict get $device stripes] $i]
    set y1 [dict get $device y1]
    set y2 [dict get $device y2]
    paint_box viali [expr {$c - 17}] [expr {$y1 + 12}] [expr {$c + 17}] [expr {$y2 - 12}]
    if {$y eq ""} {set y $y1}
    paint_box metal1 [expr {$c - 23}] [expr {min($y, $y1)}] [expr {$c + 23}] [expr {max($y, $y2)}]
}

proc stripe_indices {device parity} {
    set indices {}
    set n [llength [dict get $device stripes]]
    for {set i 0} {$i < $n} {incr i} {
        if {$parity eq "all" || $i % 2 == ($parity eq "odd")} {lappend indices $i}
    }
    return $indices
}

# Tap strip of li over a row of contacts, centred on y
proc tap_strip {type x1 x2 y} {
    paint_box [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}] $x1 [expr {$y - 29}] $x2 [expr {$y + 29}]
    paint_box [expr {$type eq "p" ? "psubdiffcont" : "nsubdiffcont"}] [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    paint_box locali $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
}

load dco -force

# GENERATED DEVICES
# The main row's devices come from the kit's generator inside their own guard rings, as in the first drawing.
set column_pitch 140
set riser_half 35
set device_gap 120
set track_pitch 120
set track_half 30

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

# A riser {net x y} is a met3 line from its via at y to the net's channel track
set risers {}
set device_list {}

proc place_device {name gate drain source x} {
    global risers device_list column_pitch riser_half device_gap
    lassign [size $name] model w l nf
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
        paint_box metal2 [expr {$gate_column - 37}] [expr {$yc - 28}] [expr {$gate_column + 37}] [expr {$yc + 28}]
        via1 $gate_column $yc
        paint_box via2 [expr {$gate_column - 28}] [expr {$yc - 28}] [expr {$gate_column + 28}] [expr {$yc + 28}]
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
    foreach {name gate drain source} $devices {
        set x [place_device $name $gate $drain $source $x]
    }
    return $x
}

# MAIN ROW
# The band DAC, the mirrors and the enable sit on one supply rail, each region with a tap column that joins the
# rail to the channel.
load generated -force
load dco
set rail_y1 -29
set rail_y2 29
set rails {}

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

set row_top -1e9
foreach device $device_list {
    set row_top [expr {max($row_top, [dict get $device top])}]
}
set track_y0 [expr {$row_top + 200}]

# RING
# Columns west to east: the squaring buffer's second and first inverter, then stages 2, 1 and 0, so that x2 and
# sq reach their inverters in the next column. A column has its p inverter device above and its n inverter
# device below a gap, gate rows facing the gap, starving devices outside them. Each inverter's output is a
# met3 line at the column's west end joining met2 drain straps that lie at the far side of each device from its
# gate row, and its input is a met1 riser at the east end joining the two gate rows. The gap holds two met2
# lanes 2 um apart and 2 um from the gate rows: lane U for x0, x1 and sq, lane L for x2, the only ring node
# that passes a column.
proc finger_width {pattern} {
    return [u [lindex [size $pattern] 1]]
}

proc widest {names} {
    return [tcl::mathfunc::max {*}[lmap name $names {finger_width $name}]]
}

set lane_u 3200
set lane_l [expr {$lane_u - 460}]
set p_row [expr {$lane_u + 460}]
set n_row [expr {$lane_l - 460}]

set p2_y [expr {$p_row + 64}]
set p2_top [expr {$p2_y + [widest {xpi0 xpi1 xpi2 xbuf1p xbuf2p}]}]
set vp_bar [list [expr {$p2_top + 40}] [expr {$p2_top + 86}]]
set vdd_tap [expr {$p2_top + 100}]
set p1_y [expr {$vdd_tap + 89}]
set ps_row [expr {$p1_y + [widest {xps0 xps1 xps2}] + 64}]
set pgate_y [expr {$ps_row + 40}]
set en_y [expr {$pgate_y + 120}]
set vdd_y [expr {$p1_y + [widest {xps0 xps1 xps2}] / 2}]

set n2_top [expr {$n_row - 55}]
set n2_bottom [expr {$n2_top - [widest {xni0 xni1 xni2 xbuf1n xbuf2n}]}]
set vn_bar [list [expr {$n2_bottom - 86}] [expr {$n2_bottom - 40}]]
set vss_tap [expr {$n2_bottom - 100}]
set n1_top [expr {$vss_tap - 89}]
set ns_row [expr {$n1_top - [widest {xns0 xns1 xns2}] - 55}]
set ngate_y [expr {$ns_row - 40}]
set enb_y [expr {$ngate_y - 120}]
set vss_y [expr {$n1_top - [widest {xns0 xns1 xns2}] / 2}]

# An inverter's drain strap: via1 on every drain stripe at y, met2 from the column's output line
proc drain_strap {net device y x_out} {
    set last $x_out
    foreach i [stripe_indices $device even] {
        stripe_m1 $device $i
        set c [lindex [dict get $device stripes] $i]
        via1 $c $y
        set last [expr {max($last, $c)}]
    }
    wire $net metal2 [expr {$x_out - 37}] [expr {$y - 30}] [expr {$last + 37}] [expr {$y + 30}]
    via2 $x_out $y
}

# Gate row of a starving or hold device to its met2 line at y: mcon on the gates, met1 on to the via
proc gate_to_line {net device y every} {
    set row [dict get $device row]
    set index 0
    foreach centre [dict get $device gates] {
        if {$index % $every == 0} {
            mcon $centre $row
            wire $net metal1 [expr {$centre - 23}] $row [expr {$centre + 23}] $y
            via1 $centre $y
        }
        incr index
    }
}

set columns {}
set hold_gates {}

proc column {X p n input output {starve_p ""} {starve_n ""} {hold ""}} {
    global p2_y n2_top p_row n_row vp_bar vdd_tap vss_tap vn_bar p1_y n1_top pgate_y ngate_y vdd_y vss_y \
        columns hold_gates
    set x_out [expr {$X + 50}]
    set devices_x [expr {$X + 240}]
    set pd [mos $p $devices_x $p2_y bottom]
    set nd [mos $n $devices_x [expr {$n2_top - [finger_width $n]}] top]
    set east [expr {max([dict get $pd x2], [dict get $nd x2])}]

    # output
    set p_strap [expr {[dict get $pd y2] - 50}]
    set n_strap [expr {[dict get $nd y1] + 50}]
    drain_strap $output $pd $p_strap $x_out
    drain_strap $output $nd $n_strap $x_out
    set out_top $p_strap
    set out_bottom $n_strap

    # input
    set x_in [expr {$east + 80}]
    paint_box locali [dict get $pd bar_x2] [expr {$p_row - 17}] [expr {$x_in + 17}] [expr {$p_row + 17}]
    paint_box locali [dict get $nd bar_x2] [expr {$n_row - 17}] [expr {$x_in + 17}] [expr {$n_row + 17}]
    mcon $x_in $p_row
    mcon $x_in $n_row
    wire $input metal1 [expr {$x_in - 23}] $n_row [expr {$x_in + 23}] $p_row
    set x_end [expr {$x_in + 60}]

    # sources: starved through the vp and vn bars, or tied to the taps
    if {$starve_p eq ""} {
        foreach i [stripe_indices $pd odd] {stripe_li $pd $i $vdd_tap}
        foreach i [stripe_indices $nd odd] {stripe_li $nd $i $vss_tap}
    } else {
        set sp [mos $starve_p $devices_x $p1_y top]
        set sn [mos $starve_n $devices_x [expr {$n1_top - [finger_width $starve_n]}] bottom]
        set vp [string map {x vp} $output]
        set vn [string map {x vn} $output]
        foreach i [stripe_indices $pd odd] {stripe_m1 $pd $i [lindex $vp_bar 1]}
        foreach i [stripe_indices $sp even] {stripe_m1 $sp $i [lindex $vp_bar 0]}
        set right [expr {max([dict get $pd x2], [dict get $sp x2]) - 6}]
        wire $vp metal1 [expr {$devices_x + 6}] [lindex $vp_bar 0] $right [lindex $vp_bar 1]
        foreach i [stripe_indices $nd odd] {stripe_m1 $nd $i [lindex $vn_bar 0]}
        foreach i [stripe_indices $sn even] {stripe_m1 $sn $i [lindex $vn_bar 1]}
        set right [expr {max([dict get $nd x2], [dict get $sn x2]) - 6}]
        wire $vn metal1 [expr {$devices_x + 6}] [lindex $vn_bar 0] $right [lindex $vn_bar 1]

        # starving sources on their taps and supply straps
        foreach i [stripe_indices $sp odd] {
            stripe_li $sp $i $vdd_tap
            stripe_m1 $sp $i
            via1 [lindex [dict get $sp stripes] $i] $vdd_y
        }
        foreach i [stripe_indices $sn odd] {
            stripe_li $sn $i $vss_tap
            stripe_m1 $sn $i
            via1 [lindex [dict get $sn stripes] $i] $vss_y
        }
        gate_to_line pgate $sp $pgate_y 2
        gate_to_line ngate $sn $ngate_y 2
        set x_end [expr {max($x_end, [dict get $sp x2], [dict get $sn x2])}]

        # hold device in the west zone, its drain under the output line
        if {$hold ne ""} {
            lassign $hold name gate
            set width [finger_width $name]
            if {[string index [lindex [size $name] 0] 0] eq "p"} {
                set hd [mos $name [expr {$x_out - 29}] $p1_y top]
                stripe_li $hd 1 $vdd_tap
                set out_top [expr {$p1_y + $width / 2}]
            } else {
                set hd [mos $name [expr {$x_out - 29}] [expr {$n1_top - $width}] bottom]
                stripe_li $hd 1 $vss_tap
                set out_bottom [expr {$n1_top - $width / 2}]
            }
            stripe_m1 $hd 0
            via1 $x_out [expr {([dict get $hd y1] + [dict get $hd y2]) / 2}]
            via2 $x_out [expr {([dict get $hd y1] + [dict get $hd y2]) / 2}]
            lappend hold_gates [list $gate $hd]
        }
    }
    wire $output metal3 [expr {$x_out - 30}] $out_bottom [expr {$x_out + 30}] $out_top
    set result [dict create x1 $X x2 $x_end x_out $x_out x_in $x_in input $input output $output]
    lappend columns $result
    return $result
}

set ring_x1 [expr {$row_x2 + 200 + 6 * $column_pitch + 200}]
set x $ring_x1
set buf2 [column $x xbuf2p xbuf2n sq ckv]
set buf1 [column [expr {[dict get $buf2 x2] + 120}] xbuf1p xbuf1n x2 sq]
set stage2 [column [expr {[dict get $buf1 x2] + 120}] xpi2 xni2 x1 x2 xps2 xns2 {xhold2 enb}]
set stage1 [column [expr {[dict get $stage2 x2] + 120}] xpi1 xni1 x0 x1 xps1 xns1 {xhold1 en}]
set stage0 [column [expr {[dict get $stage1 x2] + 120}] xpi0 xni0 x2 x0 xps0 xns0 {xhold0 enb}]
set ring_x2 [dict get $stage0 x2]

# lanes
proc lane {net y from to} {
    wire $net metal2 [expr {$from - 37}] [expr {$y - 30}] [expr {$to + 37}] [expr {$y + 30}]
}
lane sq $lane_u [dict get $buf2 x_in] [dict get $buf1 x_out]
via1 [dict get $buf2 x_in] $lane_u
via2 [dict get $buf1 x_out] $lane_u
lane x2 $lane_l [dict get $buf1 x_in] [dict get $stage0 x_in]
via1 [dict get $buf1 x_in] $lane_l
via2 [dict get $stage2 x_out] $lane_l
via1 [dict get $stage0 x_in] $lane_l
lane x1 $lane_u [dict get $stage2 x_in] [dict get $stage1 x_out]
via1 [dict get $stage2 x_in] $lane_u
via2 [dict get $stage1 x_out] $lane_u
via1 [dict get $stage1 x_in] $lane_u
via2 [dict get $stage0 x_out] $lane_u

# hold gates onto the en and enb lines
foreach item $hold_gates {
    lassign $item net device
    gate_to_line $net $device [expr {$net eq "en" ? $en_y : $enb_y}] 1
}

# taps, n-well and supply straps across the ring
set well_x1 [expr {$ring_x1 - 100}]
set well_x2 [expr {$ring_x2 + 100}]
tap_strip n $well_x1 $well_x2 $vdd_tap
tap_strip p $well_x1 $well_x2 $vss_tap
paint_box nwell [expr {$well_x1 - 60}] [expr {$p2_y - 36}] [expr {$well_x2 + 60}] [expr {$en_y + 100}]

# FINE BANK
# Two rows of line slices face each other across the x0 strap, row A above it and row B mirrored below, at
# lane U east of stage 0. A slice is the line's fingers on the strap, a vss tap, the line's n and p inverter
# devices with one gate row between them, and a vdd tap. The three devices share one stripe pitch, so every
# inverter drain drops in met1 straight onto the fingers' cb bar. Lines alternate between the rows, and each
# line's input rises in met3 from its gate row to a pin above row A, so the pins lie in order at 0.8 um or more.
set strap_y $lane_u
set bank_x1 [expr {$ring_x2 + 600}]
set finger_w [widest [lmap line $bank_lines {set line xf_$line}]]
set n_w [widest [lmap line $bank_lines {set line xcn_$line}]]
set p_w [widest [lmap line $bank_lines {set line xcp_$line}]]
set f_y1 55
set f_y2 [expr {$f_y1 + $finger_w}]
set cb_bar [list [expr {$f_y2 + 35}] [expr {$f_y2 + 81}]]
set bank_vss [expr {$f_y2 + 89}]
set n_y1 [expr {$bank_vss + 85}]
set n_y2 [expr {$n_y1 + $n_w}]
set in_row [expr {$n_y2 + 55}]
set p_y1 [expr {$in_row + 64}]
set p_y2 [expr {$p_y1 + $p_w}]
set bank_vdd [expr {$p_y2 + 85}]
set bank_well [list [expr {$p_y1 - 36}] [expr {$bank_vdd + 65}]]
set pin_y [expr {$strap_y + $bank_vdd + 145}]

# y of an offset from the strap in row A or B
proc by {row offset} {
    global strap_y
    return [expr {$row eq "A" ? $strap_y + $offset : $strap_y - $offset}]
}

proc slice {line row x} {
    global f_y1 f_y2 cb_bar bank_vss n_y1 n_y2 in_row p_y1 p_y2 bank_vdd pin_y
    set pitch [tcl::mathfunc::max {*}[lmap name [list xf_$line xcn_$line xcp_$line] {expr {[u [lindex [size $name] 2]] + 58}}]]
    set f_w [finger_width xf_$line]
    set n_w [finger_width xcn_$line]
    set p_w [finger_width xcp_$line]
    if {$row eq "A"} {
        set f [mos xf_$line $x [by A $f_y1] poly $pitch]
        set n [mos xcn_$line $x [by A $n_y1] top $pitch]
        set p [mos xcp_$line $x [by A $p_y1] poly $pitch]
    } else {
        set f [mos xf_$line $x [expr {[by B $f_y1] - $f_w}] poly_top $pitch]
        set n [mos xcn_$line $x [expr {[by B $n_y1] - $n_w}] bottom $pitch]
        set p [mos xcp_$line $x [expr {[by B $p_y1] - $p_w}] poly_top $pitch]
    }

    # cb: every finger stripe and every inverter drain onto the bar
    foreach i [stripe_indices $f all] {stripe_m1 $f $i [by $row [lindex $cb_bar 1]]}
    foreach i [stripe_indices $n even] {stripe_m1 $n $i [by $row [lindex $cb_bar 0]]}
    foreach i [stripe_indices $p even] {stripe_m1 $p $i [by $row [lindex $cb_bar 0]]}
    set x2 [tcl::mathfunc::max [dict get $f x2] [dict get $n x2] [dict get $p x2]]
    wire cb_$line metal1 [expr {$x + 6}] [by $row [lindex $cb_bar 0]] [expr {$x2 - 6}] [by $row [lindex $cb_bar 1]]

    # sources onto the taps
    foreach i [stripe_indices $n odd] {stripe_li $n $i [by $row $bank_vss]}
    foreach i [stripe_indices $p odd] {stripe_li $p $i [by $row $bank_vdd]}

    # input, from the gate row up to the pin
    set pin_x [lindex [dict get $n stripes] 1]
    set y [by $row $in_row]
    paint_box locali [expr {$pin_x - 17}] [expr {$y - 17}] [expr {$pin_x + 17}] [expr {$y + 17}]
    mcon $pin_x $y
    via12 $pin_x $y
    wire $line metal3 [expr {$pin_x - 30}] $y [expr {$pin_x + 30}] $pin_y
    return [dict create x2 $x2 pin_x $pin_x finger [dict replace $f row $row]]
}

# place the slices in pin order, each row from west to east
set cursor [dict create A $bank_x1 B $bank_x1]
set last_pin -1e9
set pins [dict create]
set gate_rows {}
set row_ends [dict create A $bank_x1 B $bank_x1]
set index 0
foreach line $bank_lines {
    set row [expr {$index % 2 == 0 ? "A" : "B"}]
    set pitch [expr {[u [lindex [size xcn_$line] 2]] + 58}]
    set x [expr {max([dict get $cursor $row], $last_pin + 160 - 29 - $pitch)}]
    set s [slice $line $row $x]
    dict set cursor $row [expr {[dict get $s x2] + 80}]
    dict set row_ends $row [dict get $s x2]
    set last_pin [dict get $s pin_x]
    dict set pins $line $last_pin
    lappend gate_rows [dict get $s finger]
    incr index
}

# x0: one poly bar under the strap takes the gates of both rows, with a contact on every other gate of row A
set bar_x1 [tcl::mathfunc::min {*}[lmap device $gate_rows {dict get $device bar_x1}]]
set bar_x2 [tcl::mathfunc::max {*}[lmap device $gate_rows {dict get $device bar_x2}]]
paint_box poly $bar_x1 [expr {$strap_y - 33}] $bar_x2 [expr {$strap_y + 33}]
foreach device $gate_rows {
    if {[dict get $device row] ne "A"} continue
    set index 0
    foreach centre [dict get $device gates] {
        if {$index % 2 == 0} {
            paint_box locali [expr {$centre - 33}] [expr {$strap_y - 17}] [expr {$centre + 33}] [expr {$strap_y + 17}]
            paint_box polycont [expr {$centre - 17}] [expr {$strap_y - 17}] [expr {$centre + 17}] [expr {$strap_y + 17}]
            paint_box viali [expr {$centre - 17}] [expr {$strap_y - 17}] [expr {$centre + 17}] [expr {$strap_y + 17}]
        }
        incr index
    }
}
set strap_x2 [expr {$bar_x2 + 40}]
wire x0 metal1 [expr {$bank_x1 - 200}] [expr {$strap_y - 26}] $strap_x2 [expr {$strap_y + 26}]
lane x0 $lane_u [dict get $stage1 x_in] [expr {$bank_x1 - 160}]
via1 [expr {$bank_x1 - 160}] $lane_u

# supplies: taps and rails of each row, joined at the east end by a vss and a vdd met2 line
set east_vss [expr {max([dict get $row_ends A], [dict get $row_ends B]) + 300}]
set east_vdd [expr {$east_vss + 140}]
foreach row {A B} {
    set x2 [dict get $row_ends $row]
    set tap_x2 [expr {$east_vss + 40}]
    tap_strip p [expr {$bank_x1 - 40}] [expr {$x2 + 40}] [by $row $bank_vss]
    paint_box locali [expr {$x2 + 40}] [expr {[by $row $bank_vss] - 17}] $tap_x2 [expr {[by $row $bank_vss] + 17}]
    tap_strip n [expr {$bank_x1 - 40}] [expr {$x2 + 40}] [by $row $bank_vdd]
    paint_box viali [expr {$bank_x1 - 20}] [expr {[by $row $bank_vdd] - 17}] [expr {$x2 + 20}] [expr {[by $row $bank_vdd] + 17}]
    wire vdd metal1 [expr {$bank_x1 - 40}] [expr {[by $row $bank_vdd] - 27}] [expr {$east_vdd + 32}] [expr {[by $row $bank_vdd] + 27}]
    via1 $east_vdd [by $row $bank_vdd]
    paint_box nwell [expr {$bank_x1 - 100}] [by $row [lindex $bank_well 0]] [expr {$x2 + 100}] [by $row [lindex $bank_well 1]]
}
foreach row {A B} {
    mcon $east_vss [by $row $bank_vss]
    via1 $east_vss [by $row $bank_vss]
}

# supply lines from the ring's straps
wire vdd metal2 [expr {$east_vdd - 30}] [by B $bank_vdd] [expr {$east_vdd + 30}] $vdd_y
wire vss metal2 [expr {$east_vss - 30}] $vss_y [expr {$east_vss + 30}] [by A $bank_vss]
via1 $east_vdd $vdd_y
via1 $east_vss $vss_y
set bank_x2 [expr {$east_vdd + 100}]

# CONNECTIONS TO THE RING
# pgate, en, vdd, vss, ngate and enb leave the channel on met3 risers between the main row and the ring.
set column [expr {$row_x2 + 200 + $riser_half}]
set ring_risers {}
foreach {net y east} [list \
    pgate $pgate_y $ring_x2 \
    en $en_y [expr {[dict get $stage1 x_out] + 100}] \
    vdd $vdd_y $east_vdd \
    vss $vss_y $east_vss \
    ngate $ngate_y $ring_x2 \
    enb $enb_y [expr {[dict get $stage0 x_out] + 100}]] {
    lappend risers [list $net $column $y]
    lappend ring_risers $column
    wire $net metal2 [expr {$column - 37}] [expr {$y - 30}] $east [expr {$y + 30}]
    via2 $column $y
    incr column $column_pitch
}

# CHANNEL
# Nets of the main row and the ring's supplies and controls run on met2 tracks above the row, packed by the
# left-edge rule.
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
set order [lsort -integer -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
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
    set track_y [lindex [dict get $tracks $net] 1]
    wire $net metal3 [expr {$column - $riser_half}] [expr {min($y, $track_y - 35)}] [expr {$column + $riser_half}] [expr {max($y + 34, $track_y + 35)}]
    paint_box via2 [expr {$column - 28}] [expr {$track_y - 28}] [expr {$column + 28}] [expr {$track_y + 28}]
}

# PORTS
# vdd and vss on the main row's rails, the controls on their channel tracks, ckv on its output line and the
# bank's lines on their pins above row A, in order.
foreach net {vdd vss} {
    foreach rail $rails {
        lassign $rail rail_net x1
        if {$rail_net eq $net} break
    }
    box values [expr {$x1 + 10}] $rail_y1 [expr {$x1 + 60}] $rail_y2
    label $net c metal1
}
foreach net {en nbias band4 band3 band2 band1 band0} {
    lassign [dict get $tracks $net] x1 y
    box values $x1 [expr {$y - $track_half}] [expr {$x1 + 60}] [expr {$y + $track_half}]
    label $net c metal2
}
set ckv_x [dict get $buf2 x_out]
box values [expr {$ckv_x - 30}] [expr {$lane_u - 30}] [expr {$ckv_x + 30}] [expr {$lane_u + 30}]
label ckv c metal3
foreach line $bank_lines {
    set pin($line) [list metal3 [expr {[dict get $pins $line] - 30}] [expr {$pin_y - 60}] [expr {[dict get $pins $line] + 30}] $pin_y]
    box values {*}[lrange $pin($line) 1 end]
    label $line c metal3
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "dco: %.2f x %.2f um, %.0f um2" [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]] \
    [expr {[um [expr {$x2 - $x1}]] * [um [expr {$y2 - $y1}]]}]]
puts [format "main row: x from %.2f to %.2f um, %d devices, %d channel tracks up to %.2f um" \
    [um 0] [um $row_x2] [llength $device_list] [llength $track_spans] [um $channel_top]]
foreach rail $rails {
    lassign $rail net x1 x2
    puts [format "main row: %s region from %.2f to %.2f um" $net [um $x1] [um $x2]]
}
puts [format "main row: top at %.2f um, channel from %.2f to %.2f um" [um $row_top] [um [expr {$track_y0 - $track_half}]] \
    [um $channel_top]]
foreach c $columns {
    puts [format "ring column %s -> %s: x from %.2f to %.2f um, output at %.2f, input at %.2f" \
        [dict get $c input] [dict get $c output] [um [dict get $c x1]] [um [dict get $c x2]] \
        [um [dict get $c x_out]] [um [dict get $c x_in]]]
}
puts [format "ring: y from %.2f to %.2f um, lanes U and L at %.2f and %.2f um, gate rows at %.2f and %.2f um" \
    [um [expr {$enb_y - 30}]] [um [expr {$en_y + 100}]] [um $lane_u] [um $lane_l] [um $p_row] [um $n_row]]
puts [format "bank: x from %.2f to %.2f um, strap at y = %.2f um, %.2f um long, pins at y = %.2f um" \
    [um $bank_x1] [um $bank_x2] [um $strap_y] [um [expr {$strap_x2 - $bank_x1 + 200}]] [um $pin_y]]
foreach key [lsort [dict keys $lengths]] {
    lassign $key net layer
    if {[regexp {^(x[0-2]|sq|ckv|pgate|ngate|nbias|dsum)$} $net]} {
        puts [format "wire %s %s %.1f um" $net $layer [um [dict get $lengths $key]]]
    }
}
save dco
gds write dco.gds
