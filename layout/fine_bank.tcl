namespace eval fine_bank {

    # FINGER AND GROUPS
    # The unit of the partial filling as first drawn, with the finger turned round. gate = group puts the gate on
    # the group net and the channel on x0; gate = x0 puts the gate on x0 and the channel on the group net.
    variable finger {device sky130_fd_pr__nfet_01v8 w 0.42 l 0.2 gate group}
    variable decode {l 0.15 aoi_wn 0.42 aoi_wp 0.42 driver_wn 0.42 driver_wp 0.42}
    variable groups {
        g3 {fingers 8 kind aoi sub sub3}
        g2 {fingers 4 kind aoi sub sub2}
        g1 {fingers 2 kind aoi sub sub1}
        g0 {fingers 1 kind aoi sub sub0}
        ge {fingers 1 kind inv sub {}}
    }
    variable tiers {{g3 g2} {g1 g0 ge}}
    variable subs {sub3 sub2 sub1 sub0}
    variable units 16
    variable rows 2

    # GRID
    variable margin 0.3
    variable strap_pitch 0.6
    variable m3_width 0.4
    variable m3_pitch 0.8
    variable bus_pitch 0.6
    variable contacts {}
    variable report {}
}

proc fine_bank::um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc fine_bank::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts are painted after every wire, so that no later metal overwrites a cut.
proc fine_bank::cut {layer x y half_x {half_y ""}} {
    variable contacts
    if {$half_y eq ""} {set half_y $half_x}
    lappend contacts [list $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

proc fine_bank::flush_cuts {} {
    variable contacts
    foreach c $contacts {rect {*}$c}
    set contacts {}
}

proc fine_bank::label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# VIA STACKS
proc fine_bank::li_m1 {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    cut mcon $x $y 0.085
}

proc fine_bank::m1_m2 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cut via1 $x $y 0.13
}

proc fine_bank::m2_m3 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y 0.14
}

# Poly pad with its contact and a li pad, centred on a gate.
proc fine_bank::gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    cut pc $x $y 0.085
}

# DEVICES
# Contact pitch of the generator. A gate shorter than 0.185 um is drawn at its own length in a single-finger
# device but sits on the pitch of 0.185 um in a multi-finger one.
proc fine_bank::pitch {l nf} {
    if {$nf == 1} {return [expr {$l + 0.29}]}
    return [expr {ceil((max($l, 0.185) + 0.29) * 100.0 - 1e-6) / 100.0}]
}

# One generator device, centred at (x, y), without gate contacts.
proc fine_bank::device {name type w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 min_allc 0 \
        full_metal 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    set height [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {[um $x] - $width / 2}] [expr {[um $y] - $height / 2}]
    select clear
    set p [pitch $l $nf]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x + ($i - $nf / 2.0) * $p}]}
    return $xs
}

# FINGER GROUP
# Diffusion from y to y + w. The side facing x0 (below) gets a li bar and the x0 strap, the side facing the
# decode (above) gets the group bar in metal1. Returns the x extent of the group bar.
proc fine_bank::finger_group {name n x y} {
    variable finger
    set type [dict get $finger device]
    set w [dict get $finger w]
    set l [dict get $finger l]
    set p [pitch $l $n]
    set cs [device $name $type $w $l $n $x [expr {$y + $w / 2.0}]]
    set gs {}
    for {set i 0} {$i < $n} {incr i} {lappend gs [expr {[lindex $cs $i] + $p / 2.0}]}
    set top [expr {$y + $w}]
    set left [expr {[lindex $cs 0] - 0.145}]
    set right [expr {[lindex $cs end] + 0.145}]
    set bar_left [expr {min($left, $x - 0.25)}]
    set bar_right [expr {max($right, $x + 0.25)}]

    # terminals down to x0, centred on the strap (0.45 um below the diffusion), so that a unit flipped about
    # the strap lays the same cuts on the same places
    if {[dict get $finger gate] eq "group"} {
        rect locali [expr {[lindex $cs 0] - 0.085}] [expr {$y - 0.535}] [expr {[lindex $cs end] + 0.085}] [expr {$y - 0.365}]
        foreach c $cs {
            rect locali [expr {$c - 0.085}] [expr {$y - 0.535}] [expr {$c + 0.085}] $y
            cut mcon $c [expr {$y - 0.45}] 0.085
        }
    } else {
        rect poly [expr {[lindex $gs 0] - 0.135}] [expr {$y - 0.615}] [expr {[lindex $gs end] + 0.135}] [expr {$y - 0.11}]
        rect locali [expr {[lindex $gs 0] - 0.165}] [expr {$y - 0.535}] [expr {[lindex $gs end] + 0.165}] [expr {$y - 0.365}]
        foreach g $gs {
            rect poly [expr {$g - $l / 2.0}] [expr {$y - 0.11}] [expr {$g + $l / 2.0}] $y
            cut pc $g [expr {$y - 0.45}] 0.085
            cut mcon $g [expr {$y - 0.45}] 0.085
        }
    }

    # the other terminals up to the group bar
    rect metal1 $bar_left [expr {$top + 0.185}] $bar_right [expr {$top + 0.505}]
    if {[dict get $finger gate] eq "group"} {
        rect poly [expr {[lindex $gs 0] - 0.135}] [expr {$top + 0.11}] [expr {[lindex $gs end] + 0.135}] [expr {$top + 0.465}]
        rect locali [expr {[lindex $gs 0] - 0.165}] [expr {$top + 0.215}] [expr {[lindex $gs end] + 0.165}] [expr {$top + 0.385}]
        foreach g $gs {
            rect poly [expr {$g - $l / 2.0}] $top [expr {$g + $l / 2.0}] [expr {$top + 0.11}]
            cut pc $g [expr {$top + 0.3}] 0.085
            cut mcon $g [expr {$top + 0.3}] 0.085
        }
    } else {
        rect locali [expr {[lindex $cs 0] - 0.085}] [expr {$top + 0.215}] [expr {[lindex $cs end] + 0.085}] [expr {$top + 0.385}]
        foreach c $cs {
            rect locali [expr {$c - 0.085}] $top [expr {$c + 0.085}] [expr {$top + 0.385}]
            cut mcon $c [expr {$top + 0.3}] 0.085
        }
    }
    return [list $bar_left $bar_right]
}

# RAILS
proc fine_bank::rail {net y x1 x2} {
    rect metal1 $x1 $y $x2 [expr {$y + 0.48}]
    if {$net eq "vss"} {
        rect psubdiff $x1 [expr {$y + 0.095}] $x2 [expr {$y + 0.385}]
        set cont psc
    } else {
        # the n-well must enclose the tap by 0.18 um at the cell's ends too
        rect nsubdiff [expr {$x1 + 0.18}] [expr {$y + 0.095}] [expr {$x2 - 0.18}] [expr {$y + 0.385}]
        set cont nsc
    }
    rect locali $x1 [expr {$y + 0.155}] $x2 [expr {$y + 0.325}]
    for {set cx [expr {$x1 + 0.45}]} {$cx < $x2 - 0.4} {set cx [expr {$cx + 0.5}]} {
        cut $cont $cx [expr {$y + 0.24}] 0.085
        cut mcon $cx [expr {$y + 0.24}] 0.085
    }
}

# DECODE TIER
# One row of nfets on a vss rail at y, a channel with the gate contacts and the input straps, one row of pfets
# under a vdd rail. Each group is its first stage (AOI21 or inverter) and its driver. Returns the tier's top,
# the out points of its groups and the y of its straps.
proc fine_bank::tier {index names x0 y width} {
    variable decode
    variable groups
    variable strap_pitch
    set l [dict get $decode l]
    set pd [pitch $l 1]

    # sizes of the tier
    set hn [dict get $decode aoi_wn]
    set hp [dict get $decode aoi_wp]
    set straps {}
    foreach g $names {
        set k [dict get $groups $g fingers]
        set hn [expr {max($hn, $k * [dict get $decode driver_wn])}]
        set hp [expr {max($hp, $k * [dict get $decode driver_wp])}]
        set s [dict get $groups $g sub]
        if {$s ne ""} {lappend straps $s}
    }
    lappend straps prev on
    set nbottom [expr {$y + 0.75}]
    set ntop [expr {$nbottom + $hn}]
    set yy [expr {$ntop + 0.4}]
    set level [dict create]
    set s [expr {$yy + 0.2}]
    foreach name $straps {
        set s [expr {$s + $strap_pitch}]
        dict set level $name $s
    }
    set pbottom [expr {$s + 0.4}]
    set ptop [expr {$pbottom + $hp}]
    set vdd_y [expr {$ptop + 0.2}]

    rail vss $y 0 $width
    rail vdd $vdd_y 0 $width
    rect nwell 0 [expr {$pbottom - 0.2}] $width [expr {$vdd_y + 0.565}]

    set xs $x0
    set outs {}
    set gates [dict create]
    foreach g $names {
        set kind [dict get $groups $g kind]
        set k [dict get $groups $g fingers]
        set wn_first [dict get $decode aoi_wn]
        set wp_first [dict get $decode aoi_wp]
        set nf [expr {$kind eq "aoi" ? 3 : 1}]
        set p [pitch $l $nf]

        # first stage
        set xa [expr {$xs + 0.145 + $nf * $p / 2.0}]
        set cn [device ${g}_n$index sky130_fd_pr__nfet_01v8 $wn_first $l $nf $xa [expr {$nbottom + $wn_first / 2.0}]]
        set cp [device ${g}_p$index sky130_fd_pr__pfet_01v8 $wp_first $l $nf $xa [expr {$ptop - $wp_first / 2.0}]]
        set nmid [expr {$nbottom + $wn_first / 2.0}]
        set pmid [expr {$ptop - $wp_first / 2.0}]
        set last [lindex $cn end]
        set gate_xs {}
        for {set i 0} {$i < $nf} {incr i} {lappend gate_xs [expr {[lindex $cn $i] + $p / 2.0}]}
        if {$kind eq "aoi"} {
            set inputs [list [dict get $groups $g sub] prev on]
        } else {
            set inputs [list on]
        }
        foreach gx $gate_xs input $inputs {
            rect poly [expr {$gx - $l / 2.0}] [expr {$nbottom + $wn_first}] [expr {$gx + $l / 2.0}] [expr {$ptop - $wp_first}]
            set sy [dict get $level $input]
            gate_contact $gx $sy
            li_m1 $gx $sy
            m1_m2 $gx $sy
            dict lappend gates $input $gx
        }

        # supply contacts of the first stage
        if {$kind eq "aoi"} {
            set n_supply [list [lindex $cn 0] [lindex $cn 3]]
            set p_supply [list [lindex $cp 1]]
        } else {
            set n_supply [list [lindex $cn 0]]
            set p_supply [list [lindex $cp 0]]
        }
        foreach c $n_supply {rect locali [expr {$c - 0.085}] [expr {$y + 0.155}] [expr {$c + 0.085}] $nbottom}
        foreach c $p_supply {rect locali [expr {$c - 0.085}] $ptop [expr {$c + 0.085}] [expr {$vdd_y + 0.325}]}

        # first stage output, taken out beside the device
        set yv [expr {$last + 0.34}]
        rect locali [expr {$yv - 0.085}] [expr {$nmid - 0.085}] [expr {$yv + 0.085}] [expr {$pmid + 0.085}]
        rect locali [expr {$last - 0.085}] [expr {$pmid - 0.085}] [expr {$yv + 0.085}] [expr {$pmid + 0.085}]
        if {$kind eq "aoi"} {
            # nfet output is the inner contact c2, brought over the vss contact in metal1
            set c2 [lindex $cn 2]
            rect metal1 [expr {$c2 - 0.145}] [expr {$nmid - 0.115}] [expr {$yv + 0.145}] [expr {$nmid + 0.115}]
            cut mcon $c2 $nmid 0.085
            cut mcon $yv $nmid 0.085
            # pfet shared node of the parallel pair
            set c0 [lindex $cp 0]
            set c2p [lindex $cp 2]
            rect metal1 [expr {$c0 - 0.145}] [expr {$pmid - 0.115}] [expr {$c2p + 0.145}] [expr {$pmid + 0.115}]
            cut mcon $c0 $pmid 0.085
            cut mcon $c2p $pmid 0.085
        } else {
            rect locali [expr {$last - 0.085}] [expr {$nmid - 0.085}] [expr {$yv + 0.085}] [expr {$nmid + 0.085}]
        }

        # driver
        set wn [expr {$k * [dict get $decode driver_wn]}]
        set wp [expr {$k * [dict get $decode driver_wp]}]
        set xi [expr {$last + 0.68 + $pd / 2.0}]
        set dn [device ${g}_dn$index sky130_fd_pr__nfet_01v8 $wn $l 1 $xi [expr {$nbottom + $wn / 2.0}]]
        set dp [device ${g}_dp$index sky130_fd_pr__pfet_01v8 $wp $l 1 $xi [expr {$ptop - $wp / 2.0}]]
        rect poly [expr {$xi - $l / 2.0}] [expr {$nbottom + $wn}] [expr {$xi + $l / 2.0}] [expr {$ptop - $wp}]
        rect poly [expr {$xi - 0.135}] [expr {$yy - 0.165}] [expr {$xi + 0.135}] [expr {$yy + 0.165}]
        rect locali [expr {$yv - 0.085}] [expr {$yy - 0.165}] [expr {$xi + 0.085}] [expr {$yy + 0.165}]
        cut pc $xi $yy 0.085
        set c0 [lindex $dn 0]
        rect locali [expr {$c0 - 0.085}] [expr {$y + 0.155}] [expr {$c0 + 0.085}] $nbottom
        set c0 [lindex $dp 0]
        rect locali [expr {$c0 - 0.085}] $ptop [expr {$c0 + 0.085}] [expr {$vdd_y + 0.325}]

        # group net, beside the driver
        set c1 [lindex $dn 1]
        set ov [expr {$c1 + 0.17}]
        set dnmid [expr {$nbottom + $wn / 2.0}]
        set dpmid [expr {$ptop - $wp / 2.0}]
        rect locali [expr {$ov - 0.085}] [expr {$dnmid - 0.085}] [expr {$ov + 0.085}] [expr {$dpmid + 0.085}]
        rect locali [expr {$c1 - 0.085}] [expr {$dnmid - 0.085}] [expr {$ov + 0.085}] [expr {$dnmid + 0.085}]
        rect locali [expr {$c1 - 0.085}] [expr {$dpmid - 0.085}] [expr {$ov + 0.085}] [expr {$dpmid + 0.085}]
        li_m1 $ov $yy
        m1_m2 $ov $yy
        m2_m3 $ov $yy
        dict set outs $g [list $ov $yy]

        set xs [expr {$xi + 0.7}]
    }
    return [dict create top [expr {$vdd_y + 0.48}] outs $outs level $level gates $gates \
        vss [expr {$y + 0.24}] vdd [expr {$vdd_y + 0.24}]]
}

# Width of a tier's groups, from the same steps as tier.
proc fine_bank::tier_width {names} {
    set outs [tier_preview $names]
    return [lindex $outs end]
}

# Free x for a vertical metal3 line, away from every taken x.
proc fine_bank::free_track {taken from to} {
    variable m3_pitch
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach t $taken {
            if {abs($x - $t) < $m3_pitch} {set ok 0; break}
        }
        if {$ok} {return [expr {round($x * 200.0) / 200.0}]}
    }
    error "fine_unit: no free metal3 track between $from and $to"
}

# Width of a finger group with its bars.
proc fine_bank::finger_span {g} {
    variable finger
    variable groups
    set n [dict get $groups $g fingers]
    return [expr {max($n * [pitch [dict get $finger l] $n] + 0.29, 0.5)}]
}

# Shifts of the tiers, from tier i on, so that the out lines of the tiers keep apart and the metal2 jogs from
# the out lines to the finger groups, placed in the order of their out lines, do not overlap.
proc fine_bank::search_shifts {i shifts taken width} {
    variable tiers
    variable margin
    variable m3_pitch
    if {$i == [llength $tiers]} {return [check_jogs $shifts $width]}
    set names [lindex $tiers $i]
    set room [expr {$width - $margin - [tier_width $names]}]
    set outs [lrange [tier_preview $names] 0 end-1]
    for {set s $margin} {$s <= $room + 1e-9} {set s [expr {$s + 0.05}]} {
        set ok 1
        foreach o $outs {
            foreach t $taken {if {abs($o + $s - $t) < $m3_pitch} {set ok 0}}
        }
        if {!$ok} continue
        set more $taken
        foreach o $outs {lappend more [expr {$o + $s}]}
        set plan [search_shifts [expr {$i + 1}] [concat $shifts $s] $more $width]
        if {$plan ne ""} {return $plan}
    }
    return ""
}

# Finger order for one set of shifts, or nothing if two jogs would overlap.
proc fine_bank::check_jogs {shifts width} {
    variable tiers
    variable margin
    set outs {}
    foreach names $tiers s $shifts {
        foreach g $names o [lrange [tier_preview $names] 0 end-1] {lappend outs [list $g [expr {$o + $s}]]}
    }
    set outs [lsort -real -index 1 $outs]
    set x $margin
    set spans {}
    foreach item $outs {
        lassign $item g ox
        set span [finger_span $g]
        set tx [expr {min(max($ox, $x + 0.16), $x + $span - 0.16)}]
        lappend spans [list [expr {min($ox, $tx) - 0.185}] [expr {max($ox, $tx) + 0.185}]]
        set x [expr {$x + $span + 0.3}]
    }
    if {$x - 0.3 > $width - $margin + 1e-9} {return ""}
    set spans [lsort -real -index 0 $spans]
    for {set k 1} {$k < [llength $spans]} {incr k} {
        if {[lindex $spans $k 0] < [lindex $spans [expr {$k - 1}] 1] + 0.14} {return ""}
    }
    set order {}
    foreach item $outs {lappend order [lindex $item 0]}
    return [list $shifts $order]
}

# UNIT
proc fine_bank::make_unit {} {
    variable finger
    variable groups
    variable tiers
    variable subs
    variable margin
    variable report
    variable m3_width

    load fine_unit
    snap internal

    # plan: unit width, tier shifts and finger order
    set fw [dict get $finger w]
    set width 0
    foreach g [dict keys $groups] {
        set width [expr {$width + [finger_span $g] + 0.3}]
    }
    foreach t $tiers {set width [expr {max($width, [tier_width $t])}]}
    set width [expr {ceil(($width + 2 * $margin) * 20.0) / 20.0}]
    set plan ""
    for {set tries 0} {$tries < 40 && $plan eq ""} {incr tries} {
        set plan [search_shifts 0 {} {} $width]
        if {$plan eq ""} {set width [expr {$width + 0.2}]}
    }
    if {$plan eq ""} {error "fine_unit: no placement of the tiers and fingers found"}
    lassign $plan shifts order

    # x0 strap and fingers
    set yf 0.7
    rect metal1 0 0 $width 0.5
    set x $margin
    set bars [dict create]
    foreach g $order {
        set span [finger_span $g]
        dict set bars $g [finger_group f_$g [dict get $groups $g fingers] [expr {$x + $span / 2.0}] $yf]
        set x [expr {$x + $span + 0.3}]
    }
    set ftop [expr {$yf + $fw}]
    set jog_y [expr {$ftop + 0.345}]

    # decode tiers
    set y [expr {$ftop + 0.805}]
    set taken {}
    set tier_info {}
    foreach names $tiers index [lsearch -all $tiers *] shift $shifts {
        set info [tier $index $names $shift $y $width]
        lappend tier_info $info
        dict for {g o} [dict get $info outs] {lappend taken [lindex $o 0]}
        set y [expr {[dict get $info top] + 0.22}]
    }
    set top [expr {$y - 0.22 + 0.3}]

    # group nets down to the fingers: metal3 to the jog track, metal2 along it, via1 onto the group bar
    foreach info $tier_info {
        dict for {g o} [dict get $info outs] {
            lassign $o ox oy
            lassign [dict get $bars $g] bl br
            set tx [expr {min(max($ox, $bl + 0.16), $br - 0.16)}]
            rect metal3 [expr {$ox - $m3_width / 2}] $jog_y [expr {$ox + $m3_width / 2}] $oy
            m2_m3 $ox $jog_y
            rect metal2 [expr {min($ox, $tx) - 0.185}] [expr {$jog_y - 0.15}] [expr {max($ox, $tx) + 0.185}] [expr {$jog_y + 0.15}]
            m1_m2 $tx $jog_y
            lappend report "net $g: metal3 [format %.2f [expr {$oy - $jog_y}]] um, metal2 [format %.2f [expr {abs($ox - $tx) + 0.37}]] um, group bar [format %.2f [expr {$br - $bl}]] um of metal1"
        }
    }

    # on, prev, vdd and vss lines across the tiers
    set first [lindex $tier_info 0]
    set lines [dict create]
    foreach name {on prev vss vdd} {
        set x [free_track $taken [expr {$margin + 0.2}] [expr {$width - $margin - 0.2}]]
        lappend taken $x
        dict set lines $name $x
    }
    foreach name {on prev} {
        set x [dict get $lines $name]
        set low [dict get $first level $name]
        rect metal3 [expr {$x - $m3_width / 2}] [expr {$low - 0.2}] [expr {$x + $m3_width / 2}] $top
        foreach info $tier_info {
            set sy [dict get $info level $name]
            set xs [concat [dict get $info gates $name] $x]
            rect metal2 [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, $x - 0.185)}] [expr {$sy - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$sy + 0.15}]
            m2_m3 $x $sy
        }
        label_at $name metal3 $x [expr {$top - 0.2}]
    }
    foreach name {vss vdd} {
        set x [dict get $lines $name]
        set ys {}
        foreach info $tier_info {lappend ys [dict get $info $name]}
        rect metal3 [expr {$x - $m3_width / 2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $m3_width / 2}] [expr {[lindex $ys end] + 0.2}]
        foreach sy $ys {
            m1_m2 $x $sy
            m2_m3 $x $sy
        }
    }

    # sub straps run the whole width, so that units abut
    foreach info $tier_info {
        dict for {name sy} [dict get $info level] {
            if {$name in $subs} {
                rect metal2 0 [expr {$sy - 0.15}] $width [expr {$sy + 0.15}]
                label_at $name metal2 0.1 $sy
            }
        }
    }
    label_at x0 metal1 0.1 0.25
    label_at vss metal1 0.1 [dict get $first vss]
    label_at vdd metal1 0.1 [dict get $first vdd]

    flush_cuts
    box values 0 0 [um $width] [um $top]
    property FIXED_BBOX "0 0 [um $width] [um $top]"
    variable unit [dict create width $width height $top lines $lines tiers $tier_info]
    return $unit
}

# Out x of each group of a tier placed at x = 0, then the tier's width, from the same steps as tier.
proc fine_bank::tier_preview {names} {
    variable decode
    variable groups
    set l [dict get $decode l]
    set pd [pitch $l 1]
    set xs 0
    set outs {}
    foreach g $names {
        set nf [expr {[dict get $groups $g kind] eq "aoi" ? 3 : 1}]
        set last [expr {$xs + 0.145 + $nf * [pitch $l $nf]}]
        set xi [expr {$last + 0.68 + $pd / 2.0}]
        lappend outs [expr {$xi + $pd / 2.0 + 0.17}]
        set xs [expr {$xi + 0.7}]
    }
    return [concat $outs $xs]
}

# BANK
# Pin sides, for the DCO core's script. Every pin is on the west edge, x = 0 to 0.4 um of the bank:
#   x0         metal1 strap, 0.5 um wide, along the whole bank; with two rows it runs between them, which share it
#   sub3..0    metal2 straps of the decode tiers, the whole length of each row
#   vdd, vss   metal1 rails of the decode tiers, the whole length of each row
#   therm0..15 metal2 straps in a bus beyond the row that uses them, at one pitch, so neighbours are adjacent;
#              with two rows, therm0 to therm7 lie above the upper row and therm7 to therm15 below the lower one
# Unit k counts from the west end of the upper row, then from the west end of the lower row. With two rows a
# spine of metal3 lines west of the units joins the rows' sub straps, rails and the two therm7 lines.
proc fine_bank::make_bank {} {
    variable units
    variable rows
    variable unit
    variable bus_pitch
    variable m3_width
    variable m3_pitch
    variable subs
    variable report

    set width [dict get $unit width]
    set height [dict get $unit height]
    set lines [dict get $unit lines]
    set first [lindex [dict get $unit tiers] 0]
    set top_vdd [dict get [lindex [dict get $unit tiers] end] vdd]
    set per_row [expr {$units / $rows}]
    set spine_nets {}
    if {$rows == 2} {set spine_nets [concat therm[expr {$per_row - 1}] $subs vdd vss]}
    set spine [expr {[llength $spine_nets] * $m3_pitch + 0.4 * ($rows - 1)}]
    set length [expr {$spine + $per_row * $width}]

    # rows, each with the therm lines its units take, nearest first
    set y0 [expr {$rows == 2 ? $height + 0.5 + $per_row * $bus_pitch : 0}]
    set row_list {}
    for {set r 0} {$r < $rows} {incr r} {
        set ks {}
        for {set j 0} {$j < $per_row} {incr j} {lappend ks [expr {$r * $per_row + $j}]}
        set therms {}
        for {set t [expr {max([lindex $ks 0] - 1, 0)}]} {$t <= [lindex $ks end]} {incr t} {lappend therms $t}
        lappend row_list [list $r $ks $therms]
    }

    load fine_bank
    snap internal

    # units; the lower row is flipped about the x0 strap
    foreach item $row_list {
        lassign $item r ks
        foreach k $ks {
            set x [expr {$spine + ($k - $r * $per_row) * $width}]
            set y [expr {$r == 0 ? $y0 : $y0 + 0.5 - $height}]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell fine_unit
            if {$r == 1} {upsidedown}
            identify unit$k
            select clear
        }
    }

    # the therm buses and each unit's on and prev lines; unit 0 takes prev from vdd
    set bus_ys [dict create]
    foreach item $row_list {
        lassign $item r ks therms
        set dir [expr {$r == 0 ? 1 : -1}]
        set edge [expr {$r == 0 ? $y0 + $height : $y0 + 0.5 - $height}]
        foreach t $therms i [lsearch -all $therms *] {
            set ty [expr {$edge + $dir * (0.5 + $i * $bus_pitch)}]
            rect metal2 0 [expr {$ty - 0.15}] $length [expr {$ty + 0.15}]
            label_at therm$t metal2 0.1 $ty
            dict lappend bus_ys therm$t $ty
        }
        foreach k $ks {
            foreach name {on prev} line [list $k [expr {$k - 1}]] {
                set x [expr {$spine + ($k - $r * $per_row) * $width + [dict get $lines $name]}]
                if {$line < 0} {
                    m1_m2 $x [expr {$y0 + $top_vdd}]
                    m2_m3 $x [expr {$y0 + $top_vdd}]
                    continue
                }
                set ty [expr {$edge + $dir * (0.5 + [lsearch $therms $line] * $bus_pitch)}]
                rect metal3 [expr {$x - $m3_width / 2}] [expr {$edge - $dir * 0.2}] [expr {$x + $m3_width / 2}] [expr {$ty + $dir * 0.2}]
                m2_m3 $x $ty
            }
        }
    }

    # pins: every strap and rail of a row is carried to the west edge
    rect metal1 0 $y0 [expr {$spine + 0.4}] [expr {$y0 + 0.5}]
    label_at x0 metal1 0.1 [expr {$y0 + 0.25}]
    set pins [dict create]
    foreach item $row_list {
        lassign $item r
        set dir [expr {$r == 0 ? 1 : -1}]
        set base [expr {$r == 0 ? $y0 : $y0 + 0.5}]
        foreach name {vss vdd} {
            set ry [expr {$base + $dir * [dict get $first $name]}]
            rect metal1 0 [expr {$ry - 0.24}] [expr {$spine + 0.4}] [expr {$ry + 0.24}]
            label_at $name metal1 0.1 $ry
            dict lappend pins $name [list metal1 $ry]
        }
        foreach info [dict get $unit tiers] {
            dict for {name sy} [dict get $info level] {
                if {$name ni $subs} continue
                set ry [expr {$base + $dir * $sy}]
                rect metal2 0 [expr {$ry - 0.15}] [expr {$spine + 0.4}] [expr {$ry + 0.15}]
                label_at $name metal2 0.1 $ry
                dict lappend pins $name [list metal2 $ry]
            }
        }
    }
    foreach name [dict keys $bus_ys] {
        foreach ty [dict get $bus_ys $name] {dict lappend pins $name [list metal2 $ty]}
    }

    # spine
    foreach name $spine_nets i [lsearch -all $spine_nets *] {
        set x [expr {0.6 + $i * $m3_pitch}]
        set ys {}
        foreach pin [dict get $pins $name] {
            lassign $pin layer py
            if {$layer eq "metal1"} {m1_m2 $x $py}
            m2_m3 $x $py
            lappend ys $py
        }
        rect metal3 [expr {$x - $m3_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + $m3_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    flush_cuts
    set bus_top [expr {$rows == 2 ? $y0 + $height + 0.5 + ($per_row - 1) * $bus_pitch + 0.3 : $height + 0.5 + ($units - 1) * $bus_pitch + 0.3}]
    property FIXED_BBOX "0 0 [um $length] [um $bus_top]"

    lappend report "unit: [format %.2f $width] x [format %.2f $height] um"
    lappend report "bank: [format %.2f $length] x [format %.2f $bus_top] um, $rows row(s) of $per_row units"
    lappend report "x0: [format %.2f $length] um of metal1, 0.5 um wide, at y = [format %.2f $y0] to [format %.2f [expr {$y0 + 0.5}]] um"
    lappend report "therm lines: [format %.2f $length] um of metal2 each, pitch $bus_pitch um"
    lappend report "sub3..sub0, vdd, vss: metal2 straps and metal1 rails of [format %.2f [expr {$per_row * $width}]] um in each of $rows row(s)"
    lappend report "pins: west edge; x0 strap centre at y = [format %.2f [expr {$y0 + 0.25}]] um"
}

# Magic's full rules on one cell. Returns the number of errors and appends each rule to the report.
proc fine_bank::drc_count {cell} {
    variable report
    load $cell
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        lappend report "drc $cell: [llength $boxes] x $why"
    }
    select clear
    return $count
}

# Makes both cells and checks them. A DRC error stops the script that sourced this file.
proc fine_bank::make {} {
    variable report
    set report {}
    set old_snap [snap]
    make_unit
    make_bank
    drc style drc(full)
    set errors 0
    foreach cell {fine_unit fine_bank} {incr errors [drc_count $cell]}
    lappend report "magic drc(full): $errors errors"
    snap $old_snap
    if {$errors > 0} {error "fine_bank: $errors DRC errors\n[join $report \n]"}
    return $report
}
