# Tap strip with one row of contacts along its long side, strapped on li and met1.
# The contacts stop inset from each end, so strips can cross without their cuts meeting.
proc ota_pmos_strip {kind x0 y0 x1 y1 {inset 0.12}} {
    if {$kind eq "n"} {
        set tap nsd
        set cut nsc
    } else {
        set tap psd
        set cut psc
    }
    rect $tap $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set c [expr {($y0 + $y1) / 2.0}]
        rect li $x0 [expr {$c - 0.085}] $x1 [expr {$c + 0.085}]
        rect $cut [expr {$x0 + $inset}] [expr {$c - 0.085}] [expr {$x1 - $inset}] [expr {$c + 0.085}]
        rect mcon [expr {$x0 + $inset}] [expr {$c - 0.085}] [expr {$x1 - $inset}] [expr {$c + 0.085}]
        rect metal1 $x0 [expr {$c - 0.145}] $x1 [expr {$c + 0.145}]
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        rect li [expr {$c - 0.085}] $y0 [expr {$c + 0.085}] $y1
        rect $cut [expr {$c - 0.085}] [expr {$y0 + $inset}] [expr {$c + 0.085}] [expr {$y1 - $inset}]
        rect mcon [expr {$c - 0.085}] [expr {$y0 + $inset}] [expr {$c + 0.085}] [expr {$y1 - $inset}]
        rect metal1 [expr {$c - 0.145}] $y0 [expr {$c + 0.145}] $y1
    }
}

# Turn a placed device by 90 degrees about the lower-left corner of its bounding box.
proc ota_pmos_turn {name} {
    select cell $name
    rotate 90
    select clear
}

proc draw_ota_pmos {} {
    load ota_pmos

    # INPUT ROW
    # A B B A with a dummy at each end. Unit: nf 4, diff 0.18 in from the bounding box,
    # columns at 0.325 + 1.79 j, gate heads 0.065 to 0.295 and 23.205 to 23.435 above it.
    set row 3.5
    set units {xmpn_0 3.72 xmpp_0 14.29 xmpp_1 22.10 xmpn_1 32.67}
    foreach {name x} $units {
        device $name sky130_fd_pr__pfet_01v8_lvt $x $row w 22.5 l 1.5 nf 4 guard 0
    }
    device xdummy_0 sky130_fd_pr__pfet_01v8_lvt 1.28 $row w 22.5 l 1.5 nf 1 guard 0
    device xdummy_1 sky130_fd_pr__pfet_01v8_lvt 40.48 $row w 22.5 l 1.5 nf 1 guard 0

    # WELLS
    # xmpn's well is a U under xmpp's, 1.4 um away on every side. The NMOS pair wraps the
    # other way, so each input carries one outer and one inner well.
    rect nwell 0.6 0.6 12.21 27.69
    rect nwell 31.99 0.6 43.6 27.69
    rect nwell 0.6 0.6 43.6 1.44
    rect nwell 13.61 2.81 30.59 27.69

    # GATE BANDS
    # Each gate head is merged into the n-tap strip next to it, which ties body to gate.
    foreach {x0 x1} {0.78 12.03 13.79 30.41 32.17 43.42} {
        rect li $x0 3.11 $x1 3.765
        rect metal1 $x0 3.05 $x1 3.795
        rect li $x0 26.735 $x1 27.39
        rect metal1 $x0 26.705 $x1 27.45
    }
    foreach x {1.28 40.48} {
        foreach dx {0.21 2.0} {
            set c0 [expr {$x + $dx}]
            set c1 [expr {$c0 + 0.23}]
            rect metal1 $c0 3.7 $c1 4.1
            rect metal1 $c0 26.4 $c1 26.8
        }
    }

    # N-TAPS
    ota_pmos_strip n 0.78 0.78 43.42 1.26
    foreach {x0 x1} {0.78 12.03 13.79 30.41 32.17 43.42} {
        ota_pmos_strip n $x0 2.99 $x1 3.40
        ota_pmos_strip n $x0 27.10 $x1 27.51
    }
    foreach x {0.78 11.62 32.17 43.01} {
        ota_pmos_strip n $x 0.78 [expr {$x + 0.41}] 3.40 0.6
    }
    foreach x {0.78 11.62 13.79 30.0 32.17 43.01} {
        ota_pmos_strip n $x 2.99 [expr {$x + 0.41}] 27.51 0.53
    }

    # P-TAPS
    ota_pmos_strip p 0 0 44.2 0.41
    ota_pmos_strip p 0 28.155 44.2 28.565
    ota_pmos_strip p 0 35.52 44.2 35.93
    ota_pmos_strip p 12.705 1.935 31.495 2.345
    foreach x {0 43.79} {
        ota_pmos_strip p $x 0 [expr {$x + 0.41}] 28.565 0.53
        ota_pmos_strip p $x 28.155 [expr {$x + 0.41}] 35.93 0.53
    }
    foreach x {12.705 31.085} {
        ota_pmos_strip p $x 1.935 [expr {$x + 0.41}] 28.565 0.53
    }

    # ROW STRAPS
    # Even columns are sources (vdl), odd columns drains.
    foreach {name x} $units {
        foreach j {0 2 4} {
            set xc [expr {$x + 0.325 + 1.79 * $j}]
            via1 $xc 23.0
            via1 $xc 24.5
        }
        set bar [expr {[string match xmpn* $name] ? 7.5 : 6.0}]
        foreach j {1 3} {
            via1 [expr {$x + 0.325 + 1.79 * $j}] $bar
        }
    }
    rect metal2 3.795 22.75 40.405 23.25
    rect metal2 3.795 24.25 40.405 24.75
    rect metal2 5.585 7.25 38.615 7.75
    rect metal2 16.155 5.75 31.54 6.25

    # HEADER
    # Gate heads alternate between top and bottom, so both rows are strapped on met1
    # and joined on met2 left of the device, where the well has no tap.
    set hx 11.8
    set hy 29.7
    device xmhead sky130_fd_pr__pfet_01v8 $hx $hy w 4 l 0.25 nf 16 guard 0
    rect nwell $hx 29.01 [expr {$hx + 9.97}] 35.39
    ota_pmos_strip n [expr {$hx + 0.18}] 29.19 [expr {$hx + 9.79}] 29.60
    ota_pmos_strip n [expr {$hx + 0.18}] 34.80 [expr {$hx + 9.79}] 35.21
    ota_pmos_strip n [expr {$hx + 9.38}] 29.19 [expr {$hx + 9.79}] 35.21 0.53
    rect metal1 [expr {$hx - 0.56}] [expr {$hy + 0.065}] [expr {$hx + 8.30}] [expr {$hy + 0.295}]
    rect metal1 [expr {$hx - 0.56}] [expr {$hy + 4.705}] [expr {$hx + 8.84}] [expr {$hy + 4.935}]
    for {set k 0} {$k <= 16} {incr k} {
        set xc [expr {$hx + 0.325 + 0.54 * $k}]
        via1 $xc [expr {$hy + (($k % 2) ? 1.5 : 3.5)}]
    }
    via1 [expr {$hx + 9.585}] [expr {$hy + 3.5}]
    rect metal2 [expr {$hx + 0.075}] [expr {$hy + 3.25}] [expr {$hx + 9.835}] [expr {$hy + 3.75}]

    # HEADER RESISTOR
    set rx 22.77
    set ry 31.025
    device xrhead sky130_fd_pr__res_high_po_0p35 $rx $ry w 0.35 l 6 guard 0
    ota_pmos_turn xrhead
    set rc [expr {$ry + 0.175}]
    via1 [expr {$rx + 1.08}] $rc
    via1 [expr {$rx + 9.08}] $rc
    rect metal2 [expr {$hx + 0.615}] [expr {$rc - 0.25}] [expr {$rx + 1.33}] [expr {$rc + 0.25}]

    # PORTS
    rect metal2 12.66 0.45 13.16 7.75
    via2 12.91 0.7
    pin outp metal3 12.31 0 13.51 1.4
    stack metal1 metal3 18.1 1.02
    pin inn metal3 17.5 0 18.7 1.4
    via1 26.1 3.44
    rect metal2 25.85 0.45 26.35 3.6
    via2 26.1 0.7
    pin inp metal3 25.5 0 26.7 1.4
    rect metal2 31.04 0.45 31.54 6.25
    via2 31.29 0.7
    pin outn metal3 30.69 0 31.89 1.4

    stack metal1 metal3 3.0 35.65
    pin vss metal3 2.4 34.73 3.6 35.93
    set vbp [expr {$hx - 0.4}]
    via1 $vbp [expr {$hy + 0.18}]
    via1 $vbp [expr {$hy + 4.82}]
    rect metal2 [expr {$vbp - 0.25}] [expr {$hy + 0.02}] [expr {$vbp + 0.25}] 35.52
    via2 $vbp 35.33
    pin vbp metal3 [expr {$vbp - 0.6}] 34.73 [expr {$vbp + 0.6}] 35.93
    set avdd [expr {$hx + 9.585}]
    rect metal2 [expr {$avdd - 0.25}] [expr {$hy + 3.25}] [expr {$avdd + 0.25}] 35.52
    via2 $avdd 35.33
    pin avdd metal3 [expr {$avdd - 0.6}] 34.73 [expr {$avdd + 0.6}] 35.93
    set vdl [expr {$rx + 9.08}]
    rect metal2 [expr {$vdl - 0.25}] 24.25 [expr {$vdl + 0.25}] 35.52
    via2 $vdl 35.33
    pin vdl metal3 [expr {$vdl - 0.6}] 34.73 [expr {$vdl + 0.6}] 35.93
}
