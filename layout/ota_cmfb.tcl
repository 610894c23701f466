# Vertical met1 run, 0.23 um wide, centred on x.
proc ota_cmfb_riser {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# Horizontal met2 run, 0.32 um wide, centred on y.
proc ota_cmfb_track {y x0 x1} {
    rect metal2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}]
}

# Vertical met2 run, 0.32 um wide, centred on x.
proc ota_cmfb_jog {x y0 y1} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}]
}

# Met1 riser from a device terminal to a met2 track, with the via at the track.
proc ota_cmfb_drop {x y0 track} {
    ota_cmfb_riser $x $y0 $track
    via1 $x $track
}

# Port pad on the top edge, fed from met1 (or met2) at x.
proc ota_cmfb_pad {name x y from} {
    stack $from metal3 $x $y
    pin $name metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Small single-finger NMOS at (x, y): left and right terminals leave sideways on met1,
# so they clear the gate heads above and below.
proc ota_cmfb_small {name x y w left_x right_x} {
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l 0.15 nf 1 guard 0
    # The unused lower gate head is below the met1 minimum area, so it is grown downwards.
    rect metal1 [expr {$x + 0.22}] [expr {$y - 0.05}] [expr {$x + 0.51}] [expr {$y + 0.28}]
    set y0 [expr {$y + 0.44}]
    set y1 [expr {$y + 0.44 + $w}]
    rect metal1 [expr {$left_x - 0.115}] $y0 [expr {$x + 0.26}] $y1
    rect metal1 [expr {$x + 0.47}] $y0 [expr {$right_x + 0.115}] $y1
}

proc draw_ota_cmfb {} {
    load ota_cmfb

    # FLOORPLAN
    # Bottom tier holds the NMOS, a met2 channel runs above it, and the PMOS loads sit on
    # top. Left of the loads is a routing bay that carries the left ports to the top edge.
    set y_bottom 0.9       ;# foot, trim and mirror rows
    set y_upper 3.7        ;# sense and tail
    set y_small 3.2        ;# hold and precharge switches
    set y_pair 1.6         ;# input pair row
    set y_load 14.8        ;# PMOS row
    set y_pad 20.3

    set t_tail 10.8
    set t_eas 11.4
    set t_ear 12.0
    set t_emr 12.6
    set t_vbl 13.2
    set t_vbz 13.8
    set t_cmg 15.0
    set t_enable 15.8
    set t_vbn 16.6

    set x_vsl 0.8
    set x_cmg 5.0
    set x_vbn 8.0
    set x_vss 10.75
    set x_nref 13.3
    set x_enable 16.565
    set x_vcm 24.0
    set x_cmg_rise 24.6
    set x_avdd 62.0
    set x_vbl 91.0
    set x_vbz 93.6

    # SUBSTRATE TAPS
    tap psubstratepdiff 0.3 0.0 94.41 0.41
    tap psubstratepdiff 1.0 2.9 15.4 3.31
    set y_tap_low 0.205
    set y_tap_mid 3.105
    rect metal1 0.4 $y_tap_low 0.63 [expr {$y_tap_mid + 0.115}]
    rect metal1 0.4 [expr {$y_tap_mid - 0.115}] 1.2 [expr {$y_tap_mid + 0.115}]

    # FOOT AND TRIM
    # Even columns are vsl and odd columns vft. Gate heads are on top only.
    set x_foot 1.5
    set x_trim 20.5
    device xmfoot sky130_fd_pr__nfet_01v8 $x_foot $y_bottom w 1 l 1 nf 14 guard 0 botc 0
    device xmtrim sky130_fd_pr__nfet_01v8 $x_trim $y_bottom w 1 l 1 nf 2 guard 0 botc 0
    set y_vsl [expr {$y_bottom + 0.38}]
    set y_vft [expr {$y_bottom + 0.88}]
    foreach {x count} [list $x_foot 14 $x_trim 2] {
        for {set j 0} {$j <= $count} {incr j} {
            set xc [expr {$x + 0.145 + 1.29 * $j}]
            if {$j % 2 == 0} {
                via1 $xc $y_vsl
            } else {
                via1 $xc $y_vft
            }
        }
    }
    set x_trim_last [expr {$x_trim + 0.145 + 2 * 1.29}]
    ota_cmfb_track $y_vsl $x_vsl $x_trim_last
    ota_cmfb_track $y_vft [expr {$x_foot + 0.145 + 1.29}] [expr {$x_trim + 0.145 + 1.29}]
    set y_gate_foot0 [expr {$y_bottom + 1.29}]
    set y_gate_foot1 [expr {$y_bottom + 1.52}]
    rect metal1 [expr {$x_foot + 0.31}] $y_gate_foot0 [expr {$x_foot + 18.04}] $y_gate_foot1
    rect metal1 [expr {$x_trim + 0.31}] $y_gate_foot0 [expr {$x_trim + 2.56}] $y_gate_foot1

    # vsl rises on met2 at the left edge
    ota_cmfb_jog $x_vsl $y_vsl $y_pad
    ota_cmfb_pad vsl $x_vsl $y_pad metal2

    # SENSE
    # Even columns are vss, odd columns vft. Gate heads alternate, so both rows of heads are
    # strapped and joined on met1 at the left.
    set x_sense 1.5
    device xmsense sky130_fd_pr__nfet_01v8_lvt $x_sense $y_upper w 4 l 0.25 nf 16 guard 0
    set y_sense_vss [expr {$y_upper + 1.64}]
    set y_sense_vft [expr {$y_upper + 3.24}]
    for {set j 0} {$j <= 16} {incr j} {
        set xc [expr {$x_sense + 0.145 + 0.54 * $j}]
        via1 $xc [expr {$j % 2 == 0 ? $y_sense_vss : $y_sense_vft}]
    }
    set x_sense0 [expr {$x_sense + 0.145}]
    ota_cmfb_track $y_sense_vss $x_sense0 [expr {$x_sense0 + 16 * 0.54}]
    set x_vft 11.2
    ota_cmfb_track $y_sense_vft [expr {$x_sense0 + 0.54}] $x_vft
    ota_cmfb_jog $x_vft $y_vft $y_sense_vft
    ota_cmfb_jog $x_sense0 $y_tap_mid $y_sense_vss
    via1 $x_sense0 $y_tap_mid
    set y_head_low [expr {$y_upper + 0.05}]
    set y_head_high [expr {$y_upper + 4.6}]
    rect metal1 0.95 $y_head_low [expr {$x_sense + 8.12}] [expr {$y_head_low + 0.23}]
    rect metal1 0.95 $y_head_high [expr {$x_sense + 8.66}] [expr {$y_head_high + 0.23}]
    rect metal1 0.95 $y_head_low 1.2 [expr {$y_head_high + 0.23}]

    # vss, vbn and cmg leave the left block upwards
    ota_cmfb_riser $x_vss $y_tap_mid $y_pad
    ota_cmfb_pad vss $x_vss $y_pad metal1
    ota_cmfb_riser $x_cmg [expr {$y_head_high + 0.1}] $y_pad
    via1 $x_cmg $t_cmg
    ota_cmfb_pad cmg $x_cmg $y_pad metal1
    # vbn crosses the tap strip on met2.
    set x_vbn_rise 11.75
    # The via sits high on the gate strap to clear the column ends below it.
    set y_vbn_via [expr {$y_gate_foot0 + 0.16}]
    via1 $x_vbn_rise $y_vbn_via
    ota_cmfb_jog $x_vbn_rise $y_vbn_via 3.6
    via1 $x_vbn_rise 3.6
    ota_cmfb_drop $x_vbn_rise 3.6 $t_vbn
    ota_cmfb_track $t_vbn $x_vbn $x_vbn_rise
    via1 $x_vbn $t_vbn
    ota_cmfb_riser $x_vbn $t_vbn $y_pad
    ota_cmfb_pad vbn $x_vbn $y_pad metal1

    # TAIL SOURCE
    # Outer columns vss down to the tap strip, middle column on met2 straight up to the tail track.
    set x_tail 12.4
    device xmtail sky130_fd_pr__nfet_01v8 $x_tail $y_upper w 2.8 l 1 nf 2 guard 0 botc 0
    foreach j {0 2} {
        ota_cmfb_riser [expr {$x_tail + 0.145 + 1.29 * $j}] $y_tap_mid [expr {$y_upper + 0.2}]
    }
    set x_tail_drain [expr {$x_tail + 0.145 + 1.29}]
    via1 $x_tail_drain [expr {$y_upper + 1.5}]
    ota_cmfb_jog $x_tail_drain [expr {$y_upper + 1.5}] $t_tail
    set y_tail_head [expr {$y_upper + 3.09}]
    rect metal1 [expr {$x_tail + 0.31}] $y_tail_head [expr {$x_tail + 2.56}] [expr {$y_tail_head + 0.23}]
    ota_cmfb_riser $x_nref $y_tail_head $y_pad
    ota_cmfb_pad nref $x_nref $y_pad metal1

    # SWITCHES
    # xmprez and xmpre take vbn from the foot gate strap below them.
    set x_prez 16.2
    set x_pre 18.2
    set x_hold 22.0
    ota_cmfb_small xmprez $x_prez $y_small 0.42 [expr {$x_prez - 0.335}] [expr {$x_prez + 1.05}]
    ota_cmfb_small xmpre $x_pre $y_small 0.42 [expr {$x_pre - 0.335}] [expr {$x_pre + 1.05}]
    ota_cmfb_small xmhold $x_hold $y_small 1 [expr {$x_hold - 0.335}] $x_vcm
    foreach x [list $x_prez $x_pre] {
        ota_cmfb_riser [expr {$x - 0.335}] $y_gate_foot0 [expr {$y_small + 0.86}]
    }
    ota_cmfb_drop [expr {$x_prez + 1.05}] [expr {$y_small + 0.44}] $t_vbz
    ota_cmfb_drop [expr {$x_pre + 1.05}] [expr {$y_small + 0.44}] $t_vbl
    set x_trim_rise [expr {$x_trim + 0.45}]
    ota_cmfb_drop $x_trim_rise $y_gate_foot0 $t_vbl
    ota_cmfb_drop [expr {$x_hold - 0.335}] [expr {$y_small + 0.44}] $t_cmg

    # cm_en_n from the top gate heads
    set y_small_head [expr {$y_small + 1.02}]
    ota_cmfb_riser $x_enable $y_small_head $y_pad
    via1 $x_enable $t_enable
    ota_cmfb_pad cm_en_n $x_enable $y_pad metal1
    ota_cmfb_drop [expr {$x_pre + 0.365}] $y_small_head $t_enable
    ota_cmfb_drop [expr {$x_hold + 0.365}] [expr {$y_small + 1.6}] $t_enable
    ota_cmfb_track $t_enable $x_enable [expr {$x_hold + 0.365}]

    # INPUT PAIR
    # Units run dummy, A, B, B, A, dummy, where A is xmeas and B is xmear. With gate heads
    # only at the bottom, every column rises straight to the channel.
    set x_pair 25.2
    set pitch_pair 5.23
    set names {xdummy_pair0 xmeas_0 xmear_0 xmear_1 xmeas_1 xdummy_pair1}
    set xs [row $names sky130_fd_pr__nfet_01v8_lvt $x_pair $y_pair $pitch_pair w 8 l 4 nf 1 guard 0 topc 0]
    lassign $xs x_d0 x_a1 x_b1 x_b2 x_a2 x_d1
    foreach x [list $x_d0 $x_d1] {
        rect metal1 [expr {$x + 0.03}] $y_tap_low [expr {$x + 4.55}] [expr {$y_pair + 0.44}]
    }
    set y_col_top [expr {$y_pair + 8.44}]
    foreach {x left right} [list $x_a1 $t_eas $t_tail $x_b1 $t_tail $t_ear \
                                 $x_b2 $t_ear $t_tail $x_a2 $t_tail $t_eas] {
        ota_cmfb_drop [expr {$x + 0.145}] $y_col_top $left
        ota_cmfb_drop [expr {$x + 4.435}] $y_col_top $right
    }
    ota_cmfb_track $t_tail $x_tail_drain [expr {$x_a2 + 0.145}]

    # cmg and vcm gate straps
    set y_pair_head [expr {$y_pair + 0.165}]
    via1 [expr {$x_a1 + 2.29}] $y_pair_head
    via1 [expr {$x_a2 + 2.29}] $y_pair_head
    ota_cmfb_track $y_pair_head $x_cmg_rise [expr {$x_a2 + 2.29}]
    rect metal1 [expr {$x_b1 + 4.2}] [expr {$y_pair + 0.05}] [expr {$x_b2 + 0.4}] [expr {$y_pair + 0.28}]
    set x_vcm_drop [expr {($x_b1 + 4.27 + $x_b2 + 0.31) / 2.0}]
    set y_vcm 0.9
    ota_cmfb_riser $x_vcm_drop $y_vcm [expr {$y_pair + 0.1}]
    via1 $x_vcm_drop $y_vcm
    ota_cmfb_track $y_vcm $x_vcm $x_vcm_drop
    via1 $x_vcm $y_vcm
    ota_cmfb_riser $x_vcm $y_vcm $y_pad
    ota_cmfb_pad vcm $x_vcm $y_pad metal1
    via1 $x_cmg_rise $y_pair_head
    ota_cmfb_drop $x_cmg_rise $y_pair_head $t_cmg
    ota_cmfb_track $t_cmg $x_cmg $x_cmg_rise

    # NMOS MIRROR
    # Units run dummy, nmd1, nmo1, nmo2, nmd2, dummy. Gate heads are on top only, so the
    # sources drop straight to the tap strip.
    set x_mirror 56.6
    set pitch_mirror 6.23
    set names {xdummy_mirror0 xmnmd1 xmnmo1 xmnmo2 xmnmd2 xdummy_mirror1}
    set xs [row $names sky130_fd_pr__nfet_01v8 $x_mirror $y_bottom $pitch_mirror w 2.1 l 5 nf 1 guard 0 botc 0]
    lassign $xs x_m0 x_md1 x_mo1 x_mo2 x_md2 x_m5
    set y_mirror_col0 [expr {$y_bottom + 0.13}]
    set y_mirror_col1 [expr {$y_bottom + 2.23}]
    set y_mirror_head0 [expr {$y_bottom + 2.39}]
    set y_mirror_head1 [expr {$y_bottom + 2.62}]
    foreach x [list $x_m0 $x_m0 $x_md1 $x_mo1 $x_m5 $x_m5] dx {0.145 5.435 0.145 0.145 0.145 5.435} {
        ota_cmfb_riser [expr {$x + $dx}] $y_tap_low $y_mirror_col0
    }
    ota_cmfb_riser [expr {$x_md2 + 5.435}] $y_tap_low $y_mirror_col0
    foreach x [list $x_m0 $x_m5] {
        rect metal1 [expr {$x + 0.03}] [expr {$y_mirror_col1 - 0.3}] [expr {$x + 0.6}] $y_mirror_head1
    }
    rect metal1 [expr {$x_md1 + 0.31}] $y_mirror_head0 [expr {$x_md2 + 5.27}] $y_mirror_head1
    rect metal1 [expr {$x_md1 + 5.0}] [expr {$y_mirror_col1 - 0.3}] [expr {$x_md1 + 5.55}] $y_mirror_head1
    rect metal1 [expr {$x_md2 + 0.03}] [expr {$y_mirror_col1 - 0.3}] [expr {$x_md2 + 0.6}] $y_mirror_head1
    set y_mid [expr {$y_bottom + 1.0}]
    rect metal1 [expr {$x_mo1 + 5.32}] [expr {$y_mid - 0.25}] [expr {$x_mo2 + 0.26}] [expr {$y_mid + 0.25}]
    set x_emr_rise 72.0
    ota_cmfb_drop $x_emr_rise $y_mirror_head1 $t_emr
    # nmo2's drain clears the gate strap on met2.
    set x_mirror_vbl [expr {$x_mo2 + 5.435}]
    set y_over [expr {$y_mirror_head1 + 0.43}]
    via1 $x_mirror_vbl $y_mid
    ota_cmfb_jog $x_mirror_vbl $y_mid $y_over
    via1 $x_mirror_vbl $y_over
    ota_cmfb_drop $x_mirror_vbl $y_over $t_vbl

    # PMOS LOADS
    # Units are mirrored about the centre (ldr lds lor los | los lor lds ldr) with a dummy
    # at each end. Gate heads are at the bottom only, so the avdd columns rise straight to
    # the n-tap strip.
    set x_load 37.0
    set pitch_load 5.23
    set loads {
        xdummy_load0 avdd avdd avdd
        xmldr1 avdd ear ear
        xmlds1 avdd eas eas
        xmlor1 avdd emr ear
        xmlos1 avdd stackp eas
        xmlos2 stackp vbl eas
        xmlor2 emr avdd ear
        xmlds2 eas avdd eas
        xmldr2 ear avdd ear
        xdummy_load1 avdd avdd avdd
    }
    set y_tap_n0 [expr {$y_load + 4.9}]
    set y_tap_n1 [expr {$y_load + 5.31}]
    set y_tap_n [expr {($y_tap_n0 + $y_tap_n1) / 2.0}]
    set y_load_col1 [expr {$y_load + 4.5}]
    set y_exit [expr {$y_load - 0.3}]
    set track [dict create eas $t_eas ear $t_ear emr $t_emr vbl $t_vbl]
    set i 0
    foreach {name left right gate} $loads {
        set x [expr {$x_load + $pitch_load * $i}]
        incr i
        device $name sky130_fd_pr__pfet_01v8_lvt $x $y_load w 4 l 4 nf 1 guard 0 topc 0
        foreach net [list $left $right] dx {0.325 4.615} {
            set xc [expr {$x + $dx}]
            if {$net eq "avdd"} {
                ota_cmfb_riser $xc $y_load_col1 $y_tap_n
            } elseif {[dict exists $track $net] && $net ne $gate} {
                via1 $xc [expr {$y_load + 1.0}]
                ota_cmfb_jog $xc [expr {$y_load + 1.0}] $y_exit
                via1 $xc $y_exit
                ota_cmfb_drop $xc $y_exit [dict get $track $net]
            }
        }
        set y_head0 [expr {$y_load + 0.065}]
        set y_head1 [expr {$y_load + 0.295}]
        if {$left eq $gate} {
            rect metal1 [expr {$x + 0.21}] $y_head0 [expr {$x + 0.74}] [expr {$y_load + 0.55}]
        } elseif {$right eq $gate} {
            rect metal1 [expr {$x + 4.2}] $y_head0 [expr {$x + 4.73}] [expr {$y_load + 0.55}]
        }
        if {$gate ne "avdd"} {
            ota_cmfb_drop [expr {$x + 2.47}] $y_head1 [dict get $track $gate]
        }
    }
    # stackp joins los1 and los2 across the gap
    set x_los1 [expr {$x_load + 4 * $pitch_load}]
    rect metal1 [expr {$x_los1 + 4.5}] [expr {$y_load + 2.25}] [expr {$x_los1 + $pitch_load + 0.44}] [expr {$y_load + 2.75}]

    # Well and n-tap strip
    set x_load_end [expr {$x_load + 9 * $pitch_load + 4.94}]
    rect nwell $x_load $y_load $x_load_end [expr {$y_tap_n1 + 0.24}]
    tap nsubstratendiff [expr {$x_load + 0.2}] $y_tap_n0 [expr {$x_load_end - 0.2}] $y_tap_n1
    via1 $x_avdd $y_tap_n
    ota_cmfb_jog $x_avdd $y_tap_n $y_pad
    ota_cmfb_pad avdd $x_avdd $y_pad metal2

    # CHANNEL TRACKS
    ota_cmfb_track $t_eas [expr {$x_a1 + 0.145}] [expr {$x_load + 7 * $pitch_load + 2.47}]
    ota_cmfb_track $t_ear [expr {$x_b1 + 4.435}] [expr {$x_load + 8 * $pitch_load + 2.47}]
    ota_cmfb_track $t_emr [expr {$x_load + 3 * $pitch_load + 4.615}] $x_emr_rise
    ota_cmfb_track $t_vbl [expr {$x_pre + 1.05}] $x_vbl
    ota_cmfb_track $t_vbz [expr {$x_prez + 1.05}] $x_vbz

    # RIGHT PORTS
    via1 $x_vbl $t_vbl
    ota_cmfb_riser $x_vbl $t_vbl $y_pad
    ota_cmfb_pad vbl $x_vbl $y_pad metal1
    via1 $x_vbz $t_vbz
    ota_cmfb_riser $x_vbz $t_vbz $y_pad
    ota_cmfb_pad vbz $x_vbz $y_pad metal1
}
