# PAINT AND VIA HELPERS
# Coordinates in um. Each via is painted with square landings large enough for the
# enclosure and minimum-area rules on both layers.

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer xc yc size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# li to met1
proc mcon {xc yc} {
    square li $xc $yc 0.25
    square mcon $xc $yc 0.17
    square metal1 $xc $yc 0.29
}

# met1 to met2
proc via1 {xc yc} {
    square metal1 $xc $yc 0.32
    square via1 $xc $yc 0.26
    square metal2 $xc $yc 0.32
}

# met2 to met3
proc via2 {xc yc} {
    square metal2 $xc $yc 0.38
    square via2 $xc $yc 0.28
    square metal3 $xc $yc 0.5
}

# met3 to met4
proc via3 {xc yc} {
    square metal3 $xc $yc 0.5
    square via3 $xc $yc 0.32
    square metal4 $xc $yc 0.5
}

# Stack from li (or met1) up to the named metal.
proc stack {from to xc yc} {
    set order {li metal1 metal2 metal3 metal4}
    set steps {mcon via1 via2 via3}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        [lindex $steps $i] $xc $yc
    }
}

# Tap strip along the longer side of the box, with its contact row, li and met1.
proc tap {type x0 y0 x1 y1} {
    set contact [dict get {psubstratepdiff psubstratepcontact nsubstratendiff nsubstratencontact} $type]
    rect $type $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set cx0 [expr {$x0 + 0.12}]
        set cx1 [expr {$x1 - 0.12}]
        set cy0 [expr {($y0 + $y1) / 2.0 - 0.085}]
        set cy1 [expr {$cy0 + 0.17}]
        rect li [expr {$cx0 - 0.08}] $cy0 [expr {$cx1 + 0.08}] $cy1
        rect metal1 [expr {$cx0 - 0.06}] [expr {$cy0 - 0.03}] [expr {$cx1 + 0.06}] [expr {$cy1 + 0.03}]
    } else {
        set cy0 [expr {$y0 + 0.12}]
        set cy1 [expr {$y1 - 0.12}]
        set cx0 [expr {($x0 + $x1) / 2.0 - 0.085}]
        set cx1 [expr {$cx0 + 0.17}]
        rect li $cx0 [expr {$cy0 - 0.08}] $cx1 [expr {$cy1 + 0.08}]
        rect metal1 [expr {$cx0 - 0.03}] [expr {$cy0 - 0.06}] [expr {$cx1 + 0.03}] [expr {$cy1 + 0.06}]
    }
    rect $contact $cx0 $cy0 $cx1 $cy1
    rect mcon $cx0 $cy0 $cx1 $cy1
}

# Ring of tap strips of the given width inside the box.
proc tap_ring {type x0 y0 x1 y1 width} {
    tap $type $x0 $y0 $x1 [expr {$y0 + $width}]
    tap $type $x0 [expr {$y1 - $width}] $x1 $y1
    tap $type $x0 $y0 [expr {$x0 + $width}] $y1
    tap $type [expr {$x1 - $width}] $y0 $x1 $y1
}

# Labelled port on a drawn shape of the current cell.
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Kit device from its generator, lower-left corner of its bounding box at (x, y).
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bbox [box values]
    set scale [expr {[cif scale out] * 1.0}]
    set dx [expr {$x - [lindex $bbox 0] * $scale}]
    set dy [expr {$y - [lindex $bbox 1] * $scale}]
    move ${dx}um ${dy}um
    select clear
}

# Generator devices in a row at a fixed pitch, from x. Returns their x positions.
proc row {names type x y pitch args} {
    set xs {}
    foreach name $names {
        set xn [expr {$x + $pitch * [llength $xs]}]
        lappend xs $xn
        device $name $type $xn $y {*}$args
    }
    return $xs
}
