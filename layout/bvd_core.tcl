# bvd_core: the breakdown-voltage-doubler output core (spice/bvd_core.spice), placed and wired.
# Every npn13G2 comes from the kit's KLayout PCell (layout/npn13g2.py, one device a run), read with
# 'gds readonly true'; the rppd resistors come from Magic's own generator. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/bvd_core.tcl
# It writes bvd_core.gds there, with EXTBlock added over the resistors (layout/extblock.py).
#
# Floorplan, south to north: EP bus, degeneration resistor, EN bus, auxiliary emitter resistors,
# base buses, row M (main pair ABBA, auxiliary pair in the middle), the middle channel (cascode-base
# and middle-node buses), row C (each cascode over its own device), collector buses. The columns
# Q5a Q6a Q9 | Q10 Q6b Q5b are mirrored about x = 0: Q5 (OUTN side) outside, Q6 (OUTP side) inside.
# Every drop to a pair of buses crosses both and is joined to its own by a via, so that the N and P
# nets have the same length of wire. Metal widths carry the held overdrive at the kit's maximum
# current densities (SG13G2 process specification, section 2.15): Metal2 to Metal5 2 mA/um,
# TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA each.

# Sizes, as in spice/bvd_core.spice: a change there is a change of one line here.
set nx_main 10          ;# Q5 to Q8, two devices a side
set nx_aux 8            ;# Q9 to Q12
set rd {60 0.7}         ;# xrd: w and l in um
set rda {20 0.72}       ;# xrda1 and xrda2

set here [file dirname [file normalize [info script]]]
drc off
gds readonly true

# One GDS a device size, from the kit's PCell.
foreach nx [lsort -unique [list $nx_main $nx_aux]] {
    puts [exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
        -rd nx=$nx -rd out=npn13G2_nx$nx.gds -r $here/npn13g2.py 2>@1]
    gds read npn13G2_nx$nx.gds
}
load bvd_core

proc um {v} { return [format "%.3fum" $v] }
proc rect {layer x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
proc tag {text layer x y} { box [um $x] [um $y] [um $x] [um $y]; label $text c $layer }
# A via cut box on the metals below and above, each 0.05 um larger (V1.c1, Vn.c1).
proc via {cut lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $cut $x1 $y1 $x2 $y2
}
# Via2 to Via4 over a Metal2 box, up to Metal5.
proc stack5 {x1 y1 x2 y2} {
    foreach m {m3 m4 m5} { rect $m $x1 $y1 $x2 $y2 }
    foreach v {via2 via3 via4} { rect $v [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}] }
}
# TopVia1 over a Metal5 box: Magic keeps 0.1 um inside (TV1.c); TopMetal1 0.42 um around the cuts (TV1.d).
proc topvia1 {x1 y1 x2 y2} {
    rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    rect via5 $x1 $y1 $x2 $y2
}

# The PCell's own geometry, about its first emitter (E is the span of the emitter centres):
# emitter plate Metal2 -0.925..E+0.925 x -0.785..0.77, base bar Metal1 -0.975..E+0.975 x -1.26..-1.02,
# collector bar Metal1 -0.925..E+0.925 x 1.02..1.46, substrate tie (Activ ring) 0.5 um wide, outer edge at -3.15..E+3.15 x -3.13..3.58.
proc span {nx} { return [expr {1.85 * ($nx - 1)}] }

# Columns: device names in rows M and C, size and side.
set columns [list \
    {Q5a Q7a main N} {Q6a Q8a main P} {Q9 Q11 aux N} {Q10 Q12 aux P} {Q6b Q8b main P} {Q5b Q7b main N}]
# Neighbours share their substrate ties (npnG2.f): origins E + 5.8 um apart.
set x 0.0
set origins {}
foreach col $columns {
    set nx [expr {[lindex $col 2] eq "main" ? $nx_main : $nx_aux}]
    lappend origins $x
    set x [expr {$x + [span $nx] + 5.8}]
}
set shift [expr {-($x - 5.8) / 2.0}]
set row_c 6.6           ;# row C above row M: the two TRANS 1.29 um apart (npnG2.d, 1.21 um)

# Buses: {N P} tracks, y from and to.
set base_bus {{-3.6 -3.1} {-7.1 -6.6}}       ;# VOP VON, Metal3, 3 um apart
set casb_bus {{3.8 4.3} {2.2 2.7}}           ;# CASBN CASBP, Metal4
set mid_bus {{5.0 5.5} {6.3 6.8}}            ;# MIDN MIDP, Metal5
set col_bus [list [list [expr {$row_c + 4}] [expr {$row_c + 8}]] [list [expr {$row_c + 14}] [expr {$row_c + 18}]]]  ;# COLN COLP, TopMetal2, 6 um apart
set top [expr {$row_c + 18}]

# Resistors: the auxiliary pair under Q9 and Q10, the degeneration resistor under both.
lassign $rd rd_w rd_l
lassign $rda rda_w rda_l
# Magic's rppd (guard 0) from its corner x y: poly x..x+w, heads at y+0.19 and y+l+0.67.
set rda_n -9.2                                       ;# north heads: AUXEN, AUXEP
set rda_y [expr {$rda_n - 0.67 - $rda_l}]
set rda_s [expr {$rda_y + 0.19}]                     ;# south heads: the middle node
set rda_x [expr {$rda_w / 2.0 + 0.5}]                ;# centres at -rda_x and rda_x
set rd_n -16.0                                       ;# north head: EN
set rd_y [expr {$rd_n - 0.67 - $rd_l}]
set rd_s [expr {$rd_y + 0.19}]                       ;# south head: EP
set emit_bus [list [list [expr {$rd_n + 1}] [expr {$rd_n + 5}]] [list [expr {$rd_s - 5}] [expr {$rd_s - 1}]]]  ;# EN EP, TopMetal2
set bottom [expr {$rd_s - 5}]

set k 0
foreach col $columns origin $origins {
    lassign $col lower upper kind side
    set t [expr {$side eq "N" ? 0 : 1}]
    set nx [expr {$kind eq "main" ? $nx_main : $nx_aux}]
    set e [span $nx]
    set ox [expr {$origin + $shift}]
    set xc [expr {$ox + $e / 2.0}]
    dict set centre $lower $xc
    dict set centre $upper $xc
    dict set left $k $ox
    dict set right $k [expr {$ox + $e}]
    foreach name [list $lower $upper] y [list 0 $row_c] {
        box 0 0 0 0
        getcell npn13G2_nx$nx child 0 0 parent [um $ox] [um $y]
        identify $name
    }

    # Row M base: a Metal2 drop from the middle of the bar across both base buses. The bar alone
    # spreads the base current (under 1 mA), which keeps the base away from the emitter stack.
    rect m2 [expr {$xc - 0.5}] [expr {[lindex $base_bus 1 0] - 0.1}] [expr {$xc + 0.5}] -1.04
    rect via1 [expr {$xc - 0.45}] -1.24 [expr {$xc + 0.45}] -1.04
    lassign [lindex $base_bus $t] b1 b2
    via via2 m2 m3 [expr {$xc - 0.3}] [expr {$b1 + 0.05}] [expr {$xc + 0.3}] [expr {$b2 - 0.05}]

    # Row M emitter: stack over the plate to a TopMetal1 pad and a drop.
    stack5 [expr {$ox - 0.925}] -0.785 [expr {$ox + $e + 0.925}] 0.77
    topvia1 [expr {$ox - 0.925}] -0.785 [expr {$ox + $e + 0.925}] 0.77
    if {$kind eq "main"} {
        # 25.5 mA: 4 um of TopMetal1, four TopVia2 cuts on its own bus, across both buses.
        rect m6 [expr {$xc - 2}] $bottom [expr {$xc + 2}] -1.0
        lassign [lindex $emit_bus $t] b1 b2
        rect via6 [expr {$xc - 1.93}] $b1 [expr {$xc + 1.93}] $b2
    } else {
        # 15 mA down to the north head of its own emitter resistor.
        rect m6 [expr {$xc - 1.25}] [expr {$rda_n}] [expr {$xc + 1.25}] -1.0
    }

    # Row M collector: Metal1 widened away from the emitter plate for two rows of Via1, then one
    # Metal2 strap up to the plate of the device above (middle node, 25.5 mA or 15 mA). Metal2
    # starts 0.68 um above the emitter plate, to keep collector to emitter capacitance low.
    rect m1 [expr {$ox - 0.925}] 1.02 [expr {$ox + $e + 0.925}] 2.4
    rect m2 [expr {$ox - 0.925}] 1.45 [expr {$ox + $e + 0.925}] [expr {$row_c + 0.77}]
    rect via1 [expr {$ox - 0.875}] 1.5 [expr {$ox + $e + 0.875}] 2.35

    # Row C collector: the same Metal1, then a stack to TopMetal1.
    set y1 [expr {$row_c + 1.45}]
    set y2 [expr {$row_c + 2.4}]
    rect m1 [expr {$ox - 0.925}] [expr {$row_c + 1.02}] [expr {$ox + $e + 0.925}] $y2
    rect m2 [expr {$ox - 0.925}] $y1 [expr {$ox + $e + 0.925}] $y2
    rect via1 [expr {$ox - 0.875}] [expr {$y1 + 0.05}] [expr {$ox + $e + 0.875}] [expr {$y2 - 0.05}]
    stack5 [expr {$ox - 0.925}] $y1 [expr {$ox + $e + 0.925}] $y2
    if {$kind eq "main"} {
        rect m6 [expr {$ox - 1.245}] [expr {$y1 - 0.32}] [expr {$ox + $e + 1.245}] [expr {$y2 + 0.5}]
        topvia1 [expr {$ox - 0.925}] $y1 [expr {$ox + $e + 0.925}] $y2
        rect m6 [expr {$xc - 2}] $y2 [expr {$xc + 2}] $top
        lassign [lindex $col_bus $t] b1 b2
        rect via6 [expr {$xc - 1.93}] $b1 [expr {$xc + 1.93}] $b2

        # Middle node: a tower from the strap to its Metal5 bus, on a Metal4 riser across both.
        rect m4 [expr {$xc - 0.5}] [lindex $mid_bus 0 0] [expr {$xc + 0.5}] [lindex $mid_bus 1 1]
        via via2 m2 m3 [expr {$xc - 0.3}] 5.65 [expr {$xc + 0.3}] 6.15
        rect via3 [expr {$xc - 0.3}] 5.65 [expr {$xc + 0.3}] 6.15
        lassign [lindex $mid_bus $t] b1 b2
        via via4 m4 m5 [expr {$xc - 0.3}] [expr {$b1 + 0.05}] [expr {$xc + 0.3}] [expr {$b2 - 0.05}]

        # Cascode base: the bar's two ends, each a tower to a Metal3 riser across both Metal4 buses.
        lassign [lindex $casb_bus $t] b1 b2
        foreach {m1a m1b p1} [list [expr {$ox - 1.9}] [expr {$ox - 0.975}] [expr {$ox - 1.9}] \
                                   [expr {$ox + $e + 0.975}] [expr {$ox + $e + 1.9}] [expr {$ox + $e + 1.4}]] {
            rect m1 $m1a [expr {$row_c - 1.26}] $m1b [expr {$row_c - 1.02}]
            rect m1 $p1 [expr {$row_c - 1.39}] [expr {$p1 + 0.5}] [expr {$row_c - 0.89}]
            rect m2 $p1 [expr {$row_c - 1.39}] [expr {$p1 + 0.5}] [expr {$row_c - 0.89}]
            rect m3 $p1 [lindex $casb_bus 1 0] [expr {$p1 + 0.5}] [expr {$row_c - 0.89}]
            rect via1 [expr {$p1 + 0.05}] [expr {$row_c - 1.34}] [expr {$p1 + 0.45}] [expr {$row_c - 0.94}]
            rect via2 [expr {$p1 + 0.05}] [expr {$row_c - 1.34}] [expr {$p1 + 0.45}] [expr {$row_c - 0.94}]
            via via3 m3 m4 [expr {$p1 + 0.05}] [expr {$b1 + 0.05}] [expr {$p1 + 0.45}] [expr {$b2 - 0.05}]
        }
    } else {
        # Auxiliary cascode collector (cascode base net, 15 mA): TopMetal1 strap north,
        # and a Metal3 riser across both cascode-base buses to the main cascodes' bases.
        rect m6 [expr {$xc - 6.3}] [expr {$y1 - 0.32}] [expr {$xc + 6.3}] [expr {$y2 + 0.5}]
        topvia1 [expr {$xc - 5.98}] $y1 [expr {$xc + 5.98}] $y2
        rect m6 [expr {$xc - 1.25}] $y2 [expr {$xc + 1.25}] $top
        rect m3 [expr {$xc - 0.5}] [lindex $casb_bus 1 0] [expr {$xc + 0.5}] $y1
        lassign [lindex $casb_bus $t] b1 b2
        via via3 m3 m4 [expr {$xc - 0.3}] [expr {$b1 + 0.05}] [expr {$xc + 0.3}] [expr {$b2 - 0.05}]
    }
    incr k
}

# Auxiliary cascode bases (AUXCB): their bars joined across the axis.
rect m1 [expr {[dict get $right 2] + 0.975}] [expr {$row_c - 1.26}] [expr {[dict get $left 3] - 0.975}] [expr {$row_c - 1.02}]

# Buses, each spanning the outer columns.
set xa [dict get $centre Q5a]
set xb [dict get $centre Q5b]
foreach track $base_bus { rect m3 [expr {$xa - 0.5}] [lindex $track 0] [expr {$xb + 0.5}] [lindex $track 1] }
foreach track $mid_bus { rect m5 [expr {$xa - 0.5}] [lindex $track 0] [expr {$xb + 0.5}] [lindex $track 1] }
foreach track $casb_bus { rect m4 [expr {[dict get $left 0] - 1.9}] [lindex $track 0] [expr {[dict get $right 5] + 1.9}] [lindex $track 1] }
foreach track [concat $col_bus $emit_bus] { rect m7 [expr {$xa - 2}] [lindex $track 0] [expr {$xb + 2}] [lindex $track 1] }

# Substrate ties: contacts along the outer rings of both rows.
set tie_x1 [expr {[dict get $left 0] - 3.05}]
set tie_x2 [expr {[dict get $right 5] + 3.05}]
rect ptapc $tie_x1 -3.03 $tie_x2 -2.73
rect ptapc $tie_x1 [expr {$row_c + 3.18}] $tie_x2 [expr {$row_c + 3.48}]

# Resistors: Magic's generator, with separate contacts (bar 0).
proc resistor {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
}
# The heads' Metal2 (drawn by the generator) runs x+0.07 .. x+w-0.07; a stack up to Metal4 along it.
proc head {x1 x2 y} {
    foreach m {m3 m4} { rect $m $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}] }
    foreach v {via2 via3} { rect $v [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}] }
}
foreach name {xrda1 xrda2} sign {-1 1} {
    set xc [expr {$sign * $rda_x}]
    set x0 [expr {$xc - $rda_w / 2.0}]
    resistor $name $rda_w $rda_l $x0 $rda_y
    set h1 [expr {$x0 + 0.07}]
    set h2 [expr {$x0 + $rda_w - 0.07}]
    # North head to its emitter drop: 7.5 mA up through Via4 and TopVia1.
    head $h1 $h2 $rda_n
    rect m5 $h1 [expr {$rda_n - 0.185}] $h2 [expr {$rda_n + 1.5}]
    rect via4 [expr {$h1 + 0.05}] [expr {$rda_n - 0.1}] [expr {$h2 - 0.05}] [expr {$rda_n + 0.1}]
    # TopVia1 under the drop's pad, at most 15.4 um of it (18 cuts)
    set half [expr {min(7.68, $rda_w / 2.0 - 0.4, $rda_x - 1.14)}]
    topvia1 [expr {$xc - $half}] [expr {$rda_n + 0.3}] [expr {$xc + $half}] [expr {$rda_n + 1.5}]
    # South head: the middle node, joined to the other one by a Metal3 plate 4 um high.
    rect m3 $h1 [expr {$rda_s - 0.185}] $h2 [expr {$rda_s + 0.185}]
    rect via2 [expr {$h1 + 0.05}] [expr {$rda_s - 0.1}] [expr {$h2 - 0.05}] [expr {$rda_s + 0.1}]
}
rect m3 [expr {-$rda_x - $rda_w / 2.0 + 0.07}] [expr {$rda_s - 3.9}] [expr {$rda_x + $rda_w / 2.0 - 0.07}] [expr {$rda_s + 0.185}]

set x0 [expr {-$rd_w / 2.0}]
resistor xrd $rd_w $rd_l $x0 $rd_y
set h1 [expr {$x0 + 0.07}]
set h2 [expr {$x0 + $rd_w - 0.07}]
# Each head (26 mA) goes up to Metal5 over its whole length, then through TopVia1 and TopVia2 into
# its bus along a pad that keeps 1.64 um (TM1.b) from the drops of the inner main devices.
set half [expr {min(19.68, $rd_w / 2.0 - 0.4, [dict get $centre Q6b] - 4.0)}]
foreach y [list $rd_n $rd_s] dir {1 -1} bus $emit_bus {
    head $h1 $h2 $y
    set far [expr {$y + 5 * $dir}]
    rect m5 $h1 [expr {min($y - 0.185 * $dir, $far)}] $h2 [expr {max($y - 0.185 * $dir, $far)}]
    rect via4 [expr {$h1 + 0.05}] [expr {$y - 0.1}] [expr {$h2 - 0.05}] [expr {$y + 0.1}]
    set near [expr {$y + 1.02 * $dir}]
    set end [expr {$y + 4.68 * $dir}]
    topvia1 -$half [expr {min($near, $end)}] $half [expr {max($near, $end)}]
    rect via6 -$half [lindex $bus 0] $half [lindex $bus 1]
}

# Ports, on metal in this cell.
tag VOP m3 0 [expr {[lindex $base_bus 0 0] + 0.25}]
tag VON m3 0 [expr {[lindex $base_bus 1 0] + 0.25}]
tag COLN m7 0 [expr {[lindex $col_bus 0 0] + 2}]
tag COLP m7 0 [expr {[lindex $col_bus 1 0] + 2}]
tag MIDN m5 0 [expr {[lindex $mid_bus 0 0] + 0.25}]
tag MIDP m5 0 [expr {[lindex $mid_bus 1 0] + 0.25}]
tag CASBN m6 [dict get $centre Q11] [expr {$top - 1}]
tag CASBP m6 [dict get $centre Q12] [expr {$top - 1}]
tag AUXMIDN m2 [dict get $centre Q9] 3.0
tag AUXMIDP m2 [dict get $centre Q10] 3.0
tag AUXCB m1 0 [expr {$row_c - 1.14}]
tag EN m7 [expr {([dict get $centre Q6b] + [dict get $centre Q5b]) / 2}] [expr {[lindex $emit_bus 0 0] + 2}]
tag EP m7 [expr {([dict get $centre Q6b] + [dict get $centre Q5b]) / 2}] [expr {[lindex $emit_bus 1 0] + 2}]
tag AUXEN m6 [dict get $centre Q9] -2.5
tag AUXEP m6 [dict get $centre Q10] -2.5
tag GND m1 0 -2.88

select top cell
gds write bvd_core.gds
puts [exec klayout -zz -rd gds=bvd_core.gds -rd cell=bvd_core -r $here/extblock.py 2>@1]
quit -noprompt
