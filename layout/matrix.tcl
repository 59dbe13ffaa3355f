# device sizes, as in the adder schematic (W is the total width of all fingers)
set pair_w 80
set pair_l 0.75
set pair_nf 8
set tail_w 21
set tail_l 3
set tail_nf 3
set cascode_w 20
set cascode_l 0.5
set cascode_nf 2
set diode_w 4.67
set diode_l 3
set diode_nf 1
set rdeg_w 2
set rdeg_l 21
set load_w 11.3
set load_l 70.63
set cap_w 10
set cap_l 10

# read lines taken by each adder's lanes, as wired in the matrix netlist
set taps {
    {r0p r0n r1p r1n r2p r2n r3p r3n}
    {r0p r0n r2n r2p vcm vcm vcm vcm}
    {r3p r3n r1n r1p vcm vcm vcm vcm}
    {r0p r0n r1n r1p r2p r2n r3n r3p}
}
set outputs {{x0p x0n} {x1rp x1rn} {x1ip x1in} {x2p x2n}}
set band_order {vss p vss vcm vss n vss}
set ports {ib0 ib1 ib2 ib3 vcm r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n x1rp x1rn x1ip x1in x2p x2n vdd vss}

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain *.mag] {file delete $old}
drc off
snap internal

# drawing helpers, in um
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# each via gets square pads on both metals, for the enclosure on two adjacent edges
proc via {type x y} {
    lassign [dict get {via1 {0.13 metal1 0.16 metal2 0.16} via2 {0.14 metal2 0.19 metal3 0.2}
        via3 {0.16 metal3 0.2 metal4 0.2}} $type] h lower hl upper hu
    rect $lower [expr {$x - $hl}] [expr {$y - $hl}] [expr {$x + $hl}] [expr {$y + $hl}]
    rect $upper [expr {$x - $hu}] [expr {$y - $hu}] [expr {$x + $hu}] [expr {$y + $hu}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# device cells from the kit's generators, drawn about their origin
proc device {cell kind params} {
    load $cell
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell
}

set half_nf [expr {$pair_nf / 2}]
set pair_fw [expr {double($pair_w) / $pair_nf}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set cascode_fw [expr {double($cascode_w) / $cascode_nf}]
set diode_fw [expr {double($diode_w) / $diode_nf}]

device pair_half sky130_fd_pr__nfet_01v8_lvt [list w $pair_fw l $pair_l nf $half_nf guard 0]
device pair_dummy sky130_fd_pr__nfet_01v8_lvt [list w $pair_fw l $pair_l nf 1 guard 0]
device tail sky130_fd_pr__nfet_01v8 [list w $tail_fw l $tail_l nf $tail_nf guard 0]
device cascode sky130_fd_pr__nfet_01v8 [list w $cascode_fw l $cascode_l nf $cascode_nf guard 0]
device diode sky130_fd_pr__nfet_01v8 [list w $diode_fw l $diode_l nf $diode_nf guard 0]
device rdeg sky130_fd_pr__res_high_po_5p73 [list w $rdeg_w l $rdeg_l guard 0]
device rload sky130_fd_pr__res_high_po_5p73 [list w $load_w l $load_l guard 0]
device cmim sky130_fd_pr__cap_mim_m3_1 [list w $cap_w l $cap_l]

# finger geometry of the generators, with contacts 0.17 wide and 0.06 from the gate
proc pitch {l} {return [expr {$l + 0.29}]}
proc half_width {nf l} {return [expr {$nf * [pitch $l] / 2.0 + 0.145}]}

proc strips {xc nf l} {
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$xc + ($i - $nf / 2.0) * [pitch $l]}]
    }
    return $xs
}

# gate vias sit a little outside the pad row, clear of the diffusion contacts
proc gate_y {yc fw side} {return [expr {$yc + $side * ($fw / 2.0 + 0.305)}]}

# strap the gate contacts on one side (1 top, -1 bottom) and drop vias to a track there
proc gate_strap {xc yc nf fw l side {vias 1}} {
    set xs [strips $xc $nf $l]
    set pad [expr {$l / 2.0 - 0.02}]
    set x1 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0 - $pad}]
    set x2 [expr {([lindex $xs end-1] + [lindex $xs end]) / 2.0 + $pad}]
    set y1 [expr {$yc + $side * ($fw / 2.0 + 0.16)}]
    set y2 [expr {$yc + $side * ($fw / 2.0 + 0.39)}]
    rect metal1 $x1 $y1 $x2 $y2
    set yv [gate_y $yc $fw $side]
    if {$vias} {
        for {set i 0} {$i < $nf} {incr i} {
            via via1 [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}] $yv
        }
    }
    return $yv
}

# vias from the even or odd diffusion strips to a track
proc strip_vias {xc nf l y parity} {
    set i 0
    foreach x [strips $xc $nf $l] {
        if {$i % 2 == $parity} {via via1 $x $y}
        incr i
    }
}

# a dummy: both strips and the gate joined on metal1, reaching out to x_to
proc dummy_tie {xc yc fw l x_to} {
    set xs [strips $xc 1 $l]
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * ($fw / 2.0 - 0.3)}]
        set y2 [expr {$yc + $side * ($fw / 2.0 + 0.39)}]
        rect metal1 [expr {min([lindex $xs 0] - 0.115, $x_to)}] $y1 [expr {max([lindex $xs 1] + 0.115, $x_to)}] $y2
    }
}

# p+ tap ring on its contact line, with metal1 over it
proc ring {x1 y1 x2 y2} {
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset \
        {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub full_metal 1}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
}

# the adder: one column of four lanes, trunks on metal3 to its right
set gap 0.8
set w_dummy [half_width 1 $pair_l]
set w_half [half_width $half_nf $pair_l]
set w_tail [half_width $tail_nf $tail_l]
set w_cascode [half_width $cascode_nf $cascode_l]
set w_diode [half_width $diode_nf $diode_l]
set quad_width [expr {4 * $w_dummy + 4 * $w_half + 3 * $gap}]
set tail_width [expr {4 * $w_tail + 2 * $gap}]
set cascode_width [expr {4 * $w_cascode + 2 * $gap}]
set ring_clear 0.9
set core_width [expr {max($quad_width + 2 * $ring_clear, max($tail_width, $cascode_width))}]
set rdeg_x [expr {$rdeg_w / 2.0 + 0.5}]
set core_x [expr {$rdeg_w + 2.0 + $core_width / 2.0}]
set core_right [expr {$core_x + $core_width / 2.0}]
set trunk_pitch 1.0

# gate trunks between shields, then the lane and column nets
set trunk_names {shield0 ga shield1 gb shield2 sa sb da db ib vss vdd outn outp}
set x [expr {$core_right + 1.5}]
foreach name $trunk_names {
    set tx($name) $x
    set x [expr {$x + $trunk_pitch}]
}
set load_x [expr {$x + 1.0 + $load_w / 2.0}]
set column_width [expr {$load_x + $load_w + 2.5 + $load_w / 2.0}]

# heights of one lane, from the bottom of its tail row
proc extent {fw} {return [expr {$fw / 2.0 + 0.44}]}
set row_pitch [expr {$pair_fw + 2.0}]
set y_tail [extent $tail_fw]
set y_lower [expr {$y_tail + [extent $tail_fw] + 2 * $ring_clear + [extent $pair_fw]}]
set y_upper [expr {$y_lower + $row_pitch}]
set y_cascode [expr {$y_upper + [extent $pair_fw] + 2 * $ring_clear + [extent $cascode_fw]}]
set band_pitch 1.6
set y_band [expr {$y_cascode + [extent $cascode_fw] + 1.2}]
set band_top [expr {$y_band + ([llength $band_order] - 1) * $band_pitch + 0.5}]
set lane_height [expr {$band_top + 0.8}]

# tracks inside a row, as offsets from its centre
proc offsets {fw n} {
    set span [expr {$fw / 2.0 - 0.6}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$n == 1 ? 0 : $span - 2.0 * $span * $i / ($n - 1)}]
    }
    return $out
}

load adder
set bottom_height [expr {max($cap_l + 3.0, $diode_fw + 3.0)}]
set lanes_bottom [expr {$bottom_height + 1.0}]
set column_top [expr {$lanes_bottom + 4 * $lane_height}]

for {set k 0} {$k < 4} {incr k} {
    set y0 [expr {$lanes_bottom + (3 - $k) * $lane_height}]
    set yt [expr {$y0 + $y_tail}]
    set yl [expr {$y0 + $y_lower}]
    set yu [expr {$y0 + $y_upper}]
    set yk [expr {$y0 + $y_cascode}]
    set yq [expr {($yl + $yu) / 2.0}]

    # quad rows: dummy, A, B, dummy above; dummy, B, A, dummy below
    set xs {}
    set x [expr {$core_x - $quad_width / 2.0}]
    foreach w [list $w_dummy $w_half $w_half $w_dummy] {
        lappend xs [expr {$x + $w}]
        set x [expr {$x + 2 * $w + $gap}]
    }
    lassign $xs xd1 xh1 xh2 xd2
    set ring_x1 [expr {$core_x - $quad_width / 2.0 - $ring_clear}]
    set ring_x2 [expr {$core_x + $quad_width / 2.0 + $ring_clear}]
    set ring_y1 [expr {$yl - [extent $pair_fw] - $ring_clear}]
    set ring_y2 [expr {$yu + [extent $pair_fw] + $ring_clear}]
    ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set row_left [expr {$ring_x1 + 0.4}]

    foreach yc [list $yu $yl] order {{a b} {b a}} {
        lassign [offsets $pair_fw 4] o1 o2 o3 o4
        if {$order eq {a b}} {
            set ty(sa) [expr {$yc + $o1}]; set ty(da) [expr {$yc + $o2}]
            set ty(db) [expr {$yc + $o3}]; set ty(sb) [expr {$yc + $o4}]
        } else {
            set ty(sb) [expr {$yc + $o1}]; set ty(db) [expr {$yc + $o2}]
            set ty(da) [expr {$yc + $o3}]; set ty(sa) [expr {$yc + $o4}]
        }
        foreach x [list $xd1 $xh1 $xh2 $xd2] cell {pair_dummy pair_half pair_half pair_dummy} {
            place $cell $x $yc
        }
        dummy_tie $xd1 $yc $pair_fw $pair_l $ring_x1
        dummy_tie $xd2 $yc $pair_fw $pair_l $ring_x2
        foreach x [list $xh1 $xh2] side $order {
            strip_vias $x $half_nf $pair_l $ty(s$side) 0
            strip_vias $x $half_nf $pair_l $ty(d$side) 1
            gate_strap $x $yc $half_nf $pair_fw $pair_l [expr {$side eq "a" ? 1 : -1}]
        }
        set ga [gate_y $yc $pair_fw 1]
        set gb [gate_y $yc $pair_fw -1]
        hwire metal2 $row_left $tx(ga) $ga
        hwire metal2 $row_left $tx(gb) $gb
        foreach net {sa sb da db} {
            hwire metal2 $row_left $tx($net) $ty($net)
            via via2 $tx($net) $ty($net)
        }
        via via2 $tx(ga) $ga
        via via2 $tx(gb) $gb
        set row_ty($yc) [array get ty]
    }

    # degeneration resistor beside the quad, ends on the sources of A above and B below
    place rdeg $rdeg_x $yq
    array set upper $row_ty($yu)
    array set lower $row_ty($yl)
    set rdeg_end [expr {$rdeg_l / 2.0 + 1.0}]
    foreach y_end [list [expr {$yq + $rdeg_end}] [expr {$yq - $rdeg_end}]] y_track [list $upper(sa) $lower(sb)] {
        via via1 $rdeg_x $y_end
        vwire metal2 $rdeg_x $y_end $y_track 0.3
        hwire metal2 [expr {$rdeg_x - 0.15}] $row_left $y_track
    }

    # substrate tie between the quad rows
    hwire metal2 $ring_x1 $tx(vss) $yq
    via via1 $ring_x1 $yq
    via via1 $ring_x2 $yq
    via via2 $tx(vss) $yq

    # tails
    set xa [expr {$core_x - $gap / 2.0 - $w_tail}]
    set xb [expr {$core_x + $gap / 2.0 + $w_tail}]
    lassign [offsets $tail_fw 3] o1 o2 o3
    set tail_left [expr {$xa - $w_tail - 0.3}]
    foreach x [list $xa $xb] net {sa sb} {
        place tail $x $yt
        strip_vias $x $tail_nf $tail_l [expr {$yt + $o2}] 0
        strip_vias $x $tail_nf $tail_l [expr {$yt + ($net eq "sa" ? $o1 : $o3)}] 1
        gate_strap $x $yt $tail_nf $tail_fw $tail_l 1
    }
    foreach net {sa vss sb ib} y [list [expr {$yt + $o1}] [expr {$yt + $o2}] [expr {$yt + $o3}] [gate_y $yt $tail_fw 1]] {
        hwire metal2 $tail_left $tx($net) $y
        via via2 $tx($net) $y
    }

    # cascodes
    lassign [offsets $cascode_fw 4] o1 o2 o3 o4
    set xa [expr {$core_x - $gap / 2.0 - $w_cascode}]
    set xb [expr {$core_x + $gap / 2.0 + $w_cascode}]
    set cascode_left [expr {$xa - $w_cascode - 0.3}]
    foreach x [list $xa $xb] source {da db} drain {outn outp} {
        place cascode $x $yk
        set yy [dict create da [expr {$yk + $o3}] db [expr {$yk + $o4}] outn [expr {$yk + $o2}] outp [expr {$yk + $o1}]]
        strip_vias $x $cascode_nf $cascode_l [dict get $yy $source] 0
        strip_vias $x $cascode_nf $cascode_l [dict get $yy $drain] 1
        gate_strap $x $yk $cascode_nf $cascode_fw $cascode_l 1
    }
    foreach net {outp outn da db vdd} y [list [expr {$yk + $o1}] [expr {$yk + $o2}] [expr {$yk + $o3}] [expr {$yk + $o4}] [gate_y $yk $cascode_fw 1]] {
        hwire metal2 $cascode_left $tx($net) $y
        via via2 $tx($net) $y
    }

    # lane trunks join the sources from the tails up and the drains up to the cascodes
    lassign [offsets $tail_fw 3] t1 t2 t3
    vwire metal3 $tx(sa) [expr {$yt + $t1 - 0.3}] [expr {max($upper(sa), $lower(sa)) + 0.3}]
    vwire metal3 $tx(sb) [expr {$yt + $t3 - 0.3}] [expr {max($upper(sb), $lower(sb)) + 0.3}]
    vwire metal3 $tx(da) [expr {min($upper(da), $lower(da)) - 0.3}] [expr {$yk + $o3 + 0.3}]
    vwire metal3 $tx(db) [expr {min($upper(db), $lower(db)) - 0.3}] [expr {$yk + $o4 + 0.3}]

    # gate trunks rise through the lane's read-line band, where the matrix taps them
    foreach net {ga gb} {
        vwire metal3 $tx($net) [expr {$yl - [extent $pair_fw] - 0.3}] [expr {$y0 + $band_top}] 0.3
    }
}
foreach net {shield0 shield1 shield2} {
    vwire metal3 $tx($net) 0 $column_top 0.3
}

# diode and output capacitor at the foot of the column
set yd [expr {$bottom_height / 2.0 + 0.5}]
set xd [expr {$core_x + $core_width / 2.0 - $w_diode - 0.5}]
place diode $xd $yd
lassign [strips $xd 1 $diode_l] xs0 xs1
rect metal1 $xd [expr {$yd + $diode_fw / 2.0 - 0.3}] [expr {$xs1 + 0.115}] [expr {$yd + $diode_fw / 2.0 + 0.39}]
gate_strap $xd $yd 1 $diode_fw $diode_l 1 0
set y_ib [expr {$yd + 0.8}]
set y_vss [expr {$yd - 0.8}]
via via1 $xs1 $y_ib
via via1 $xs0 $y_vss
set diode_ring_x [expr {$xs0 - 1.2}]
ring $diode_ring_x [expr {$yd - [extent $diode_fw] - 0.9}] [expr {$xs1 + 1.2}] [expr {$yd + [extent $diode_fw] + 0.9}]
via via1 $diode_ring_x $y_vss
foreach net {ib vss} y [list $y_ib $y_vss] {
    hwire metal2 [expr {$diode_ring_x - 0.3}] $tx($net) $y
    via via2 $tx($net) $y
}

set cap_x [expr {$rdeg_w + 2.0 + $cap_w / 2.0 + 1.5}]
set cap_y [expr {$bottom_height / 2.0 + 0.5}]
place cmim $cap_x $cap_y

# the top plate (outp) leaves upwards on metal4, clear of the bottom plate's strip on the right
set top_plate_x [expr {$cap_x - 0.73}]
set y_top [expr {$cap_y + $cap_l / 2.0 + 1.2}]
vwire metal4 $top_plate_x [expr {$cap_y + $cap_l / 2.0 - 1.0}] [expr {$y_top + 0.25}] 1.0
hwire metal4 [expr {$top_plate_x - 0.5}] [expr {$tx(outp) + 0.3}] $y_top 0.5
via via3 $tx(outp) $y_top
set bottom_strip_x [expr {$cap_x + $cap_w / 2.0 + 0.67}]
hwire metal4 $bottom_strip_x [expr {$tx(outn) + 0.3}] $cap_y 0.5
via via3 $tx(outn) $cap_y

# loads beside the trunks, their ends joined on metal4
set load_mid [expr {$lanes_bottom + 2 * $lane_height}]
set load_end [expr {$load_l / 2.0 + 1.0}]
# the second load sits a little higher so that the two output stubs do not meet
foreach x [list $load_x [expr {$load_x + $load_w + 2.5}]] out {outp outn} shift {0 1.5} {
    set load_y [expr {$load_mid + $shift}]
    place rload $x $load_y
    foreach y [list [expr {$load_y + $load_end}] [expr {$load_y - $load_end}]] net [list vdd $out] {
        set xv [expr {$x - $load_w / 2.0 + 0.5}]
        via via1 $xv $y
        rect metal2 [expr {$xv - 0.25}] [expr {$y - 0.25}] [expr {$xv + 0.25}] [expr {$y + 0.25}]
        via via2 $xv $y
        rect metal3 [expr {$xv - 0.25}] [expr {$y - 0.25}] [expr {$xv + 0.25}] [expr {$y + 0.25}]
        via via3 $xv $y
        hwire metal4 [expr {$tx($net) - 0.3}] [expr {$xv + 0.25}] $y 0.5
        via via3 $tx($net) $y
    }
}

# bias, supply and output trunks run to the foot
foreach net {ib vss vdd outn outp} {
    vwire metal3 $tx($net) 0 $column_top
}
save adder

# the matrix: four columns, supply rails below
load matrix
set column_pitch [expr {$column_width + 2.0}]
for {set c 0} {$c < 4} {incr c} {
    place adder [expr {$c * $column_pitch}] 0
}
set width [expr {4 * $column_pitch}]

# read lines, one band to a lane slot and each line between shields
# slot k takes r<k> in every column, so each line runs straight across
for {set c 0} {$c < 4} {incr c} {
    set lines [lindex $taps $c]
    set free {0 1 2 3}
    for {set k 0} {$k < 4} {incr k} {
        set p [lindex $lines [expr {2 * $k}]]
        if {$p ne "vcm"} {
            set slot [string index $p 1]
            set slot_lines($c,$slot) [lrange $lines [expr {2 * $k}] [expr {2 * $k + 1}]]
            set free [lsearch -all -inline -not $free $slot]
        }
    }
    foreach slot $free {set slot_lines($c,$slot) {vcm vcm}}
}

set vcm_x -0.5
for {set slot 0} {$slot < 4} {incr slot} {
    set y0 [expr {$lanes_bottom + (3 - $slot) * $lane_height + $y_band}]
    set i 0
    foreach role $band_order {
        set y [expr {$y0 + $i * $band_pitch}]
        set line_y($slot,$role) $y
        hwire metal2 [expr {$vcm_x - 0.5}] [expr {$width - 1.0}] $y 0.3
        incr i
    }
    via via2 $vcm_x $line_y($slot,vcm)
    for {set c 0} {$c < 4} {incr c} {
        set x0 [expr {$c * $column_pitch}]
        foreach side {a b} net $slot_lines($c,$slot) {
            set role [expr {$net eq "vcm" ? "vcm" : [string index $net 2]}]
            via via2 [expr {$x0 + $tx(g$side)}] $line_y($slot,$role)
        }
        foreach trunk {shield0 shield1 shield2 vss} {
            set i 0
            foreach role $band_order {
                if {$role eq "vss"} {via via2 [expr {$x0 + $tx($trunk)}] [expr {$y0 + $i * $band_pitch}]}
                incr i
            }
        }
    }
}
# the vcm riser crosses every read line once
vwire metal3 $vcm_x [expr {$line_y(3,p) - $band_pitch - 0.5}] $line_y(0,vcm)

set rail_vss -1.5
set rail_vdd -2.5
hwire metal2 -1.0 [expr {$width - 1.0}] $rail_vss 0.6
hwire metal2 -1.0 [expr {$width - 1.0}] $rail_vdd 0.6
for {set c 0} {$c < 4} {incr c} {
    set x0 [expr {$c * $column_pitch}]
    foreach net {ib vss vdd outn outp} {
        vwire metal3 [expr {$x0 + $tx($net)}] -3.5 0
    }
    foreach net {shield0 shield1 shield2} {
        vwire metal3 [expr {$x0 + $tx($net)}] [expr {$rail_vss - 0.3}] 0 0.3
        via via2 [expr {$x0 + $tx($net)}] $rail_vss
    }
    via via2 [expr {$x0 + $tx(vss)}] $rail_vss
    via via2 [expr {$x0 + $tx(vdd)}] $rail_vdd
}

# ports, labelled on metal in this cell
proc port_label {name layer x y} {
    global ports
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}
for {set slot 0} {$slot < 4} {incr slot} {
    port_label r${slot}p metal2 -0.5 $line_y($slot,p)
    port_label r${slot}n metal2 -0.5 $line_y($slot,n)
}
port_label vcm metal3 $vcm_x $line_y(0,vcm)
port_label vss metal2 -0.5 $rail_vss
port_label vdd metal2 -0.5 $rail_vdd
for {set c 0} {$c < 4} {incr c} {
    set x0 [expr {$c * $column_pitch}]
    port_label ib$c metal3 [expr {$x0 + $tx(ib)}] -3.2
    lassign [lindex $outputs $c] outp outn
    port_label $outp metal3 [expr {$x0 + $tx(outp)}] -3.2
    port_label $outn metal3 [expr {$x0 + $tx(outn)}] -3.2
}

select top cell
save matrix
gds write matrix.gds
puts "matrix [format %.1f $width] x [format %.1f [expr {$column_top + 3.5}]] um"
quit -noprompt
