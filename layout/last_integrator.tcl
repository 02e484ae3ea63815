# Last integrator of Praxel, drawn from the kit's device generators

drc off
units microns
snap internal
locking disable
load last_integrator -force
set folder build/layout

# track pitch, column pitch and channel gap
set pitch 0.8
set spread 1.2
set gap 0.8
set nets {}
set tracks [dict create]
set made [dict create]

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic names the generated cell itself, so each device is made once per
# size and then placed by its origin.
proc device {generator name x y args} {
    global made
    set key "$generator $args"
    if {![dict exists $made $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$generator $name {*}$args
        select cell $name
        dict set made $key [instance list celldef $name]
        delete
    }
    box 0 0 0 0
    getcell [dict get $made $key] child 0 0 parent [grid $x] [grid $y]
    identify $name
    select cell $name
    set extent [box values]
    select clear
    return $extent
}

# units: n and p MOS {kind w l nf strips gates}, with "top" after them to sit
# at the row's top edge, r rppd bars {r w l top bottom},
# c MIM units {c side top bottom}, and fill, which takes the row out to the
# widest one. A MIM with a fifth element of 1 takes its bottom plate out on
# the side of its top plate.
proc fet {kind w l nf even odd gate} {
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$i % 2 ? $odd : $even}]}
    return [list $kind $w $l $nf $strips [lrepeat $nf $gate]]
}

proc unit_size {unit} {
    lassign $unit kind w l nf
    switch $kind {
        n {return [list [expr {$nf * ($l + 0.38) + 0.3}] [expr {$w + 0.7}] 0.5]}
        p {return [list [expr {$nf * ($l + 0.38) + 0.92}] [expr {$w + 0.7}] 0.0]}
        r {return [list $w [expr {$l + 0.86}] 0.48]}
        c {return [list [expr {$w + 1.2}] [expr {$w + 4.8}] 2.0]}
        fill {return {0 0 0}}
    }
}

# width of a row without its fill
proc row_width {units} {
    set total 0
    set previous {}
    foreach unit $units {
        lassign [unit_size $unit] width tall space
        if {$previous ne ""} {set total [expr {$total + max($space, $previous)}]}
        set total [expr {$total + $width}]
        set previous $space
    }
    return $total
}

# nets that a unit takes to the channel below its row
proc down_nets {unit flip} {
    switch [lindex $unit 0] {
        n - p {return [lindex $unit 5]}
        r {return [list [lindex $unit 4]]}
        c {
            lassign $unit kind side top bottom together
            set nets {}
            if {$flip} {lappend nets $top}
            if {($together eq "1") == $flip} {lappend nets $bottom}
            return $nets
        }
    }
}

set partner {x1p x1n vgp vgn xqp xqn fp fn zp zn ta tb resetp resetn resetrp resetrn gp gn rp rn d3p d3n}
set partner [dict create {*}$partner {*}[lreverse $partner]]

proc swap_net {net} {
    global partner
    if {[dict exists $partner $net]} {return [dict get $partner $net]}
    return [string map {P N} $net]
}

# The right half is the left half seen in a mirror, with p and n exchanged.
proc mirrored {left {centre {}}} {
    set right {}
    foreach unit [lreverse $left] {
        switch [lindex $unit 0] {
            n - p {
                lassign $unit kind w l nf strips gates place
                set unit [list $kind $w $l $nf [lmap net [lreverse $strips] {swap_net $net}] \
                    [lmap net [lreverse $gates] {swap_net $net}] {*}$place]
            }
            r {set unit [lreplace $unit 3 4 [swap_net [lindex $unit 3]] [swap_net [lindex $unit 4]]]}
            c {set unit [lreplace $unit 2 3 [swap_net [lindex $unit 2]] [swap_net [lindex $unit 3]]]}
        }
        lappend right $unit
    }
    return [concat $left $centre $right]
}

# resistor chain with both ends at the top (or the bottom): bar i meets
# bar i + 1 at the bottom for even i, else at the top
proc chain {w l count first last prefix {ends top}} {
    set bars {}
    for {set i 0} {$i < $count} {incr i} {
        set after [expr {$i == $count - 1 ? $last : "_$prefix$i"}]
        set before [expr {$i == 0 ? $first : "_$prefix[expr {$i - 1}]"}]
        if {($i % 2) != ($ends eq "bottom")} {
            lappend bars [list r $w $l $after $before]
        } else {
            lappend bars [list r $w $l $before $after]
        }
    }
    return $bars
}

# place a row of units and wire its terminals to tracks above and below
proc row {name units start} {
    global pitch gap nets tracks widest flipped raised
    set flip [expr {$name in $flipped}]
    set total [row_width $units]
    set fills [llength [lsearch -all -index 0 $units fill]]
    set stretch [expr {$fills ? ($widest - $total) / $fills : 0}]
    set total [expr {$total + $fills * $stretch}]
    set height 0
    set below {}
    foreach unit $units {
        set height [expr {max($height, [lindex [unit_size $unit] 1])}]
        foreach net [down_nets $unit $flip] {
            if {[string index $net 0] ne "_" && $net ni $below} {lappend below $net}
        }
    }
    set slots 0
    foreach net $below {incr slots [expr {1 + 2 * [guard $net]}]}
    set base [expr {$start + $gap + $slots * $pitch + 0.3}]
    set up {}
    set down {}
    set x [expr {-$total / 2.0}]
    set y [expr {$base + $height / 2.0}]
    set previous {}
    set index 0
    set pads {}
    foreach unit $units {
        lassign [unit_size $unit] width tall space
        if {[lindex $unit 0] eq "fill"} {set width $stretch}
        if {$previous ne ""} {set x [expr {$x + max($space, $previous)}]}
        set centre [expr {$x + $width / 2.0}]
        set middle $y
        if {$name in $raised || [lindex $unit 0] in {n p} && [lindex $unit 6] eq "top"} {
            set middle [expr {$y + ($height - $tall) / 2.0}]
        }
        set cell ${name}_$index
        switch [lindex $unit 0] {
            n - p {
                lassign $unit kind w l nf strips gates
                set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                device $generator $cell $centre $middle w $w l $l nf $nf topc 0 botc 1
                set step [expr {$l + 0.38}]
                for {set i 0} {$i <= $nf} {incr i} {
                    lappend up [list [lindex $strips $i] [expr {$centre + ($i - $nf / 2.0) * $step}] \
                        [expr {$middle + 0.095}] metal2]
                }
                for {set i 0} {$i < $nf} {incr i} {
                    lappend down [list [lindex $gates $i] [expr {$centre + ($i + 0.5 - $nf / 2.0) * $step}] \
                        [expr {$middle - $w / 2.0 - 0.125}] metal2]
                }
            }
            r {
                lassign $unit kind w l top bottom
                device rppd $cell $centre $middle w $w l $l guard 0 bar 0 vias 0
                set reach [expr {$l / 2.0 + ($w > 0.5 ? 0.28 : 0.24)}]
                foreach {net side} [list $top 1 $bottom -1] {
                    set ypad [expr {$middle + $side * $reach}]
                    rect metal1 [expr {$centre - 0.23}] [expr {$ypad - 0.145}] [expr {$centre + 0.23}] [expr {$ypad + 0.145}]
                    if {[string index $net 0] eq "_"} {
                        dict lappend pads $net [list $centre $ypad]
                    } else {
                        rect metal1 [expr {$centre - 0.23}] [expr {$ypad - 0.21}] [expr {$centre + 0.23}] [expr {$ypad + 0.21}]
                        via via1 $centre $ypad
                        if {$side > 0} {lappend up [list $net $centre $ypad metal2]} else {lappend down [list $net $centre $ypad metal2]}
                    }
                }
            }
            c {
                lassign $unit kind side top bottom together
                device cap_cmim $cell $centre $middle w $side l $side
                set half [expr {$side / 2.0 + 0.6}]
                set toward [expr {$flip ? -1 : 1}]
                # top plate: TopMetal1 tab to a TopVia1 on its own Metal5 island
                set landing [expr {$middle + $toward * ($half + 0.9)}]
                rect metal6 [expr {$centre - 0.85}] $middle [expr {$centre + 0.85}] [expr {$landing + $toward * 0.75}]
                rect metal5 [expr {$centre - 0.5}] [expr {$landing - 0.5}] [expr {$centre + 0.5}] [expr {$landing + 0.5}]
                via via5 $centre $landing 0.8
                via via4 $centre $landing
                set terminals [list [list $top $centre $landing metal4 $toward]]
                # bottom plate: Metal5 tab, beside the top plate's tab when both
                # leave on one side
                if {$together eq "1"} {
                    set tab [expr {$centre + ($centre < 0 ? -3.0 : 3.0)}]
                } else {
                    set tab $centre
                    set toward [expr {-$toward}]
                }
                set landing [expr {$middle + $toward * ($half + 0.5)}]
                rect metal5 [expr {$tab - 0.3}] [expr {$middle + $toward * ($half - 0.1)}] \
                    [expr {$tab + 0.3}] [expr {$landing + $toward * 0.15}]
                via via4 $tab $landing
                lappend terminals [list $bottom $tab $landing metal4 $toward]
                foreach terminal $terminals {
                    if {[lindex $terminal end] > 0} {
                        lappend up [lrange $terminal 0 3]
                    } else {
                        lappend down [lrange $terminal 0 3]
                    }
                }
            }
        }
        set x [expr {$x + $width}]
        set previous $space
        incr index
    }
    # resistor joints
    dict for {net places} $pads {
        lassign [lindex $places 0] x0 y0
        lassign [lindex $places end] x1 y1
        rect metal1 [expr {$x0 - 0.23}] [expr {$y0 - 0.145}] [expr {$x1 + 0.23}] [expr {$y1 + 0.145}]
    }
    channel $down [expr {$y - $height / 2.0}] -1
    return [channel $up [expr {$y + $height / 2.0}] 1]
}

# The virtual grounds keep three empty tracks on each side and the G1 nodes
# one, since what couples to vgp from xqp adds to C_F.
proc guard {net} {
    return [expr {$net in {vgp vgn} ? 3 : $net in {gp gn} ? 1 : 0}]
}

# column side of a net: p-side nets to the left, n-side nets to the right
proc column_side {net} {
    global partner
    if {![dict exists $partner $net]} {return 0}
    return [expr {[string index $net end] eq "p" || $net eq "ta" ? -1 : 1}]
}

# One track per net beside the row, each terminal reached by a stub. Nets
# that reach least far in take the tracks next to the row, so that few stubs
# cross another net's track, and a net shares its track with its mirror image.
proc channel {terminals edge direction} {
    global pitch gap nets tracks
    if {![llength $terminals]} {return $edge}
    set span [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set reach {}
    dict for {net range} $span {
        lassign $range low high
        lappend reach [list $net [expr {$low > 0 ? $low : $high < 0 ? -$high : 0}]]
    }
    set level [dict create]
    set y [expr {$edge + $direction * $gap}]
    foreach item [lsort -real -decreasing -index 1 $reach] {
        set net [lindex $item 0]
        if {[dict exists $level $net]} continue
        set guard [guard $net]
        # the track next to the row keeps its stubs short instead
        if {[dict size $level]} {set y [expr {$y + $direction * $pitch * $guard}]}
        dict set level $net $y
        set mirror [swap_net $net]
        if {[column_side $net] && [dict exists $span $mirror]} {
            lassign [dict get $span $net] low high
            set side [column_side $net]
            if {$side * $low > 0 && $side * $high > 0 && [lindex $item 1] > 1.0} {dict set level $mirror $y}
        }
        set y [expr {$y + $direction * $pitch * (1 + $guard)}]
    }
    foreach terminal $terminals {
        lassign $terminal net x from layer
        set at [dict get $level $net]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$at + $direction * 0.15}]
            via via2 $x $at
        } else {
            rect metal4 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$at + $direction * 0.15}]
            via via3 $x $at
        }
    }
    dict for {net range} $span {
        lassign $range low high
        dict lappend tracks $net [list [dict get $level $net] $low $high]
        if {$net ni $nets} {lappend nets $net}
    }
    return [expr {$y - $direction * $pitch + $direction * 0.45}]
}

# substrate and well ties across the block, between rows
proc tie {kind y} {
    global ties
    lappend ties [list $kind $y]
    return [expr {$y + 1.4}]
}

# units
set long_dummy {r 0.5 39.03 vss vss}
set pair_dummy [fet n 8 0.7 1 vss vss vss]
set A [fet n 8 0.7 1 fn tail vgp]
set B [fet n 8 0.7 1 fp tail vgn]
set tail [fet n 10 1 1 tail s1 nb]
set C_F {c 7.4 vgp xqp}
set C_ff {c 7.4 x1p vgp 1}
set C_g {c 7.4 gp vgp 1}
set dummy_cap {c 7.4 vss vss}

# Fingers are as wide as the schematic's devices, since the kit's model
# gives a narrower finger a higher threshold: sinks of 45 um fingers under a
# diode of 10 um ones carried 64 % more current.
set sink [fet n 20 2 18 s2 xqp ns]
set driver [fet p 8 0.5 36 vdd xqp fp]

# The reset switch and its power-down switch are in series, vgp outermost.
# They sit at the top of their rows, since the awake switch joins resetp to
# X_Q's series resistor and what runs beside vgp from either adds to C_F.
set reset_n {n 2 0.5 2 {vgp resetp resetrp} {reset bias_en} top}
set reset_p {p 4 0.5 2 {vgp resetp resetrp} {resetb bias_enb} top}

# R1 is 32 bars a side. Each bar's heads add 140 Ohm, so the bars are 8 um
# shorter in all than the schematic's 1257.2 um, which keeps its 639 kOhm.
# The reset's series resistor takes its ends to the channel below the row,
# away from vgp.
set rows {}
lappend rows resistor [mirrored [list $long_dummy {*}[chain 0.5 24.05 4 resetrp xqp rsP bottom] \
    $long_dummy {*}[chain 0.5 39.03 32 vgp x1p r1P] \
    $long_dummy {*}[chain 0.5 6.7 4 d3p rp rgP]]]
lappend rows capacitor_1 [mirrored [list $dummy_cap $C_F $C_ff $C_g $C_F]]
lappend rows capacitor_2 [mirrored [list $dummy_cap $C_g $C_F $C_ff $C_g]]
lappend rows pair_1 [mirrored [list $pair_dummy $A $B] [list [fet n 4.335 0.7 1 fixed fixedtail vgp]]]
lappend rows pair_2 [mirrored [list $reset_n {fill} $pair_dummy $B $A] [list [fet n 4.335 0.7 1 fixed fixedtail vgn]]]
lappend rows output [mirrored [list $reset_p {fill} $driver]]
lappend rows load [mirrored [list [fet p 1 0.13 1 fp vdd bias_en] [fet p 8 0.5 2 fp vdd cm] \
    [fet p 8 0.5 6 fp vdd fixed] [fet p 8 0.5 1 nb vdd ib] [fet p 8 0.5 1 ns vdd ib]] \
    [list [fet p 8 0.5 2 cm vdd cm] [fet p 8 0.5 2 fixed vdd fixed] [fet p 8 0.5 2 cmreference vdd cmreference] \
     [fet p 8 0.5 1 ib vdd ib] [fet p 1 0.13 1 ib vdd bias_en]]]
lappend rows sink [mirrored [list $sink [fet n 20 0.13 1 s2 vss bias_en]] \
    [list [fet n 1 0.13 1 ns vss bias_enb] [fet n 20 2 1 ns s2 ns]]]
lappend rows tail [mirrored [list [fet n 10 0.13 1 s1 vss bias_en] \
    [fet n 3.8 1 1 vss vss vss] [fet n 3.8 1 1 fp s1 nb] [fet n 8 1 1 cm ta xqp] [fet n 8 1 1 cmreference ta vcm] \
    [fet n 10 1 1 vss vss vss] [fet n 10 1 1 ta s1 nb] $tail $tail $tail $tail] \
    [list [fet n 1 0.13 1 nb vss bias_enb] [fet n 10 1 1 nb s1 nb] [fet n 10.835 1 1 fixedtail s1 nb]]]

# The Miller capacitors have a row of their own, since in the tail row their
# height left the middle devices more than 20 um from a substrate tie (LU.b).
lappend rows compensation [mirrored [list {c 21 zp xqp} {r 1 12 zp fp} {fill}]]

# The capacitor rows face each other with their xqp plates, and the resistor
# row turns its ends up, so vgp and xqp never share a channel there.
set flipped {capacitor_1}
set raised {resistor}
set wells {output load}

# rows from the bottom, a tie between each two; the n well holds the PMOS rows
set widest [tcl::mathfunc::max {*}[lmap {name units} $rows {row_width $units}]]
set ties {}
set y 0
set inside 0
foreach {name units} $rows {
    set pmos [expr {$name in $wells}]
    if {$pmos && !$inside} {
        set well_bottom [expr {$y + 1.0}]
        set y [tie n [expr {$y + 1.5}]]
    } elseif {$inside && !$pmos} {
        set well_top [expr {$y + 0.3}]
        set y [tie p [expr {$y + 1.5}]]
    }
    set inside $pmos
    set y [row $name $units $y]
    set y [tie [expr {$pmos ? "n" : "p"}] $y]
}
set height [expr {$y + 1.5}]

# columns: p-side nets to the left, n-side nets to the right, from the core
# outwards. Long columns side by side couple strongly, so the virtual grounds
# and the G1 nodes lie between grounded shields.
set left {shield vgp shield gp shield}
set right {shield vgn shield gn shield}
set shared 0
foreach net $nets {
    if {$net in {vdd vss vgp vgn gp gn}} continue
    if {[column_side $net]} {
        if {[column_side $net] < 0} {lappend left $net} else {lappend right $net}
    } elseif {[incr shared] % 2} {
        lappend left $net
    } else {
        lappend right $net
    }
}
lappend left vdd
lappend right vss
set edge [expr {$widest / 2.0 + 1.0}]
set column [dict create]
set shields {}
foreach side {-1 1} names [list $left $right] {
    set x [expr {$side * $edge}]
    foreach net $names {
        if {$net eq "shield"} {lappend shields $x} else {dict set column $net $x}
        set outer $x
        set x [expr {$x + $side * $spread}]
    }
    set outer_[expr {$side < 0 ? "left" : "right"}] $outer
}

set ports {x1p x1n xqp xqn vgp vgn rp rn gp gn d3p d3n vcm ib reset resetb bias_en bias_enb vdd}
dict for {net segments} $tracks {
    set x [dict get $column $net]
    set wide [expr {[llength $segments] > 1 || $net in {vdd vss}}]
    set ys {}
    foreach segment $segments {
        lassign $segment at low high
        if {$wide} {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            via via3 $x $at
        }
        if {$high - $low < 0.7} {
            set low [expr {($low + $high) / 2.0 - 0.35}]
            set high [expr {$low + 0.7}]
        }
        rect metal3 [expr {$low - 0.15}] [expr {$at - 0.15}] [expr {$high + 0.15}] [expr {$at + 0.15}]
        lappend ys $at
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$wide} {
        rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    }
    if {$net in $ports} {
        if {$wide} {
            box values [grid [expr {$x - 0.15}]] [grid $y1] [grid [expr {$x + 0.15}]] [grid [expr {$y1 + 0.15}]]
            label $net c metal4
        } else {
            lassign [lindex $segments 0] at low high
            box values [grid [expr {$low - 0.1}]] [grid [expr {$at - 0.1}]] [grid [expr {$low + 0.1}]] [grid [expr {$at + 0.1}]]
            label $net c metal3
        }
        port make
    }
}

# guard ring and ties
set ring [expr {max(-$outer_left, $outer_right) + 2.0}]
proc ring_side {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}
set bottom -1.5
ring_side [expr {-$ring - 1.0}] [expr {$bottom - 1.0}] [expr {$ring + 1.0}] $bottom
ring_side [expr {-$ring - 1.0}] $height [expr {$ring + 1.0}] [expr {$height + 1.0}]
ring_side [expr {-$ring - 1.0}] $bottom [expr {-$ring}] $height
ring_side $ring $bottom [expr {$ring + 1.0}] $height
set vdd_x [dict get $column vdd]
set vss_x [dict get $column vss]
rect nwell [expr {$vdd_x - 1.0}] $well_bottom [expr {$ring - 2.5}] $well_top
foreach tie $ties {
    lassign $tie kind at
    if {$kind eq "p"} {
        rect psd -$ring [expr {$at + 0.2}] $ring [expr {$at + 1.0}]
        rect psc -$ring [expr {$at + 0.45}] $ring [expr {$at + 0.75}]
        rect metal1 -$ring [expr {$at + 0.35}] $ring [expr {$at + 0.85}]
        foreach layer {via1 via2 via3} {via $layer $vss_x [expr {$at + 0.6}] 0.4}
    } else {
        rect nsd [expr {$vdd_x - 0.4}] [expr {$at + 0.2}] [expr {$ring - 3.5}] [expr {$at + 1.0}]
        rect nsc [expr {$vdd_x - 0.2}] [expr {$at + 0.45}] [expr {$ring - 3.7}] [expr {$at + 0.75}]
        rect metal1 [expr {$vdd_x - 0.3}] [expr {$at + 0.35}] [expr {$ring - 3.6}] [expr {$at + 0.85}]
        foreach layer {via1 via2 via3} {via $layer $vdd_x [expr {$at + 0.6}] 0.4}
    }
}
box values [grid [expr {-$ring - 0.8}]] [grid [expr {$height / 2}]] [grid [expr {-$ring - 0.2}]] [grid [expr {$height / 2 + 0.6}]]
label vss c metal1
port make

# shields reach the ring at both ends
foreach x $shields {
    rect metal4 [expr {$x - 0.15}] [expr {$bottom - 0.7}] [expr {$x + 0.15}] [expr {$height + 0.7}]
    foreach at [list [expr {$bottom - 0.5}] [expr {$height + 0.5}]] {
        foreach layer {via1 via2 via3} {via $layer $x $at 0.4}
    }
}

# vss column reaches the ring's ties; vdd column the well's
rect metal4 [expr {$vss_x - 0.15}] [expr {$bottom}] [expr {$vss_x + 0.15}] [expr {$height - 1.0}]
rect metal4 [expr {$vdd_x - 0.15}] [expr {$well_bottom}] [expr {$vdd_x + 0.15}] [expr {$well_top - 0.5}]

select top cell
file mkdir $folder
gds write $folder/last_integrator.gds
puts "last_integrator: [format %.1f [expr {2 * $ring + 2.0}]] x [format %.1f [expr {$height + 2.5}]] um"
quit -noprompt
