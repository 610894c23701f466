# NMOS DTMOS pair in deep n-well
# xmnp (A) and xmnn (B) as two units each, A B B A in one row. Each device's units share one
# isolated p-well: A's p-well is a ring around B's, split from it by an n-well moat over the
# deep n-well. Each p-well is tapped to its own gate, so the well is the body.

proc draw_ota_nmos {} {
    load ota_nmos
    set pitch 1.79                            ;# l + 0.29 for L = 1.5
    set unit_width [expr {4 * $pitch + 0.29}]  ;# nf 4 diffusion
    set dummy_width [expr {$pitch + 0.29}]

    # P-WELL A CORNER
    set hx 2.6
    set hy 2.6

    # ROW, X
    set dummy_left [expr {$hx + 0.86}]
    set a1 [expr {$dummy_left + $dummy_width + 0.65}]  ;# 0.65 keeps the n+ implants apart
    set moat_left [expr {$a1 + $unit_width + 0.36}]
    set b1 [expr {$moat_left + 1.0 + 0.15 + 0.41 + 0.3}]
    set b2 [expr {$b1 + 4 * $pitch}]
    set moat_right [expr {$b2 + $unit_width + 0.3 + 0.41 + 0.15}]
    set a2 [expr {$moat_right + 1.0 + 0.36}]
    set dummy_right [expr {$a2 + $unit_width + 0.65}]
    set hx1 [expr {$dummy_right + $dummy_width + 0.3 + 0.41 + 0.15}]

    # ROW, Y
    # Well A passes above and below the moat in strips of 1.5 um, over the n-well spacing.
    set moat_bottom [expr {$hy + 1.5}]
    set ydev [expr {$moat_bottom + 1.0 + 0.36 - 0.13}]
    set moat_top [expr {$ydev + 15.57 + 0.3}]
    set hy1 [expr {$moat_top + 1.0 + 1.5}]

    # DEVICES
    device xmnp_1 sky130_fd_pr__nfet_01v8_lvt $a1 $ydev w 15 l 1.5 nf 4 guard 0 botc 0
    device xmnp_2 sky130_fd_pr__nfet_01v8_lvt $a2 $ydev w 15 l 1.5 nf 4 guard 0 botc 0
    device xmnn_1 sky130_fd_pr__nfet_01v8_lvt $b1 $ydev w 15 l 1.5 nf 4 guard 0 botc 0
    device xmnn_2 sky130_fd_pr__nfet_01v8_lvt $b2 $ydev w 15 l 1.5 nf 4 guard 0 botc 0
    device dummy_left sky130_fd_pr__nfet_01v8_lvt $dummy_left $ydev w 15 l 1.5 nf 1 guard 0 botc 0
    device dummy_right sky130_fd_pr__nfet_01v8_lvt $dummy_right $ydev w 15 l 1.5 nf 1 guard 0 botc 0

    # WELLS
    rect dnwell [expr {$hx - 1.1}] [expr {$hy - 1.1}] [expr {$hx1 + 1.1}] [expr {$hy1 + 1.1}]
    rect nwell [expr {$hx - 1.5}] [expr {$hy - 1.5}] [expr {$hx1 + 1.5}] [expr {$hy1 + 1.5}]
    rect pwell $hx $hy $hx1 $hy1
    set moat_x1 [expr {$moat_right + 1.0}]
    set moat_y1 [expr {$moat_top + 1.0}]
    rect nwell $moat_left $moat_bottom $moat_x1 $moat_y1
    rect pwell [expr {$moat_left + 1.0}] [expr {$moat_bottom + 1.0}] $moat_right $moat_top

    # DEEP N-WELL RING TAP
    set ring_x0 [expr {$hx - 1.2}]
    set ring_y0 [expr {$hy - 1.2}]
    set ring_x1 [expr {$hx1 + 1.2}]
    set ring_y1 [expr {$hy1 + 1.2}]
    tap_ring nsubstratendiff $ring_x0 $ring_y0 $ring_x1 $ring_y1 0.55

    # MOAT TAP
    # The moat is its own n-well shape, so it gets its own ring of taps, joined to the outer
    # ring below well A on met2.
    set mx0 [expr {$moat_left + 0.25}]
    set my0 [expr {$moat_bottom + 0.25}]
    set mx1 [expr {$moat_x1 - 0.25}]
    set my1 [expr {$moat_y1 - 0.25}]
    tap_ring nsubstratendiff $mx0 $my0 $mx1 $my1 0.5
    set x_jump [expr {($moat_left + $moat_x1) / 2.0}]
    via1 $x_jump [expr {$my0 + 0.25}]
    via1 $x_jump [expr {$ring_y0 + 0.275}]
    rect metal2 [expr {$x_jump - 0.16}] [expr {$ring_y0 + 0.275}] [expr {$x_jump + 0.16}] [expr {$my0 + 0.25}]

    # SUBSTRATE RING TAP
    set sub_x0 [expr {$hx - 2.21}]
    set sub_y0 [expr {$hy - 2.21}]
    set sub_x1 [expr {$hx1 + 2.21}]
    set sub_y1 [expr {$hy1 + 2.21}]
    tap_ring psubstratepdiff $sub_x0 $sub_y0 $sub_x1 $sub_y1 0.41

    # WELL A TAPS
    set ax0 [expr {$hx + 0.15}]
    set ay0 [expr {$hy + 0.15}]
    set ax1 [expr {$hx1 - 0.15}]
    set ay1 [expr {$hy1 - 0.15}]
    tap_ring psubstratepdiff $ax0 $ay0 $ax1 $ay1 0.41

    # WELL B TAPS
    set bx0 [expr {$moat_left + 1.15}]
    set bx1 [expr {$moat_right - 0.15}]
    set by0 [expr {$moat_bottom + 1.15}]
    set by1 [expr {$moat_top - 0.15}]
    tap psubstratepdiff $bx0 $by0 [expr {$bx0 + 0.41}] $by1
    tap psubstratepdiff [expr {$bx1 - 0.41}] $by0 $bx1 $by1

    # GATE BARS
    # Gates and well taps of each device join on met1, so body and gate are one net.
    set gy0 [expr {$ydev + 15.29}]
    set gy1 [expr {$ydev + 15.52}]
    rect metal1 [expr {$ax0 + 0.09}] $gy0 [expr {$a1 + $unit_width - 0.31}] $gy1
    rect metal1 [expr {$a2 + 0.31}] $gy0 [expr {$ax1 - 0.09}] $gy1
    rect metal1 [expr {$bx0 + 0.09}] $gy0 [expr {$bx1 - 0.09}] $gy1

    # DUMMIES
    # Source, drain, gate and body all on inp.
    foreach x [list $dummy_left $dummy_right] {
        foreach column {0 1} {
            set cx [expr {$x + 0.03 + $pitch * $column}]
            rect metal1 $cx [expr {$ydev + 15.0}] [expr {$cx + 0.23}] $gy1
        }
    }

    # SOURCE AND DRAIN STRAPS
    set y_vsl [expr {$ydev + 3.0}]
    set y_outp [expr {$ydev + 7.5}]
    set y_outn [expr {$ydev + 12.0}]
    foreach {x source_net drain_y} [list $a1 vsl $y_outn $a2 vsl $y_outn $b1 vsl $y_outp $b2 vsl $y_outp] {
        for {set column 0} {$column <= 4} {incr column} {
            set cx [expr {$x + 0.145 + $pitch * $column}]
            if {$column % 2 == 0} {
                via1 $cx $y_vsl
            } else {
                via1 $cx $drain_y
            }
        }
    }
    set first [expr {$a1 + 0.145}]
    set last [expr {$a2 + 0.145 + 4 * $pitch}]
    rect metal2 [expr {$first - 0.16}] [expr {$y_vsl - 0.16}] [expr {$last + 0.16}] [expr {$y_vsl + 0.16}]
    rect metal2 [expr {$first + $pitch - 0.16}] [expr {$y_outn - 0.16}] [expr {$last - $pitch + 0.16}] [expr {$y_outn + 0.16}]
    rect metal2 [expr {$b1 + 0.145 + $pitch - 0.16}] [expr {$y_outp - 0.16}] [expr {$b2 + 0.145 + 3 * $pitch + 0.16}] [expr {$y_outp + 0.16}]

    # PORTS
    set pad 1.2
    set top [expr {$sub_y1 + 1.5}]
    set pad_y0 [expr {$top - $pad}]
    set pad_yc [expr {$top - $pad / 2.0}]

    # inp from the top tap of well A
    set x_inp [expr {$a1 + 2.0}]
    stack metal1 metal3 $x_inp [expr {$ay1 - 0.205}]
    rect metal3 [expr {$x_inp - 0.25}] [expr {$ay1 - 0.205}] [expr {$x_inp + 0.25}] $pad_y0
    pin inp metal3 [expr {$x_inp - $pad / 2}] $pad_y0 [expr {$x_inp + $pad / 2}] $top

    # outn and outp rise on met3 over the wells
    set x_outn [expr {$a1 + 4.62}]
    via2 $x_outn $y_outn
    rect metal3 [expr {$x_outn - 0.25}] $y_outn [expr {$x_outn + 0.25}] $pad_y0
    pin outn metal3 [expr {$x_outn - $pad / 2}] $pad_y0 [expr {$x_outn + $pad / 2}] $top
    set x_outp [expr {$b2 + 4.62}]
    via2 $x_outp $y_outp
    rect metal3 [expr {$x_outp - 0.25}] $y_outp [expr {$x_outp + 0.25}] $pad_y0
    pin outp metal3 [expr {$x_outp - $pad / 2}] $pad_y0 [expr {$x_outp + $pad / 2}] $top

    # inn from the B gate bar, between two gates, then along the top on met2
    set x_inn_bar [expr {$b2 + 1.04}]
    set x_inn [expr {$a2 + $unit_width - 2.0}]
    via1 $x_inn_bar [expr {($gy0 + $gy1) / 2.0}]
    rect metal2 [expr {$x_inn_bar - 0.16}] [expr {($gy0 + $gy1) / 2.0}] [expr {$x_inn_bar + 0.16}] $pad_yc
    rect metal2 [expr {$x_inn_bar - 0.16}] [expr {$pad_yc - 0.16}] [expr {$x_inn + 0.19}] [expr {$pad_yc + 0.16}]
    via2 $x_inn $pad_yc
    pin inn metal3 [expr {$x_inn - $pad / 2}] $pad_y0 [expr {$x_inn + $pad / 2}] $top

    # vsl to the right edge
    set right [expr {$sub_x1 + 1.5}]
    rect metal2 $last [expr {$y_vsl - 0.16}] [expr {$right - $pad / 2}] [expr {$y_vsl + 0.16}]
    via2 [expr {$right - $pad / 2}] $y_vsl
    pin vsl metal3 [expr {$right - $pad}] [expr {$y_vsl - $pad / 2}] $right [expr {$y_vsl + $pad / 2}]

    # avdd and vss to the left edge
    set left [expr {$sub_x0 - 1.5}]
    set y_avdd [expr {$hy + 6.0}]
    set y_vss [expr {$hy + 3.0}]
    stack metal1 metal2 [expr {$ring_x0 + 0.275}] $y_avdd
    rect metal2 [expr {$left + $pad / 2}] [expr {$y_avdd - 0.16}] [expr {$ring_x0 + 0.275}] [expr {$y_avdd + 0.16}]
    via2 [expr {$left + $pad / 2}] $y_avdd
    pin avdd metal3 $left [expr {$y_avdd - $pad / 2}] [expr {$left + $pad}] [expr {$y_avdd + $pad / 2}]
    stack metal1 metal2 [expr {$sub_x0 + 0.205}] $y_vss
    rect metal2 [expr {$left + $pad / 2}] [expr {$y_vss - 0.16}] [expr {$sub_x0 + 0.205}] [expr {$y_vss + 0.16}]
    via2 [expr {$left + $pad / 2}] $y_vss
    pin vss metal3 $left [expr {$y_vss - $pad / 2}] [expr {$left + $pad}] [expr {$y_vss + $pad / 2}]
}
