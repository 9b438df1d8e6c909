# run by make core (magic -dnull -noconsole, with the kit's magicrc)

set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir
# a cell left from an earlier run would bring back its old instances
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
snap internal

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# via patches keep both metals long in y, so neighbours at a 0.48 um pitch stay apart
proc via1 {x y} {
    centred via1 $x $y 0.13 0.13
    centred m1 $x $y 0.13 0.18
    centred m2 $x $y 0.13 0.18
}

proc via1_on_strap {x y} {
    centred via1 $x $y 0.13 0.13
    centred m2 $x $y 0.13 0.18
}

proc via2 {x y} {
    centred via2 $x $y 0.14 0.14
    centred m2 $x $y 0.14 0.19
    centred m3 $x $y 0.19 0.165
}

proc via3 {x y} {
    centred via3 $x $y 0.16 0.16
    centred m3 $x $y 0.21 0.16
    centred m4 $x $y 0.165 0.165
}

# channel
# a net has a met3 track in the lower part of the channel for the n row and one in the upper
# part for the p row; the met2 stubs of a row reach only their own part, so they never cross
set track_pitch 0.8
set track_half 0.2

proc channel {lower upper} {
    global track lower_nets upper_nets channel_top track_pitch
    array unset track
    set lower_nets $lower
    set upper_nets $upper
    set index 0
    foreach net $lower {
        set track(lower,$net) [expr {0.6 + $index * $track_pitch}]
        incr index
    }
    foreach net $upper {
        set track(upper,$net) [expr {0.6 + $index * $track_pitch}]
        incr index
    }
    set channel_top [expr {0.2 + $index * $track_pitch + 0.2}]
}

set stubs {}
proc stub {part x y net} {
    global track stubs
    if {![info exists track($part,$net)]} { error "no $part track for $net" }
    lappend stubs [list $x $y $part $net]
}

proc draw_stubs {} {
    global stubs track
    foreach item $stubs {
        lassign $item x y part net
        set ty $track($part,$net)
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        via2 $x $ty
    }
}

# a track runs only between its own stubs, joins and port end, to keep the tap nodes light
proc draw_tracks {extra} {
    global track track_half stubs
    foreach {key x} $extra { lappend reach($key) $x }
    foreach item $stubs {
        lassign $item x y part net
        lappend reach($part,$net) $x
    }
    foreach key [array names reach] {
        set xs [lsort -real $reach($key)]
        set y $track($key)
        set right [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $track_half}] \
            [expr {$right + 0.25}] [expr {$y + $track_half}]
    }
}

# tie a net's two tracks with a met4 column
proc join_tracks {net x} {
    global track
    set y1 $track(lower,$net)
    set y2 $track(upper,$net)
    via3 $x $y1
    via3 $x $y2
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc label_port {net x part} {
    global track track_half
    set y $track($part,$net)
    box values [um $x] [um [expr {$y - $track_half}]] [um [expr {$x + 0.4}]] [um [expr {$y + $track_half}]]
    label $net c m3
    port make
}

# mosfets
# both poly contacts are drawn, so every device is symmetric about its origin; gate pads are
# joined by met1 strips and a bar left of the ring, and the ring's far side carries the body
array set generator {
    nfet sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt
}

proc place_cell {name x_ll y_ll} {
    select cell $name
    move to [um $x_ll] [um $y_ll]
    select clear
}

proc cell_size {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# side is lower (row below the channel, stubs up) or upper (row above, stubs down)
proc mos {name kind w l nf m nets side} {
    global generator cursor row_face
    lassign $nets drain gate source body

    # finger pitch and ring size repeat the generator's own arithmetic; with several fingers
    # under 0.185 um it draws each half gate as 0.095 um
    set ptype [string match p* $kind]
    set g2p [expr {$ptype ? 0.32 : 0.275}]
    set he [expr {($nf > 1 && $l < 0.185) ? 0.095 : $l / 2.0}]
    set dx [expr {2.0 * ($he + 0.145)}]
    set fw [expr {max(2.0 * ($he + 0.29), $l)}]
    set fh [expr {2.0 * ($w / 2.0 + $g2p + 0.165)}]
    set dy [expr {$fh + 0.21}]
    set corex [expr {($nf - 1) * $dx + $fw}]
    set corey [expr {($m - 1) * $dy + $fh}]
    set gx [expr {$corex + 0.68 + 0.17}]
    set gy [expr {$corey + 0.69}]
    set s [expr {$side eq "lower" ? 1 : -1}]
    set far [expr {$side eq "lower" ? "viagb" : "viagt"}]

    box values 0 0 0 0
    magic::gencell sky130::$generator($kind) $name w $w l $l nf $nf m $m guard 1 \
        topc 1 botc 1 viagate 100 $far 100
    lassign [cell_size $name] size_x size_y
    set ring_left [expr {$cursor + 1.665}]
    set cx [expr {$ring_left + $gx / 2.0}]
    set cy [expr {$row_face - $s * $gy / 2.0}]
    place_cell $name [expr {$cx - $size_x / 2.0}] [expr {$cy - $size_y / 2.0}]
    set cursor [expr {$cx + $gx / 2.0 + 0.265}]

    # gate
    set bar_x [expr {$ring_left - 0.515}]
    set x_last [expr {$cx + ($nf - 1) * $dx / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + $g2p}]
    set y_low 1e9
    set y_high -1e9
    for {set row 0} {$row < $m} {incr row} {
        set yr [expr {$cy + ($row - ($m - 1) / 2.0) * $dy}]
        foreach y [list [expr {$yr + $pad}] [expr {$yr - $pad}]] {
            rect m1 [expr {$bar_x - 0.13}] [expr {$y - 0.115}] $x_last [expr {$y + 0.115}]
            set y_low [expr {min($y_low, $y - 0.115)}]
            set y_high [expr {max($y_high, $y + 0.115)}]
        }
    }
    rect m1 [expr {$bar_x - 0.13}] $y_low [expr {$bar_x + 0.13}] $y_high
    set y_gate [expr {$s > 0 ? $y_high - 0.115 : $y_low + 0.115}]
    via1 $bar_x $y_gate
    stub $side $bar_x $y_gate $gate

    # drains and sources
    set y_via [expr {max(0.0, $w / 2.0 - 0.18)}]
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$cx + ($column - $nf / 2.0) * $dx}]
        set net [expr {$column % 2 == 0 ? $drain : $source}]
        set y_far 1e9
        for {set row 0} {$row < $m} {incr row} {
            set yr [expr {$cy + ($row - ($m - 1) / 2.0) * $dy}]
            set yv [expr {$yr + $s * $y_via}]
            via1 $x $yv
            if {$s > 0} { set y_far [expr {min($y_far, $yv)}] } else { set y_far [expr {$y_far == 1e9 ? $yv : max($y_far, $yv)}] }
        }
        stub $side $x $y_far $net
    }

    # body, from the ring's far side
    set body_x [expr {$ring_left - 1.0}]
    set y_ring [expr {$cy - $s * $gy / 2.0}]
    rect m1 [expr {$body_x - 0.13}] [expr {$y_ring - 0.115}] [expr {$ring_left + 0.2}] [expr {$y_ring + 0.115}]
    via1 $body_x $y_ring
    stub $side $body_x $y_ring $body
}

proc new_block {name} {
    global stubs current_block mim_drops
    set current_block $name
    set stubs {}
    set mim_drops {}
    load $name
}

proc finish_block {name} {
    global block_box
    select top cell
    set block_box($name) [box values]
    writeall force
}

# mim capacitors sit over the p row; each plate drops to its track on met4
proc mim {name w l x_ll y_ll top bottom} {
    global track mim_drops
    box values 0 0 0 0
    # the generator stops at 30 um a side by default; the string's capacitors are larger
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax 40 lmax 40
    place_cell $name $x_ll $y_ll
    set cx [expr {$x_ll + ($w + 1.86) / 2.0}]
    set top_x [expr {$cx - 0.73}]
    set bottom_x [expr {$cx + $w / 2.0 + 0.67}]
    foreach {x net y_from} [list $top_x $top [expr {$y_ll + 1.0}] $bottom_x $bottom [expr {$y_ll + 0.6}]] {
        set y $track(upper,$net)
        via3 $x $y
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_from
        lappend mim_drops $x upper,$net
    }
    return [expr {$x_ll + $w + 1.86}]
}

# a join stands at the net's leftmost stub, moved right past other joins and the mim drops;
# ports are labelled at the left end of their track (x = 0) or at the right end (x_end)
proc finish_channel {x_end left_ports {right_ports {}}} {
    global track lower_nets upper_nets stubs mim_drops port_track current_block block_end
    set taken [dict keys $mim_drops]
    set extra {}
    foreach {x key} $mim_drops { lappend extra $key $x }
    foreach net [lmap net $lower_nets { expr {$net in $upper_nets ? $net : [continue]} }] {
        set x 1e9
        foreach item $stubs {
            if {[lindex $item 3] eq $net} { set x [expr {min($x, [lindex $item 0])}] }
        }
        for {set step 0} {$step < 2000} {incr step} {
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < 0.75} { set clear 0 }
            }
            if {$clear} break
            set x [expr {$x + 0.1}]
        }
        if {!$clear} { error "no room for the join of $net" }
        lappend taken $x
        join_tracks $net $x
        lappend extra lower,$net $x upper,$net $x
    }
    draw_stubs
    foreach {ports x} [list $left_ports 0.0 $right_ports $x_end] {
        foreach net $ports {
            set part [expr {[info exists track(lower,$net)] ? "lower" : "upper"}]
            lappend extra $part,$net $x
            label_port $net [expr {$x == 0.0 ? 0.0 : $x - 0.4}] $part
            set port_track($current_block,$net) $track($part,$net)
        }
    }
    draw_tracks $extra
    set block_end($current_block) $x_end
}

# assist_comp
new_block assist_comp
# quiet tracks (vss, vina) between o2 and d2, which carry the decision
channel {d2 vss o2 ocl apson ob cmp aps_g boostg} \
        {ib_ast vtg vss tail boostg o2 vina d2 inp inn ob aps_g cmp apson vout}

set row_face -0.6
set cursor 2.0
mos xmd2a nlvt 1 2 1 1 {d2 d2 vss vss} lower
mos xmn2a nlvt 1 2 1 1 {o2 d2 vss vss} lower
mos xmn2b nlvt 1 2 1 1 {o2 d2 vss vss} lower
mos xmd2b nlvt 1 2 1 1 {d2 d2 vss vss} lower
mos xmcl1 nlvt 0.42 2 1 1 {o2 o2 ocl vss} lower
mos xmb1n nlvt 1.5 0.15 1 1 {ob o2 vss vss} lower
mos xmcl2 nfet 0.42 0.15 1 1 {ocl apson vss vss} lower
mos xmb2n nfet 0.75 0.15 1 1 {cmp ob vss vss} lower
mos xman nfet 0.42 0.15 1 1 {apson aps_g vss vss} lower
mos xmbgn nfet 0.42 0.15 1 1 {boostg apson vss vss} lower
set lower_end $cursor

set row_face [expr {$channel_top + 0.6}]
set cursor 2.0
# pair and clamp first, over the mirror, so that o2 and d2 stay short
mos xdummy0 plvt 5 1 1 1 {vina vina vina vina} upper
mos xmin_pa plvt 5 1 1 1 {o2 inp tail vina} upper
mos xmin_na plvt 5 1 1 1 {d2 inn tail vina} upper
mos xmin_nb plvt 5 1 1 1 {d2 inn tail vina} upper
mos xmin_pb plvt 5 1 1 1 {o2 inp tail vina} upper
mos xdummy1 plvt 5 1 1 1 {vina vina vina vina} upper
mos xmclamp plvt 1 0.5 1 1 {d2 d2 o2 o2} upper
mos xmts plvt 4 0.5 1 1 {tail ib_ast vina vina} upper
mos xmtd0 plvt 4 0.5 1 1 {tail vtg vina vina} upper
mos xmtd1 plvt 4 0.5 1 1 {tail vtg vina vina} upper
mos xmtd2 plvt 4 0.5 1 1 {tail vtg vina vina} upper
mos xmtd3 plvt 4 0.5 1 1 {tail vtg vina vina} upper
mos xmtb plvt 0.42 1 1 1 {tail boostg vina vina} upper
mos xmbias plvt 4 0.5 1 1 {ib_ast ib_ast vina vina} upper
mos xmrc plvt 0.42 4 1 1 {vtg vss ib_ast vina} upper
mos xmpr plvt 4 0.5 1 1 {ob ib_ast vina vina} upper
mos xmpb plvt 0.42 1 1 1 {ob aps_g vina vina} upper
mos xmb2p pfet 1.5 0.15 1 1 {cmp ob vina vina} upper
mos xmai pfet 0.42 0.15 1 1 {apson aps_g vina vina} upper
mos xmbgp pfet 0.42 8 1 1 {boostg vss vina vina} upper
set upper_end $cursor

set mim_y [expr {$row_face + 9.0}]
set x [mim xcp 9.85 9.85 4.0 $mim_y vout vtg]
mim xcbg 7 7 [expr {$x + 4.0}] $mim_y boostg vss

finish_channel [expr {max($lower_end, $upper_end) + 1.0}] {vina vss inn vout ib_ast aps_g cmp} {inp}
finish_block assist_comp

# assist_driver
new_block assist_driver
channel {vss testb test gateb en g1 arm g2 set cmp fire_enb fire_en nf f1 fi aps_g cmpb flag} \
        {vina vin testb test gateb en arm s1 cmp set l1 fire_enb fire_en l2 nf fi aps_g cmpb flag vout xa vgl}

set row_face -0.6
set cursor 2.0
mos xmtn nfet 0.42 0.15 1 1 {testb test vss vss} lower
mos xmg1n nfet 0.84 0.15 1 1 {gateb en g1 vss} lower
mos xmg2n nfet 0.84 0.15 1 1 {g1 arm g2 vss} lower
mos xmg3n nfet 0.84 0.15 1 1 {g2 testb vss vss} lower
mos xms1n nfet 0.42 0.15 1 1 {set cmp vss vss} lower
mos xms2n nfet 0.42 0.15 1 1 {set gateb vss vss} lower
mos xml1n nfet 0.42 0.15 1 1 {fire_enb set vss vss} lower
mos xml2n nfet 0.42 0.15 1 1 {fire_enb fire_en vss vss} lower
mos xml3n nfet 0.42 0.15 1 1 {fire_en gateb vss vss} lower
mos xml4n nfet 0.42 0.15 1 1 {fire_en fire_enb vss vss} lower
mos xmf1n nfet 2 0.15 1 1 {nf cmp f1 vss} lower
mos xmf2n nfet 2 0.15 1 1 {f1 fire_en vss vss} lower
mos xmf3n nfet 4 0.15 1 1 {fi nf vss vss} lower
mos xmf4n nfet 4 0.15 8 1 {aps_g fi vss vss} lower
mos xmfl1n nfet 0.42 0.15 1 1 {cmpb cmp vss vss} lower
mos xmfl2n nfet 1 0.15 1 1 {flag cmpb vss vss} lower
set lower_end $cursor

set row_face [expr {$channel_top + 0.6}]
set cursor 2.0
mos xmtp pfet 0.84 0.15 1 1 {testb test vina vina} upper
mos xmg1p pfet 0.84 0.15 1 1 {gateb en vina vina} upper
mos xmg2p pfet 0.84 0.15 1 1 {gateb arm vina vina} upper
mos xmg3p pfet 0.84 0.15 1 1 {gateb testb vina vina} upper
mos xms1p pfet 1.68 0.15 1 1 {s1 cmp vina vina} upper
mos xms2p pfet 1.68 0.15 1 1 {set gateb s1 vina} upper
mos xml1p pfet 1.68 0.15 1 1 {l1 set vina vina} upper
mos xml2p pfet 1.68 0.15 1 1 {fire_enb fire_en l1 vina} upper
mos xml3p pfet 1.68 0.15 1 1 {l2 gateb vina vina} upper
mos xml4p pfet 1.68 0.15 1 1 {fire_en fire_enb l2 vina} upper
mos xmf1p pfet 1 0.15 1 1 {nf cmp vina vina} upper
mos xmf2p pfet 1 0.15 1 1 {nf fire_en vina vina} upper
mos xmf3p pfet 6 0.15 1 1 {fi nf vina vina} upper
mos xmf4p pfet 4 0.15 16 1 {aps_g fi vina vina} upper
mos xmfl1p pfet 0.84 0.15 1 1 {cmpb cmp vina vina} upper
mos xmfl2p pfet 2 0.15 1 1 {flag cmpb vina vina} upper
# the twelve 100 um switches are drawn as 6 rows of 40 fingers, and the cascode's 948 fingers
# as two blocks of 6 rows of 79, so that no p diffusion lies 15 um or more from its ring
mos xmsw pfet 5 0.15 40 6 {vout aps_g xa vin} upper
mos xmcas0 pfet 2 0.5 79 6 {xa vgl vin vin} upper
mos xmcas1 pfet 2 0.5 79 6 {xa vgl vin vin} upper
set upper_end $cursor

finish_channel [expr {max($lower_end, $upper_end) + 1.0}] {vina vin vss cmp en test arm vgl vout flag aps_g}
finish_block assist_driver

# ladder
# the string is one row of res_high_po segments with a dummy at each end, bottoms in line
# above the channel; junctions alternate between the bottom and top heads
proc resistor {name w l} {
    global cursor row_face
    set kind [expr {$w < 1 ? "0p35" : "1p41"}]
    set half [expr {$w < 1 ? 0.635 : 0.905}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name l $l guard 0
    set cx [expr {$cursor + $half}]
    lassign [cell_size $name] size_x size_y
    set size_y_drawn [expr {$l + 4.56}]
    place_cell $name [expr {$cx - $size_x / 2.0}] [expr {$row_face - ($size_y - $size_y_drawn) / 2.0}]
    # segments stand 0.9 um apart, so that no implant of one cell meets another's; abutted,
    # Magic merged them only where the string was the top cell
    set cursor [expr {$cx + $half + 0.9}]
    return [list $cx [expr {$row_face + 0.38}] [expr {$row_face + $l + 4.56 - 0.38}]]
}

proc string_join {left right node stubbed at_top} {
    lassign $left x1 b1 t1
    lassign $right x2 b2 t2
    set mid [expr {($x1 + $x2) / 2.0}]
    if {$at_top} {
        set y [expr {max($t1, $t2)}]
        via1 $x1 $t1
        via1 $x2 $t2
        rect m2 [expr {$x1 - 0.13}] $t1 [expr {$x1 + 0.13}] [expr {$y + 0.13}]
        rect m2 [expr {$x2 - 0.13}] $t2 [expr {$x2 + 0.13}] [expr {$y + 0.13}]
        rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    } else {
        set y $b1
        rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {$stubbed} { via1_on_strap $mid $y }
    }
    if {$stubbed} { stub upper $mid $y $node }
}

new_block ladder
set tree_nets {trim0 trim1 trim2 trim3 trim4 trim0b trim1b trim2b trim3b trim4b}
for {set k 0} {$k < 32} {incr k} { lappend tree_nets t$k }
for {set k 0} {$k < 16} {incr k} { lappend tree_nets s0_$k }
for {set k 0} {$k < 8} {incr k} { lappend tree_nets s1_$k }
for {set k 0} {$k < 4} {incr k} { lappend tree_nets s2_$k }
for {set k 0} {$k < 2} {incr k} { lappend tree_nets s3_$k }
lappend tree_nets tap_ast
channel [concat vss $tree_nets] [concat vin vss vout tap_hi tap_lo $tree_nets]

# trim inverters, then the tree from its output down to the taps, so that tap_ast sits at the
# left end by its port and the capacitors, and each tap's gate stands nearest the string
set gates {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend gates [list i$bit trim${bit}b trim$bit vin vss trim$bit trim$bit]
}
set index 0
for {set level 0} {$level < 5} {incr level} {
    set inputs [expr {32 >> $level}]
    set level_gates($level) {}
    for {set k 0} {$k < $inputs} {incr k} {
        set from [expr {$level == 0 ? "t$k" : "s[expr {$level - 1}]_$k"}]
        set to [expr {$level == 4 ? "tap_ast" : "s${level}_[expr {$k / 2}]"}]
        if {$k % 2 == 0} {
            lappend level_gates($level) [list t$index $from trim${level}b $to "" trim$level $to]
        } else {
            lappend level_gates($level) [list t$index $from trim$level $to "" trim${level}b $to]
        }
        incr index
    }
}
for {set level 4} {$level >= 0} {incr level -1} {
    set gates [concat $gates $level_gates($level)]
}

set row_face -0.6
set cursor 2.0
foreach gate $gates {
    lassign $gate name drain ngate nsource - - -
    if {[string match i* $name]} {
        mos xin[string range $name 1 end] nfet 0.42 0.15 1 1 [list $drain $ngate vss vss] lower
    } else {
        mos xtn[string range $name 1 end] nfet 0.42 0.15 1 1 [list $drain $ngate $nsource vss] lower
    }
}
set lower_end $cursor

set row_face [expr {$channel_top + 0.6}]
set cursor 2.0
foreach gate $gates {
    lassign $gate name drain - - - pgate psource
    if {[string match i* $name]} {
        mos xip[string range $name 1 end] pfet 0.84 0.15 1 1 [list $drain $pgate vin vin] upper
    } else {
        mos xtp[string range $name 1 end] pfet 0.42 0.15 1 1 [list $drain $pgate $psource vin] upper
    }
}
set tree_end $cursor

# string, from vss up to vout
set segments {}
for {set k 0} {$k < 6} {incr k} { lappend segments [list xrbot$k 0.35 98.710] }
lappend segments {xrdz0 0.35 9.083} {xrgap0 0.35 7.320}
set lengths {2.200 2.209 2.218 2.226 2.235 2.244 2.253 2.262 2.271 2.280 2.289 2.298 2.307 2.316 2.326
    2.335 2.344 2.353 2.363 2.372 2.381 2.391 2.400 2.410 2.419 2.429 2.439 2.448 2.458 2.468 2.477}
for {set k 0} {$k < 31} {incr k} { lappend segments [list xrt$k 1.41 [lindex $lengths $k]] }
for {set k 0} {$k < 6} {incr k} { lappend segments [list xrtop$k 0.35 93.078] }
set nodes {vss bot1 bot2 bot3 bot4 bot5 tap_hi tap_lo}
for {set k 0} {$k < 32} {incr k} { lappend nodes t$k }
lappend nodes top1 top2 top3 top4 top5 vout
set stubbed_nodes [concat vss tap_hi tap_lo [lrange $nodes 8 39] vout]

set cursor [expr {$tree_end + 3.0}]
set dummy_left [resistor xrdummy0 0.35 98.710]
set heads {}
foreach segment $segments {
    lassign $segment name w l
    lappend heads [resistor $name $w $l]
}
set dummy_right [resistor xrdummy1 0.35 93.078]
set string_end $cursor

foreach dummy [list $dummy_left $dummy_right] {
    lassign $dummy x b t
    via1 $x $b
    via1 $x $t
    rect m2 [expr {$x - 0.13}] $b [expr {$x + 0.13}] $t
    stub upper $x $b vss
}
lassign [lindex $heads 0] x b t
via1 $x $b
stub upper $x $b vss
for {set k 1} {$k < 45} {incr k} {
    set node [lindex $nodes $k]
    string_join [lindex $heads [expr {$k - 1}]] [lindex $heads $k] $node \
        [expr {$node in $stubbed_nodes}] [expr {$k % 2}]
}
lassign [lindex $heads 44] x b t
via1 $x $t
stub upper $x $t vout

# compensation and divider capacitors over the p row
set mim_y [expr {$row_face + 8.0}]
set x [mim xcast_hi 15.58 15.58 4.0 $mim_y vout tap_ast]
set x [mim xcast_lo 14.2 14.2 [expr {$x + 4.0}] $mim_y tap_ast vss]
set x [mim xctop 36.2 36.2 [expr {$x + 4.0}] $mim_y vout t16]
mim xcbot 31.6 31.6 [expr {$x + 4.0}] $mim_y t16 vss

finish_channel [expr {max($lower_end, $string_end) + 1.0}] {vin vss vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast}
finish_block ladder

# assist_core
# the blocks stand side by side on one baseline; each port track is carried out of its block
# on met3 to a met4 column in the gap beside it, which drops to a bus below the blocks
new_block assist_core
set core_ports {vin vina vss vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag}
set bus_nets [concat $core_ports tap_ast aps_g cmp]
array set connection {
    assist_driver,left {vina vina vin vin vss vss cmp cmp en en test test arm arm vgl vgl vout vout
                        flag flag aps_g aps_g}
    assist_driver,right {}
    assist_comp,left {vina vina vss vss inn vref_ss vout vout ib_ast ib_ast aps_g aps_g cmp cmp}
    assist_comp,right {inp tap_ast}
    ladder,left {vin vin vss vss vout vout trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0
                 tap_hi tap_hi tap_lo tap_lo tap_ast tap_ast}
    ladder,right {}
}

set bottom 0
foreach block {ladder assist_comp assist_driver} {
    set bottom [expr {min($bottom, [lindex $block_box($block) 1] * 0.005)}]
}
set bus_top [expr {$bottom - 2.0}]
set index 0
foreach net $bus_nets {
    set bus_y($net) [expr {$bus_top - $index * $track_pitch}]
    set bus_left($net) 1e9
    set bus_right($net) -1e9
    incr index
}

proc drop {column y_port net edge} {
    global bus_y bus_left bus_right track_half
    rect m3 [expr {min($column, $edge) - 0.21}] [expr {$y_port - $track_half}] \
        [expr {max($column, $edge) + 0.21}] [expr {$y_port + $track_half}]
    via3 $column $y_port
    via3 $column $bus_y($net)
    rect m4 [expr {$column - 0.15}] $bus_y($net) [expr {$column + 0.15}] $y_port
    set bus_left($net) [expr {min($bus_left($net), $column)}]
    set bus_right($net) [expr {max($bus_right($net), $column)}]
}

set x 0.0
foreach {block instance} {assist_driver xdriver assist_comp xcomp ladder xladder} {
    set column [expr {$x + 1.0}]
    set origin [expr {$column + [llength $connection($block,left)] / 2 * $track_pitch + 1.0}]
    box values 0 0 0 0
    getcell $block
    identify $instance
    select cell $instance
    lassign $block_box($block) x1 y1 x2 y2
    move to [um [expr {$origin + $x1 * 0.005}]] [um [expr {$y1 * 0.005}]]
    select clear
    foreach {pin net} $connection($block,left) {
        drop $column $port_track($block,$pin) $net $origin
        set column [expr {$column + $track_pitch}]
    }
    set edge [expr {$origin + $block_end($block)}]
    set x [expr {max($origin + $x2 * 0.005, $edge)}]
    set column [expr {$x + 1.0}]
    foreach {pin net} $connection($block,right) {
        drop $column $port_track($block,$pin) $net $edge
        set column [expr {$column + $track_pitch}]
        set x $column
    }
}

foreach net $bus_nets {
    set left [expr {$net in $core_ports ? 0.0 : $bus_left($net) - 0.21}]
    set y $bus_y($net)
    rect m3 $left [expr {$y - $track_half}] [expr {$bus_right($net) + 0.21}] [expr {$y + $track_half}]
}
foreach net $core_ports {
    set y $bus_y($net)
    box values [um 0] [um [expr {$y - $track_half}]] [um 0.4] [um [expr {$y + $track_half}]]
    label $net c m3
    port make
}
finish_block assist_core
quit -noprompt
