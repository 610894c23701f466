set here [file dirname [file normalize [info script]]]
foreach part {draw ota_nmos ota_pmos ota_passives ota_cmfb} {
    source [file join $here $part.tcl]
}

# Child cell with its own origin at (x, y) um.
proc place {cell x y} {
    load $cell
    select top cell
    set own [box values]
    load ota
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    set placed [box values]
    set scale [expr {[cif scale out] * 1.0}]
    set dx [expr {$x - ([lindex $placed 0] - [lindex $own 0]) * $scale}]
    set dy [expr {$y - ([lindex $placed 1] - [lindex $own 1]) * $scale}]
    move ${dx}um ${dy}um
    select clear
}

# Routing on met3 (horizontal) and met4 (vertical), 0.5 um wide.
proc track {y x0 x1} {
    rect metal3 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]
}

proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]
    via3 $x $y0
    via3 $x $y1
}

# Port at the west edge on the end of a met3 track.
proc west_pin {name y} {
    pin $name metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
}

proc draw_ota {} {
    draw_ota_nmos
    draw_ota_pmos
    draw_ota_passives
    draw_ota_cmfb

    load ota
    set pitch 1.3

    # FLOORPLAN
    # The CMFB row runs along the bottom under a channel. The NMOS pair sits on that channel with
    # the PMOS pair above it, and the passives stand to their east. The channel between the two
    # pairs carries the inputs and outputs, and its output tracks run straight into the passives'
    # pads, which sit at the same heights.
    set cmfb_top 20.9
    set c1 [expr {$cmfb_top + 1.2}]              ;# lowest track of the bottom channel
    set xn 6.0
    set yn [expr {$c1 + 10 * $pitch + 0.2}]
    set tn [expr {$yn + 27.41}]                  ;# top of the NMOS pair
    set yp [expr {$tn + 7.2 + 0.125}]
    set xq [expr {$xn + 47.44 + 1.5}]
    set yq [expr {$tn - 15.0}]
    set tp [expr {$yp + 35.93}]                  ;# top of the PMOS pads
    set x_cmfb 6.0
    place ota_cmfb $x_cmfb 0
    place ota_nmos $xn $yn
    place ota_pmos $xn $yp
    place ota_passives $xq $yq

    # MIDDLE CHANNEL
    set y_inp [expr {$tn + 1.0}]
    set y_outp [expr {$tn + 1.0 + $pitch}]
    set y_cms [expr {$tn + 1.0 + 2 * $pitch}]
    set y_outn [expr {$tn + 1.0 + 3 * $pitch}]
    set y_inn [expr {$tn + 1.0 + 4 * $pitch}]
    set pad_n [expr {$tn - 0.6}]
    set pad_p [expr {$yp + 0.7}]
    foreach {net y x_nmos x_pmos} [list inp $y_inp 8.19 26.1 outp $y_outp 27.64 12.91 \
                                       outn $y_outn 10.81 31.29 inn $y_inn 38.14 18.1] {
        riser [expr {$xn + $x_nmos}] $pad_n $y
        riser [expr {$xn + $x_pmos}] $pad_p $y
        track $y 0.5 [expr {$xn + max($x_nmos, $x_pmos)}]
        west_pin $net $y
    }
    track $y_outp 0.5 [expr {$xq + 0.5}]
    track $y_cms 0.5 [expr {$xq + 0.5}]
    west_pin cms $y_cms
    track $y_outn 0.5 [expr {$xq + 67.94}]

    # SUPPLY SPINES
    # AVDD and VSS run up the west side on met4 and collect every part's supply pads.
    set x_vss 1.9
    set x_avdd 3.4
    set y_vss $c1
    set y_avdd [expr {$c1 + $pitch}]
    set y_top_vss [expr {$tp + 1.2}]
    set y_top_avdd [expr {$tp + 1.2 + $pitch}]
    set y_vbp [expr {$tp + 1.2 + 2 * $pitch}]
    rect metal4 [expr {$x_vss - 0.5}] [expr {$y_vss - 0.25}] [expr {$x_vss + 0.5}] [expr {$y_top_vss + 0.25}]
    rect metal4 [expr {$x_avdd - 0.5}] [expr {$y_avdd - 0.25}] [expr {$x_avdd + 0.5}] [expr {$y_top_avdd + 0.25}]
    foreach {x y} [list $x_vss $y_vss $x_vss $y_top_vss $x_avdd $y_avdd $x_avdd $y_top_avdd] {
        via3 $x $y
    }
    foreach {net x y} [list vss $x_vss [expr {$yn + 5.6}] avdd $x_avdd [expr {$yn + 8.6}]] {
        track $y $x [expr {$xn - 0.51}]
        via3 $x $y
    }

    # TOP CHANNEL
    track $y_top_vss 0.5 [expr {$xn + 3.0}]
    riser [expr {$xn + 3.0}] [expr {$yp + 35.33}] $y_top_vss
    track $y_top_avdd $x_avdd [expr {$xn + 21.385}]
    riser [expr {$xn + 21.385}] [expr {$yp + 35.33}] $y_top_avdd
    track $y_vbp 0.5 [expr {$xn + 11.4}]
    riser [expr {$xn + 11.4}] [expr {$yp + 35.33}] $y_vbp
    west_pin vbp $y_vbp

    # EAST RISERS
    # The passives' supply and CM integrator pads drop to the bottom channel east of the CMFB row.
    set tracks {vss avdd cmg vbn nref cm_en_n vcm vsl vbl vbz}
    foreach net $tracks {
        set y_$net [expr {$c1 + [lsearch $tracks $net] * $pitch}]
    }
    foreach {net y_pad x} [list vss 17.3 69.5 vbl 18.6 70.8 vbz 21.2 72.1] {
        set y [expr {$yq + $y_pad}]
        track $y [expr {$xq + 67.94}] [expr {$xq + $x}]
        riser [expr {$xq + $x}] $y [set y_$net]
    }

    # BOTTOM CHANNEL
    # One track a net, from the west edge or the east risers to the CMFB pads (x from the row's origin).
    set cmfb_pads {vss 10.75 avdd 62.0 cmg 5.0 vbn 8.0 nref 13.3 cm_en_n 16.565 vcm 24.0 vsl 0.8 vbl 91.0 vbz 93.6}
    set y_cmfb [expr {$cmfb_top - 0.6}]
    dict for {net x_pad} $cmfb_pads {
        set pad($net) [expr {$x_cmfb + $x_pad}]
        riser $pad($net) $y_cmfb [set y_$net]
    }
    track $y_vss 0.5 [expr {$xq + 69.5}]
    track $y_avdd 0.5 $pad(avdd)
    foreach net {cmg vbn nref cm_en_n vcm} {
        track [set y_$net] 0.5 $pad($net)
        west_pin $net [set y_$net]
    }
    west_pin vss $y_vss
    west_pin avdd $y_avdd
    track $y_vsl $pad(vsl) [expr {$xn + 46.84}]
    riser [expr {$xn + 46.84}] [expr {$yn + 8.33}] $y_vsl
    track $y_vbl $pad(vbl) [expr {$xq + 70.8}]
    track $y_vbz $pad(vbz) [expr {$xq + 72.1}]

    # INNER NET LABELS
    # Benches reach the local rails and the trim gate by name.
    foreach {net x y} [list vsl [expr {$xn + 40.0}] $y_vsl vbl [expr {$xq + 60.0}] $y_vbl] {
        box ${x}um ${y}um ${x}um ${y}um
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    square metal3 [expr {$xn + 31.85}] [expr {$yp + 35.33}] 1.0
    box [expr {$xn + 31.85}]um [expr {$yp + 35.33}]um [expr {$xn + 31.85}]um [expr {$yp + 35.33}]um
    label vdl FreeSans 0.3 0 0 0 c metal3
}

if {[catch {draw_ota} message]} {
    puts stderr "layout: $message"
    quit -noprompt
}
load ota
select top cell
gds write ota.gds
quit -noprompt
