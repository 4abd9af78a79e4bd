# Integrator OTA layout from the kit's device generators; everything it writes in build/ota is generated

file mkdir build/ota
cd build/ota

# Coordinates are in um here and in Magic's internal 5 nm units on the way out.
snap internal
set units 200

proc i {value} {
    global units
    return [expr {round($value * $units)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks
proc via1_at {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square metal2 $x $y 0.40
    square metal3 $x $y 0.40
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square metal3 $x $y 0.50
    square metal4 $x $y 0.40
    square via3 $x $y 0.32
}

# generator cells, drawn once for each size
proc generate {cell device params} {
    global made
    if {[info exists made($cell)]} {
        return
    }
    set made($cell) 1
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $cell
    load ota
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
}

# Terminal points are collected as: net, x of the stub, y of its foot, layer of the stub.
proc pin {net x y {layer metal3}} {
    global row_pins
    lappend row_pins [list $net $x $y $layer]
}

# one MOS generator cell with its own wiring
#   strips: the net of each source or drain strip, left to right
#   gates: the net of each finger
# Gate nets go to a metal1 bar above the device (the first net) or below it (a second net).
proc mos {device w l strips gates x y} {
    set nf [llength $gates]
    set cell [string map {. p} "${device}_w${w}_l${l}_nf${nf}"]
    generate $cell $device [list w $w l $l nf $nf guard 0 topc 1 botc 1]
    place $cell $x $y

    # finger pitch and gate contact offset, as the generator draws them
    set pitch [expr {$l + 0.29}]
    set poly_gap [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set top_pad [expr {$y + $w / 2.0 + $poly_gap}]
    set bottom_pad [expr {$y - $w / 2.0 - $poly_gap}]

    # terminals and their stub positions, spread across the slot
    set nets {}
    foreach net [concat $gates $strips] {
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    set left [expr {$x - $nf * $pitch / 2.0}]
    set span [expr {[llength $nets] * 0.8}]
    set first [expr {$x - ($span - 0.8) / 2.0}]
    foreach net $nets {
        set stub($net) $first
        set first [expr {$first + 0.8}]
    }

    # gates
    set gate_nets {}
    foreach net $gates {
        if {[lsearch $gate_nets $net] < 0} {
            lappend gate_nets $net
        }
    }
    set side 0
    foreach net $gate_nets {
        if {$side == 0} {
            set pad $top_pad
            set bar [expr {$top_pad + 0.5}]
        } else {
            set pad $bottom_pad
            set bar [expr {$bottom_pad - 0.5}]
        }
        set x1 $stub($net)
        set x2 $stub($net)
        for {set k 0} {$k < $nf} {incr k} {
            if {[lindex $gates $k] ne $net} {
                continue
            }
            set xf [expr {$left + ($k + 0.5) * $pitch}]
            rect metal1 [expr {$xf - 0.115}] [expr {min($pad, $bar)}] [expr {$xf + 0.115}] [expr {max($pad, $bar)}]
            set x1 [expr {min($x1, $xf)}]
            set x2 [expr {max($x2, $xf)}]
        }
        rect metal1 [expr {$x1 - 0.16}] [expr {$bar - 0.16}] [expr {$x2 + 0.16}] [expr {$bar + 0.16}]
        via1_at $stub($net) $bar
        via2_at $stub($net) $bar
        pin $net $stub($net) $bar
        incr side
    }

    # sources and drains, one metal2 bar for each net inside the diffusion
    set level [expr {$y + $w / 2.0 - 0.35}]
    foreach net $nets {
        if {[lsearch $strips $net] < 0} {
            continue
        }
        set x1 $stub($net)
        set x2 $stub($net)
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $strips $k] ne $net} {
                continue
            }
            set xs [expr {$left + $k * $pitch}]
            via1_at $xs $level
            set x1 [expr {min($x1, $xs)}]
            set x2 [expr {max($x2, $xs)}]
        }
        rect metal2 [expr {$x1 - 0.2}] [expr {$level - 0.2}] [expr {$x2 + 0.2}] [expr {$level + 0.2}]
        via2_at $stub($net) $level
        pin $net $stub($net) $level
        set level [expr {$level - 0.7}]
    }
}

# a plain device: drains on the even strips, sources on the odd ones
proc fet {device w l nf drain gate source x y} {
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $source : $drain}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates $gate
    }
    mos $device $w $l $strips $gates $x $y
}

# Row entries: {fet device w l nf drain gate source} or {array device w l strips gates}
proc slot_width {entry} {
    lassign $entry kind device w l
    switch $kind {
        fet {
            set nf [lindex $entry 4]
            set terms [llength [lsort -unique [lrange $entry 5 7]]]
        }
        array {
            set nf [llength [lindex $entry 5]]
            set terms [llength [lsort -unique [concat [lindex $entry 4] [lindex $entry 5]]]]
        }
    }
    return [expr {max($nf * ($l + 0.29) + 0.6, $terms * 0.8 + 0.4)}]
}

proc draw_entry {entry x y} {
    lassign $entry kind device w l
    switch $kind {
        fet {
            lassign [lrange $entry 4 end] nf drain gate source
            fet $device $w $l $nf $drain $gate $source $x $y
        }
        array {
            lassign [lrange $entry 4 end] strips gates
            mos $device $w $l $strips $gates $x $y
        }
    }
}

# guard ring cell from the kit's ring procedure, centred on its origin
proc ring {cell well width height} {
    if {$well eq "nwell"} {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    load $cell -silent
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $kind \
        {full_metal 1 viagt 100 viagb 100 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100}]
    save $cell
    load ota
}

set row_top 0.0

# A row of devices centred on one line, in a ring tied to its body net.
proc device_row {name well body entries gap} {
    global row_pins row_top
    set row_pins {}
    set half 0.0
    foreach entry $entries {
        lassign $entry kind device w
        set poly_gap [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
        set half [expr {max($half, $w / 2.0 + $poly_gap + 1.0)}]
    }
    set y [expr {$row_top + 1.5 + $half}]
    set x 0.0
    foreach entry $entries {
        set width [slot_width $entry]
        draw_entry $entry [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }
    set width [expr {$x - $gap + 2.4}]
    set height [expr {2 * $half + 1.2}]
    ring ring_$name $well $width $height
    place ring_$name [expr {($x - $gap) / 2.0}] $y
    set ring_top [expr {$y + $height / 2.0}]
    set ring_left [expr {($x - $gap) / 2.0 - $width / 2.0}]
    if {$well eq "nwell"} {
        rect nwell [expr {$ring_left - 0.5}] [expr {$y - $height / 2.0 - 0.5}] \
            [expr {$ring_left + $width + 0.5}] [expr {$ring_top + 0.5}]
    }
    via1_at [expr {$ring_left + 0.6}] $ring_top
    via2_at [expr {$ring_left + 0.6}] $ring_top
    pin $body [expr {$ring_left + 0.6}] $ring_top
    set row_top [expr {$ring_top + 0.6}]
}

# Routing channel above the last row: one metal2 trunk for each net of the row, each reached by
# straight vertical stubs. Stubs never cross another row, so they can't collide.
set channels {}
proc channel {} {
    global row_pins row_top channels
    set nets {}
    foreach pin $row_pins {
        set net [lindex $pin 0]
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort $nets]
    set track [expr {$row_top + 0.8}]
    set trunks {}
    foreach net $nets {
        set x1 1e9
        set x2 -1e9
        foreach pin $row_pins {
            lassign $pin pnet px py layer
            if {$pnet ne $net} {
                continue
            }
            set x1 [expr {min($x1, $px)}]
            set x2 [expr {max($x2, $px)}]
            if {$layer eq "metal3"} {
                rect metal3 [expr {$px - 0.2}] $py [expr {$px + 0.2}] [expr {$track + 0.2}]
            } else {
                rect metal4 [expr {$px - 0.4}] $py [expr {$px + 0.4}] [expr {$track + 0.4}]
                via3_at $px $track
            }
            via2_at $px $track
        }
        lappend trunks [list $net $track $x1 $x2]
        set track [expr {$track + 0.8}]
    }
    lappend channels $trunks
    set row_top [expr {$track + 0.4}]
}

# resistor row: straight 50 um segments, series runs joined by metal1 at alternate ends
#   each resistor: name, first net, last net, segments
proc resistor_row {name resistors} {
    global row_pins row_top
    set row_pins {}
    set length 50
    set pitch 2.0
    set cell res_high_po_w1_l$length
    generate $cell sky130_fd_pr__res_high_po_0p35 [list w 1 l $length nx 1 guard 0]
    set y [expr {$row_top + 2.5 + $length / 2.0 + 2.2}]
    set top [expr {$y + $length / 2.0 + 1.0}]
    set bottom [expr {$y - $length / 2.0 - 1.0}]
    set x 2.0
    foreach resistor $resistors {
        lassign $resistor label first last segments
        for {set k 0} {$k < $segments} {incr k} {
            set xs [expr {$x + $k * $pitch}]
            place $cell $xs $y
            if {$k < $segments - 1} {
                set end [expr {$k % 2 ? $top : $bottom}]
                rect metal1 [expr {$xs - 0.45}] [expr {$end - 0.4}] [expr {$xs + $pitch + 0.45}] [expr {$end + 0.4}]
            }
        }
        # The first net leaves from the top of the first segment. A run of one segment
        # takes its last net from the bottom, through a stub beside the body.
        via1_at $x $top
        via2_at $x $top
        pin $first $x $top
        set xl [expr {$x + ($segments - 1) * $pitch}]
        if {$segments % 2 == 0} {
            via1_at $xl $top
            via2_at $xl $top
            pin $last $xl $top
        } else {
            set xb [expr {$xl + $pitch / 2.0}]
            via1_at $xl $bottom
            rect metal2 [expr {$xl - 0.16}] [expr {$bottom - 0.16}] [expr {$xb + 0.2}] [expr {$bottom + 0.16}]
            via2_at $xb $bottom
            pin $last $xb $bottom
        }
        set x [expr {$x + $segments * $pitch + 0.5 * $pitch}]
    }
    set width [expr {$x + 1.0}]
    set height [expr {$length + 7.0}]
    ring ring_$name psub $width $height
    place ring_$name [expr {$x / 2.0}] $y
    set ring_top [expr {$y + $height / 2.0}]
    via1_at 0.6 $ring_top
    via2_at 0.6 $ring_top
    pin agnd 0.6 $ring_top
    set row_top [expr {$ring_top + 0.6}]
}

# MIM capacitor row: top plate by a metal4 stub, bottom plate by a metal3 stub
#   each capacitor: size, top plate net, bottom plate net
proc capacitor_row {name capacitors} {
    global row_pins row_top
    set row_pins {}
    set largest 0
    foreach cap $capacitors {
        set largest [expr {max($largest, [lindex $cap 0])}]
    }
    set y [expr {$row_top + 1.0 + $largest / 2.0 + 0.2}]
    set x 1.0
    foreach cap $capacitors {
        lassign $cap size top_net bottom_net
        set cell cap_mim_m3_1_$size
        generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
        set x [expr {$x + $size / 2.0}]
        place $cell $x $y
        pin $top_net [expr {$x - 2.0}] [expr {$y + $size / 2.0 - 1.0}] metal4
        pin $bottom_net [expr {$x + $size / 2.0 - 0.2}] [expr {$y + $size / 2.0 - 0.3}]
        set x [expr {$x + $size / 2.0 + 3.0}]
    }
    set row_top [expr {$y + $largest / 2.0 + 0.8}]
}

load ota

# nmos mirrors: the ibias reference in the middle, each p-side device mirrored by its n-side twin
set nfet sky130_fd_pr__nfet_01v8
device_row mirrors psub agnd [list \
    [list fet $nfet 2 2 1 agnd agnd agnd] \
    [list fet $nfet 2 2 1 gate_np ibias agnd] \
    [list fet $nfet 4 4 1 gate_np cm_ctrl agnd] \
    [list fet $nfet 4 2 1 tail ibias agnd] \
    [list fet $nfet 2 2 1 casc_p ibias agnd] \
    [list fet $nfet 4 2 1 bias_p ibias agnd] \
    [list fet $nfet 4 4 1 cm_ctrl cm_ctrl agnd] \
    [list fet $nfet 4 2 1 ibias ibias agnd] \
    [list fet $nfet 4 4 1 cm_dump cm_dump agnd] \
    [list fet $nfet 2 2 1 ab_p ibias agnd] \
    [list fet $nfet 2 2 1 cm_bias ibias agnd] \
    [list fet $nfet 4 2 1 tail ibias agnd] \
    [list fet $nfet 4 4 1 gate_nn cm_ctrl agnd] \
    [list fet $nfet 2 2 1 gate_nn ibias agnd] \
    [list fet $nfet 2 2 1 agnd agnd agnd] \
] 0.6
channel

# input pair: two diffusions, ABBAAB and its mirror BAABBA, a dummy beyond each
# Each diffusion ends in one Minp and one Minn finger, each with its drain outermost, so both
# devices share the edge stress and the outer drain junctions as well as the centroid.
set nlvt sky130_fd_pr__nfet_01v8_lvt
device_row pair psub agnd [list \
    [list fet $nlvt 10 1 1 agnd agnd agnd] \
    [list array $nlvt 10 1 {fold_p tail fold_n tail fold_p tail fold_n} {inp inn inn inp inp inn}] \
    [list array $nlvt 10 1 {fold_n tail fold_p tail fold_n tail fold_p} {inn inp inp inn inn inp}] \
    [list fet $nlvt 10 1 1 agnd agnd agnd] \
] 0.6
channel

# class-AB nmos: output devices outside, floating devices and their stack replicas inside
device_row class_ab_n psub agnd [list \
    [list fet $nlvt 5 0.5 1 agnd agnd agnd] \
    [list fet $nlvt 5 0.5 4 outp gate_np agnd] \
    [list fet $nlvt 2 0.5 1 gate_pp ab_n gate_np] \
    [list fet $nlvt 2 0.5 1 ab_n ab_n stack_n] \
    [list fet $nlvt 2.5 0.5 1 stack_n stack_n agnd] \
    [list fet $nlvt 2 0.5 1 gate_pn ab_n gate_nn] \
    [list fet $nlvt 5 0.5 4 outn gate_nn agnd] \
    [list fet $nlvt 5 0.5 1 agnd agnd agnd] \
] 0.6
channel

# pmos mirrors: fold sources as ABBA around the references
set pfet sky130_fd_pr__pfet_01v8
device_row mirrors_p nwell vdda [list \
    [list fet $pfet 10 2 1 vdda vdda vdda] \
    [list fet $pfet 10 2 1 fold_p bias_p vdda] \
    [list fet $pfet 10 2 1 fold_n bias_p vdda] \
    [list fet $pfet 5 2 1 ab_n bias_p vdda] \
    [list fet $pfet 10 2 1 bias_p bias_p vdda] \
    [list fet $pfet 1.5 2 1 casc_p casc_p vdda] \
    [list fet $pfet 10 2 1 fold_n bias_p vdda] \
    [list fet $pfet 10 2 1 fold_p bias_p vdda] \
    [list fet $pfet 10 2 2 cm_bias cm_bias vdda] \
    [list fet $pfet 10 2 6 cm_tail cm_bias vdda] \
    [list fet $pfet 4 2 1 trim_tail cm_bias vdda] \
    [list fet $pfet 10 2 1 vdda vdda vdda] \
] 0.6
channel

# pmos cascodes and class-AB pmos: the stack replica between the floating devices
set plvt sky130_fd_pr__pfet_01v8_lvt
device_row cascodes nwell vdda [list \
    [list fet $pfet 10 0.5 1 vdda vdda vdda] \
    [list fet $pfet 10 0.5 2 gate_pp casc_p fold_p] \
    [list fet $plvt 10 0.5 2 gate_np ab_p gate_pp] \
    [list fet $plvt 10 0.5 2 ab_p ab_p stack_p] \
    [list fet $plvt 10 0.5 2 gate_nn ab_p gate_pn] \
    [list fet $pfet 10 0.5 2 gate_pn casc_p fold_n] \
    [list fet $pfet 10 0.5 1 vdda vdda vdda] \
] 0.6
channel

# pmos outputs around the output replica
device_row outputs_p nwell vdda [list \
    [list fet $plvt 5 1 1 vdda vdda vdda] \
    [list fet $plvt 5 1 8 outp gate_pp vdda] \
    [list fet $plvt 5 1 1 stack_p stack_p vdda] \
    [list fet $plvt 5 1 8 outn gate_pn vdda] \
    [list fet $plvt 5 1 1 vdda vdda vdda] \
] 0.6
channel

# common-mode error pair: AABB and its mirror BBAA, drains inside, tail at every end
set cm_pair {cm_tail cm_ctrl cm_tail cm_dump cm_tail}
set cm_mirror {cm_tail cm_dump cm_tail cm_ctrl cm_tail}
device_row cm_pair nwell vdda [list \
    [list fet $plvt 10 0.5 1 vdda vdda vdda] \
    [list array $plvt 10 0.5 $cm_pair {cm_sense cm_sense vcm vcm}] \
    [list array $plvt 10 0.5 $cm_mirror {vcm vcm cm_sense cm_sense}] \
    [list fet $plvt 10 0.5 1 vdda vdda vdda] \
] 0.6
channel

# trim pair, drawn as the error pair
set trim_pair {trim_tail trim_ref trim_tail cm_trim trim_tail}
set trim_mirror {trim_tail cm_trim trim_tail trim_ref trim_tail}
device_row trim_pair nwell vdda [list \
    [list fet $plvt 10 2 1 vdda vdda vdda] \
    [list array $plvt 10 2 $trim_pair {cm_sense cm_sense vcm vcm}] \
    [list array $plvt 10 2 $trim_mirror {vcm vcm cm_sense cm_sense}] \
    [list fet $plvt 10 2 1 vdda vdda vdda] \
] 0.6
channel

# trim loads: AB and BA with the drains outermost, then the trim device
device_row trim_loads psub agnd [list \
    [list fet $nfet 2 10 1 agnd agnd agnd] \
    [list array $nfet 2 10 {trim_ref agnd cm_trim} {trim_ref trim_ref}] \
    [list array $nfet 2 10 {cm_trim agnd trim_ref} {trim_ref trim_ref}] \
    [list fet $nfet 2 10 1 agnd agnd agnd] \
    [list fet $nfet 4 2 1 cm_ctrl cm_trim agnd] \
] 0.6
channel

# resistors: the p side in one row, the n side mirrored in the next
resistor_row resistors_p {
    {dummy agnd agnd 1}
    {sense outp cm_sense 20}
    {miller outp comp_pp 1}
    {miller outp comp_np 1}
    {dummy agnd agnd 1}
}
channel
resistor_row resistors_n {
    {dummy agnd agnd 1}
    {sense outn cm_sense 20}
    {miller outn comp_pn 1}
    {miller outn comp_nn 1}
    {dummy agnd agnd 1}
}
channel

# Miller and sense capacitors, the n side mirrored above the p side
capacitor_row capacitors_p {{20 comp_pp gate_pp} {16 outp cm_sense} {20 comp_np gate_np}}
channel
capacitor_row capacitors_n {{20 comp_pn gate_pn} {16 outn cm_sense} {20 comp_nn gate_nn}}
channel
capacitor_row capacitors_trim {{28 cm_trim agnd}}
channel

# spines join the trunks of a net across channels, left of the rows
set spine_x -2.0
foreach net [lsort -unique [concat {*}[lmap trunks $channels {lmap trunk $trunks {lindex $trunk 0}}]]] {
    set tracks {}
    foreach trunks $channels {
        foreach trunk $trunks {
            if {[lindex $trunk 0] eq $net} {
                lappend tracks $trunk
            }
        }
    }
    if {[llength $tracks] > 1} {
        set y1 1e9
        set y2 -1e9
        foreach trunk $tracks {
            lassign $trunk tnet ty tx1 tx2
            set y1 [expr {min($y1, $ty)}]
            set y2 [expr {max($y2, $ty)}]
            rect metal2 [expr {$spine_x - 0.2}] [expr {$ty - 0.2}] [expr {$tx2 + 0.2}] [expr {$ty + 0.2}]
            via2_at $spine_x $ty
        }
        rect metal3 [expr {$spine_x - 0.2}] [expr {$y1 - 0.2}] [expr {$spine_x + 0.2}] [expr {$y2 + 0.2}]
        set where($net) [list metal3 $spine_x $y1]
        set spine_x [expr {$spine_x - 0.8}]
    } else {
        lassign [lindex $tracks 0] tnet ty tx1 tx2
        rect metal2 [expr {$tx1 - 0.2}] [expr {$ty - 0.2}] [expr {$tx2 + 0.2}] [expr {$ty + 0.2}]
        set where($net) [list metal2 $tx1 $ty]
    }
}

# labels on every net, ports in the schematic's order
set port_order {vdda agnd inp inn outp outn vcm ibias}
foreach net [lsort [array names where]] {
    lassign $where($net) layer x y
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $net c $layer
    set index [lsearch $port_order $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

save ota
gds write ota.gds
quit -noprompt
