# RESISTOR ARRAY HELPERS

# Strip i of a resistor array drawn at x0: centre of its contact head.
proc ota_passives_strip {x0 i} {
    return [expr {$x0 + 1.005 + 0.83 * $i}]
}

# met1 link between the heads of two strips, at the head edge or one track beyond it.
# dir is 1 at the top heads and -1 at the bottom heads.
proc ota_passives_link {xa xb edge dir outer} {
    set half 0.125
    if {!$outer} {
        set y0 [expr {$edge - $dir * 0.25}]
        rect metal1 [expr {$xa - $half}] [expr {min($y0, $edge)}] [expr {$xb + $half}] [expr {max($y0, $edge)}]
        return
    }
    set near [expr {$edge + $dir * 0.14}]
    set far [expr {$edge + $dir * 0.39}]
    rect metal1 [expr {$xa - $half}] [expr {min($near, $far)}] [expr {$xb + $half}] [expr {max($near, $far)}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - $half}] [expr {min($edge, $far)}] [expr {$x + $half}] [expr {max($edge, $far)}]
    }
}

# Vertical met1 run of head width, as used for terminals and risers.
proc ota_passives_run {x y0 y1} {
    rect metal1 [expr {$x - 0.125}] [expr {min($y0, $y1)}] [expr {$x + 0.125}] [expr {max($y0, $y1)}]
}

proc draw_ota_passives {} {
    load ota_passives

    # FLOORPLAN
    # Caps along the bottom, resistors on top, a met2 channel between them.
    set track1 17.3
    set track2 18.6
    set track3 19.9
    set track4 21.2
    set width 68.44

    # MIM CAPACITORS
    # xcsp is mirrored so that both output plates are reached from the outer sides. The capm
    # centres sit at 8.66, 25.66 and 42.74 um, so xcsp and xcsn are symmetric about xccm.
    set capx {0 18.5 35.54 52.58}
    foreach name {xcsp xccm xcsn xcint} x $capx {
        device $name sky130_fd_pr__cap_mim_m3_1 $x 0 w 14 l 14
    }
    select cell xcsp
    sideways
    select clear

    # Bottom plates: via2 column in the plate strip beside capm.
    set plate [list 1.0 [expr {18.5 + 14.85}] [expr {35.54 + 14.85}] [expr {52.58 + 14.85}]]
    foreach x $plate {
        for {set y 1.2} {$y < 13.5} {set y [expr {$y + 1.5}]} {
            via2 $x $y
        }
    }
    foreach x [list [lindex $plate 0] [lindex $plate 1] [lindex $plate 3]] {
        rect metal2 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] [expr {$track1 + 0.2}]
    }
    set xout [lindex $plate 2]
    rect metal2 [expr {$xout - 0.2}] 1.0 [expr {$xout + 0.2}] 15.2
    via1 $xout 15.0
    ota_passives_run $xout 15.0 $track3
    via1 $xout $track3

    # Top plates: met4 tab over a met3 island 1.4 um above capm, which capm.11 needs.
    set riser {3.665 25.7 48.485 63.475}
    foreach x $riser {
        rect metal4 [expr {$x - 0.5}] 13.9 [expr {$x + 1.5}] 16.6
        rect metal3 [expr {$x - 0.5}] 15.6 [expr {$x + 1.5}] 16.6
        via3 [expr {$x + 1.0}] 16.1
        via2 $x 16.1
        via1 $x 16.1
    }
    ota_passives_run 25.7 16.1 $track2
    via1 25.7 $track2

    # CM SENSE RESISTORS
    # 58 strips of 35.54 um: a dummy at each end, then xrsp (A) and xrsn (B) as ABBA repeated,
    # 28 strips each, 995.12 um in series. The links nest, so one met1 layer is enough.
    set x0 1.0
    set y0 22.0
    set length 35.54
    device xrs sky130_fd_pr__res_high_po_0p35 $x0 $y0 l $length nx 58
    set bottom [expr {$y0 + 0.86}]
    set top [expr {$y0 + 2.91 + $length + 2.05}]
    for {set j 0} {$j < 14} {incr j} {
        set p [expr {4 * $j + 1}]
        ota_passives_link [ota_passives_strip $x0 $p] [ota_passives_strip $x0 [expr {$p + 3}]] $top 1 1
        ota_passives_link [ota_passives_strip $x0 [expr {$p + 1}]] [ota_passives_strip $x0 [expr {$p + 2}]] $top 1 0
        if {$j < 13} {
            ota_passives_link [ota_passives_strip $x0 [expr {$p + 2}]] [ota_passives_strip $x0 [expr {$p + 5}]] $bottom -1 1
            ota_passives_link [ota_passives_strip $x0 [expr {$p + 3}]] [ota_passives_strip $x0 [expr {$p + 4}]] $bottom -1 0
        }
    }

    # Dummies tied to the guard ring at both heads
    set ring [expr {$x0 + 0.83 * 58 + 1.0}]
    foreach {l r} [list [expr {$x0 + 0.18}] [expr {$x0 + 1.18}] \
                       [expr {$x0 + 0.83 * 58}] $ring] {
        rect li $l [expr {$y0 + 1.0}] $r [expr {$y0 + 2.8}]
        rect li $l [expr {$top - 1.9}] $r [expr {$top - 0.1}]
    }

    # Ends: outp (strip 1), cms (2 and 56), outn (55)
    set x [ota_passives_strip $x0 1]
    ota_passives_run $x $bottom $track1
    via1 $x $track1
    rect metal2 0.31 [expr {$track1 - 0.2}] [expr {$x + 0.2}] [expr {$track1 + 0.2}]
    set x [ota_passives_strip $x0 2]
    ota_passives_run $x $bottom 16.1
    via1 $x $track2
    set x [ota_passives_strip $x0 56]
    ota_passives_run $x $bottom 16.1
    via1 $x $track2
    rect metal2 0.31 [expr {$track2 - 0.2}] [expr {$x + 0.2}] [expr {$track2 + 0.2}]
    set x [ota_passives_strip $x0 55]
    ota_passives_run $x $bottom $track3
    via1 $x $track3
    rect metal2 [expr {$x - 0.2}] [expr {$track3 - 0.2}] [expr {$width - 0.1}] [expr {$track3 + 0.2}]

    # Ring to vss between link groups
    foreach p {38 46} {
        set x [expr {([ota_passives_strip $x0 $p] + [ota_passives_strip $x0 [expr {$p + 1}]]) / 2.0}]
        mcon $x [expr {$y0 + 0.265}]
        ota_passives_run $x [expr {$y0 + 0.265}] $track1
        via1 $x $track1
    }

    # INTEGRAL RESISTOR
    # xrint as 10 strips of 35 um in a meander.
    set x0 55.0
    set length 35
    device xrint sky130_fd_pr__res_high_po_0p35 $x0 $y0 l $length nx 10
    set top [expr {$y0 + 2.91 + $length + 2.05}]
    for {set q 0} {$q < 9} {incr q} {
        set xa [ota_passives_strip $x0 $q]
        set xb [ota_passives_strip $x0 [expr {$q + 1}]]
        if {$q % 2 == 0} {
            ota_passives_link $xa $xb $top 1 0
        } else {
            ota_passives_link $xa $xb $bottom -1 0
        }
    }
    set x [ota_passives_strip $x0 0]
    ota_passives_run $x $bottom $track2
    via1 $x $track2
    rect metal2 [expr {$x - 0.2}] [expr {$track2 - 0.2}] [expr {$width - 0.1}] [expr {$track2 + 0.2}]
    set x [ota_passives_strip $x0 9]
    ota_passives_run $x $bottom 16.1
    via1 $x $track4
    rect metal2 [expr {$x - 0.2}] [expr {$track4 - 0.2}] [expr {$width - 0.1}] [expr {$track4 + 0.2}]
    set x [expr {([ota_passives_strip $x0 4] + [ota_passives_strip $x0 5]) / 2.0}]
    mcon $x [expr {$y0 + 0.265}]
    ota_passives_run $x [expr {$y0 + 0.265}] $track1
    via1 $x $track1

    # VSS TRACK
    rect metal2 33.15 [expr {$track1 - 0.2}] [expr {$width - 0.1}] [expr {$track1 + 0.2}]

    # PORTS
    set right [expr {$width - 0.5}]
    foreach {name x y} [list outp 0.5 $track1 cms 0.5 $track2 \
                            vss $right $track1 vbl $right $track2 outn $right $track3 vbz $right $track4] {
        via2 $x $y
        pin $name metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
}
