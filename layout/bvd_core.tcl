# bvd_core: the breakdown-voltage-doubler output core (spice/bvd_core.spice), placed and wired.
# Every npn13G2 comes from the kit's KLayout PCell (layout/npn13g2.py, one device a run), read with
# 'gds readonly true'; the rppd resistors come from Magic's own generator. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/bvd_core.tcl
# It writes bvd_core.gds there, with EXTBlock added over the resistors (layout/extblock.py).
#
# Floorplan, north to south: collector buses, row C (cascodes), the middle channel, row M (main
# pair ABBA), the base channel, row N (neutralization devices, turned over so that their bases face
# the base channel), the auxiliary block (Q9 and Q10 over their cascodes, turned over too) between
# its two emitter resistors, and the degeneration resistors. The four columns Q5a Q6a | Q6b Q5b are
# mirrored about x = 0: Q5 (OUTN side) outside, Q6 (OUTP side) inside, each cascode over its main
# device and each neutralization device under the main device whose base it shares.
# Every drop to a pair of buses crosses both and is joined to its own by a via, so that the N and P
# nets have the same length of wire. Metal widths carry the held overdrive at the kit's maximum
# current densities (SG13G2 process specification, section 2.15): Metal2 to Metal5 2 mA/um,
# TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA each.

# Sizes, as in spice/bvd_core.spice: a change there is a change of one line here.
set nx_main 9           ;# Q5 to Q8 and the neutralization devices Q13 and Q14, two devices a side
set nx_aux 8            ;# Q9 to Q12
set rd {74.5 0.5}       ;# xrdn and xrdp: w and l in um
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
# Via1 to Via3 in one place, from Metal1 up to Metal4.
proc tower {x1 y1 x2 y2} {
    via via1 m1 m2 $x1 $y1 $x2 $y2
    via via2 m2 m3 $x1 $y1 $x2 $y2
    via via3 m3 m4 $x1 $y1 $x2 $y2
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
# Place one device, turned over about its origin when flip is 1.
proc device {name nx x y flip} {
    box 0 0 0 0
    if {$flip} {
        getcell npn13G2_nx$nx v child 0 0 parent [um $x] [um $y]
    } else {
        getcell npn13G2_nx$nx child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# The PCell's own geometry, about its first emitter (E is the span of the emitter centres):
# emitter plate Metal2 -0.925..E+0.925 x -0.785..0.77, base bar Metal1 -0.975..E+0.975 x -1.26..-1.02,
# collector bar Metal1 -0.925..E+0.925 x 1.02..1.46, substrate tie (Activ ring) 0.5 um wide, outer edge at
# -3.15..E+3.15 x -3.13..3.58, TRANS -2.45..E+2.45 x -2.43..2.88. A device turned over has y negated.
proc span {nx} { return [expr {1.85 * ($nx - 1)}] }
set e [span $nx_main]
set ea [span $nx_aux]

# Columns: rows C, M and N, and side. Neighbours share their substrate ties (npnG2.f): centres E + 5.8 um apart.
set columns {{Q7a Q5a Q13a N} {Q8a Q6a Q14a P} {Q8b Q6b Q14b P} {Q7b Q5b Q13b N}}
set pitch [expr {$e + 5.8}]
set centres [list [expr {-1.5 * $pitch}] [expr {-0.5 * $pitch}] [expr {0.5 * $pitch}] [expr {1.5 * $pitch}]]
set gaps [list [expr {-$pitch}] [expr {$pitch}]]     ;# the gaps Q5a|Q6a and Q6b|Q5b

# Rows: each TRANS at least 1.21 um from the next (npnG2.d). Rows C and N stand off row M to leave
# room for the buses between them; the auxiliary rows share their substrate ties with the row above.
set row_c 7.6                       ;# cascodes
set row_n -7.1                      ;# neutralization devices, turned over
set row_a [expr {$row_n - 6.6}]     ;# Q9 and Q10, turned over
set row_ac [expr {$row_a - 6.6}]    ;# Q11 and Q12, turned over

# Buses: {N P} tracks, y from and to.
set base_bus {{-2.3 -2.0} {-5.1 -4.8}}       ;# upper and lower, Metal3, in the base channel
# VOP takes the upper track west of the axis and the lower one east of it, VON the others, so that
# both see the row M emitters on one half and row N on the other.
proc base_track {side x} {
    return [lindex $::base_bus [expr {($side eq "N") == ($x < 0) ? 0 : 1}]]
}
set mid_bus {{2.7 3.0} {4.6 4.9}}            ;# MIDN MIDP, Metal5, in the middle channel, a ground shield between
set mid_tap {3.45 3.95}                      ;# the middle node's tower from its plate, under the shield
# CASBN CASBP, Metal3, 0.4 um apart: the 9 fF between them holds the two cascode bases together
# when a held overdrive is released, which takes about 3 mV off the cascodes' peak VCE.
set casb_bus [list [list [expr {$row_c - 1.75}] [expr {$row_c - 1.45}]] [list [expr {$row_c - 2.45}] [expr {$row_c - 2.15}]]]
proc low {pair} { return [expr {min([lindex $pair 0 0], [lindex $pair 1 0])}] }
proc high {pair} { return [expr {max([lindex $pair 0 1], [lindex $pair 1 1])}] }
# EN EP, TopMetal2, over row M's bases and row N; the drops end 2.7 um above the TopMetal1 of Q9 and Q10.
set emit_bus [list {-4.0 -0.1} [list [expr {$row_a + 3.8}] [expr {$row_a + 7.7}]]]
# COLN COLP, TopMetal2, 10 um apart and clear of the collector pads. Each is fed from its port in the
# middle, so that either half carries one cascode's current (26.5 mA) and 2 um is enough.
set col_bus [list [list [expr {$row_c + 6.7}] [expr {$row_c + 8.7}]] [list [expr {$row_c + 18.7}] [expr {$row_c + 20.7}]]]
set top [lindex $col_bus 1 1]
set bottom [lindex $emit_bus 1 0]

# Rows C, M and N, column by column.
foreach col $columns xc $centres {
    lassign $col upper main neutral side
    set t [expr {$side eq "N" ? 0 : 1}]
    set ox [expr {$xc - $e / 2.0}]
    device $upper $nx_main $ox $row_c 0
    device $main $nx_main $ox 0 0
    device $neutral $nx_main $ox $row_n 1

    # Row M base and row N base: one Metal2 strap from bar to bar across both base buses. The bar
    # alone spreads the base current (under 1 mA), which keeps the base away from the emitter stack.
    rect m2 [expr {$xc - 0.25}] [expr {$row_n + 1.02}] [expr {$xc + 0.25}] -1.02
    rect via1 [expr {$xc - 0.2}] -1.24 [expr {$xc + 0.2}] -1.04
    lassign [base_track $side $xc] b1 b2
    via via2 m2 m3 [expr {$xc - 0.2}] [expr {$b1 + 0.05}] [expr {$xc + 0.2}] [expr {$b2 - 0.05}]

    # Row N emitter tied to its base: the plate widened over the whole base bar.
    rect m2 [expr {$ox - 0.925}] [expr {$row_n + 0.7}] [expr {$ox + $e + 0.925}] [expr {$row_n + 1.26}]
    rect via1 [expr {$ox - 0.875}] [expr {$row_n + 1.04}] [expr {$ox + $e + 0.875}] [expr {$row_n + 1.24}]

    # Row M emitter: stack over the plate to a TopMetal1 pad, and a 4 um drop (26.5 mA) across both
    # emitter buses with four TopVia2 cuts on its own.
    stack5 [expr {$ox - 0.925}] -0.785 [expr {$ox + $e + 0.925}] 0.77
    topvia1 [expr {$ox - 0.925}] -0.785 [expr {$ox + $e + 0.925}] 0.77
    rect m6 [expr {$xc - 2}] $bottom [expr {$xc + 2}] -1.0
    lassign [lindex $emit_bus $t] b1 b2
    rect via6 [expr {$xc - 1.93}] $b1 [expr {$xc + 1.93}] $b2

    # Row M collector: Metal1 widened away from the emitter plate for two rows of Via1, then one
    # Metal2 plate up to the emitter plate of the cascode (middle node, 26.5 mA). Metal2 starts
    # 0.68 um above the emitter plate, to keep collector to emitter capacitance low.
    rect m1 [expr {$ox - 0.925}] 1.02 [expr {$ox + $e + 0.925}] 2.4
    rect m2 [expr {$ox - 0.925}] 1.45 [expr {$ox + $e + 0.925}] [expr {$row_c + 0.77}]
    rect via1 [expr {$ox - 0.875}] 1.5 [expr {$ox + $e + 0.875}] 2.35

    # Middle node: a tower from the plate to a Metal4 riser across both Metal5 buses.
    rect m4 [expr {$xc - 0.25}] [low $mid_bus] [expr {$xc + 0.25}] [high $mid_bus]
    lassign $mid_tap b1 b2
    via via2 m2 m3 [expr {$xc - 0.2}] $b1 [expr {$xc + 0.2}] $b2
    rect via3 [expr {$xc - 0.2}] $b1 [expr {$xc + 0.2}] $b2
    lassign [lindex $mid_bus $t] b1 b2
    via via4 m4 m5 [expr {$xc - 0.2}] [expr {$b1 + 0.05}] [expr {$xc + 0.2}] [expr {$b2 - 0.05}]

    # Row C collector: the same Metal1, a stack to Metal5, which reaches over the substrate tie for a
    # second row of TopVia1, and a 2 um TopMetal1 drop across both collector buses, widened to 6 um
    # under its own for three TopVia2 cuts.
    set y1 [expr {$row_c + 1.45}]
    set y2 [expr {$row_c + 2.4}]
    rect m1 [expr {$ox - 0.925}] [expr {$row_c + 1.02}] [expr {$ox + $e + 0.925}] $y2
    rect m2 [expr {$ox - 0.925}] $y1 [expr {$ox + $e + 0.925}] $y2
    rect via1 [expr {$ox - 0.875}] [expr {$y1 + 0.05}] [expr {$ox + $e + 0.875}] [expr {$y2 - 0.05}]
    stack5 [expr {$ox - 0.925}] $y1 [expr {$ox + $e + 0.925}] $y2
    rect m5 [expr {$ox - 0.925}] $y1 [expr {$ox + $e + 0.925}] [expr {$row_c + 3.4}]
    topvia1 [expr {$ox - 0.825}] [expr {$y1 + 0.1}] [expr {$ox + $e + 0.825}] [expr {$row_c + 3.3}]
    rect m6 [expr {$xc - 1}] [expr {$row_c + 3.0}] [expr {$xc + 1}] $top
    lassign [lindex $col_bus $t] b1 b2
    # The widened part reaches down to the pad where it would leave a notch under 1.64 um (TM1.b).
    rect m6 [expr {$xc - 3}] [expr {$b1 - ($row_c + 3.62) < 1.64 ? $row_c + 3.0 : $b1}] [expr {$xc + 3}] $b2
    rect via6 [expr {$xc - 2.95}] $b1 [expr {$xc + 2.95}] $b2

    # Cascode base: the bar's two ends, each a Metal2 tower down across both Metal3 buses.
    lassign [lindex $casb_bus $t] b1 b2
    foreach {m1a m1b p1} [list [expr {$ox - 1.9}] [expr {$ox - 0.975}] [expr {$ox - 1.9}] \
                               [expr {$ox + $e + 0.975}] [expr {$ox + $e + 1.9}] [expr {$ox + $e + 1.4}]] {
        rect m1 $m1a [expr {$row_c - 1.26}] $m1b [expr {$row_c - 1.02}]
        rect m1 $p1 [expr {$row_c - 1.39}] [expr {$p1 + 0.5}] [expr {$row_c - 0.89}]
        rect m2 $p1 [low $casb_bus] [expr {$p1 + 0.5}] [expr {$row_c - 0.89}]
        rect via1 [expr {$p1 + 0.05}] [expr {$row_c - 1.34}] [expr {$p1 + 0.45}] [expr {$row_c - 0.94}]
        via via2 m2 m3 [expr {$p1 + 0.05}] [expr {$b1 + 0.05}] [expr {$p1 + 0.45}] [expr {$b2 - 0.05}]
    }
}

# Neutralization collectors: each goes up a Metal4 riser in the gap next to it, across both base
# buses, to both middle buses, and is joined to the other side's. Q13a and Q14a share the gap Q5a|Q6a,
# mirrored about its centre, and Q14b and Q13b the other gap.
foreach g $gaps {
    foreach dir {-1 1} {
        # The device on this side of the gap, and its collector bar's end that faces the gap.
        set k [expr {$g < 0 ? ($dir < 0 ? 0 : 1) : ($dir < 0 ? 2 : 3)}]
        set t [expr {[lindex $columns $k 3] eq "N" ? 1 : 0}]
        set xr [expr {$g + $dir * 1.0}]
        set end [expr {$g + $dir * (($pitch - $e) / 2.0 - 0.925 + 0.05)}]
        rect m1 [expr {min($end, $xr)}] [expr {$row_n - 1.46}] [expr {max($end, $xr)}] [expr {$row_n - 1.02}]
        tower [expr {$xr - 0.2}] [expr {$row_n - 1.44}] [expr {$xr + 0.2}] [expr {$row_n - 1.04}]
        rect m4 [expr {$xr - 0.25}] [expr {$row_n - 1.49}] [expr {$xr + 0.25}] [high $mid_bus]
        lassign [lindex $mid_bus $t] b1 b2
        via via4 m4 m5 [expr {$xr - 0.2}] [expr {$b1 + 0.05}] [expr {$xr + 0.2}] [expr {$b2 - 0.05}]
    }
}

# Auxiliary block: Q9 over Q11 left of the axis, Q10 over Q12 right of it, all turned over, so that
# the bases of Q9 and Q10 face row N and the collectors of Q11 and Q12 face south.
set aux_x [list [expr {-($ea + 5.8) / 2.0 - $ea / 2.0}] [expr {($ea + 5.8) / 2.0 - $ea / 2.0}]]
foreach main {Q9 Q10} cascode {Q11 Q12} ox $aux_x sign {-1 1} {
    set xc [expr {$ox + $ea / 2.0}]
    dict set centre $main $xc
    device $main $nx_aux $ox $row_a 1
    device $cascode $nx_aux $ox $row_ac 1

    # Base: from the bar's end at the axis, a riser up the axis gap of row N across both base buses.
    set xr [expr {$sign * 1.3}]
    set inner [expr {$sign > 0 ? $ox - 0.95 : $ox + $ea + 0.95}]
    rect m1 [expr {min($inner, $xr - 0.25)}] [expr {$row_a + 1.02}] [expr {max($inner, $xr + 0.25)}] [expr {$row_a + 1.26}]
    via via1 m1 m2 [expr {$xr - 0.2}] [expr {$row_a + 1.04}] [expr {$xr + 0.2}] [expr {$row_a + 1.24}]
    via via2 m2 m3 [expr {$xr - 0.2}] [expr {$row_a + 0.94}] [expr {$xr + 0.2}] [expr {$row_a + 1.34}]
    via via3 m3 m4 [expr {$xr - 0.2}] [expr {$row_a + 0.94}] [expr {$xr + 0.2}] [expr {$row_a + 1.34}]
    rect m4 [expr {$xr - 0.25}] [expr {$row_a + 0.89}] [expr {$xr + 0.25}] [high $base_bus]
    set t [expr {$sign < 0 ? 0 : 1}]
    lassign [base_track [expr {$sign < 0 ? "N" : "P"}] $xr] b1 b2
    via via3 m3 m4 [expr {$xr - 0.2}] [expr {$b1 + 0.05}] [expr {$xr + 0.2}] [expr {$b2 - 0.05}]

    # Emitter (16 mA): stack over the plate to a TopMetal1 pad, which runs out to its resistor.
    stack5 [expr {$ox - 0.925}] [expr {$row_a - 0.77}] [expr {$ox + $ea + 0.925}] [expr {$row_a + 0.785}]
    topvia1 [expr {$ox - 0.925}] [expr {$row_a - 0.77}] [expr {$ox + $ea + 0.925}] [expr {$row_a + 0.785}]

    # Collector: Metal1 widened for two rows of Via1, then the Metal2 plate down to the emitter of
    # the cascode (auxiliary middle node, 16 mA).
    rect m1 [expr {$ox - 0.925}] [expr {$row_a - 2.4}] [expr {$ox + $ea + 0.925}] [expr {$row_a - 1.02}]
    rect m2 [expr {$ox - 0.925}] [expr {$row_ac - 0.77}] [expr {$ox + $ea + 0.925}] [expr {$row_a - 1.45}]
    rect via1 [expr {$ox - 0.875}] [expr {$row_a - 2.35}] [expr {$ox + $ea + 0.875}] [expr {$row_a - 1.5}]

    # Cascode collector (cascode base net, 16 mA): a stack to a TopMetal1 pad, where the port is.
    set y1 [expr {$row_ac - 2.4}]
    set y2 [expr {$row_ac - 1.45}]
    rect m1 [expr {$ox - 0.925}] $y1 [expr {$ox + $ea + 0.925}] [expr {$row_ac - 1.02}]
    rect m2 [expr {$ox - 0.925}] $y1 [expr {$ox + $ea + 0.925}] $y2
    rect via1 [expr {$ox - 0.875}] [expr {$y1 + 0.05}] [expr {$ox + $ea + 0.875}] [expr {$y2 - 0.05}]
    stack5 [expr {$ox - 0.925}] $y1 [expr {$ox + $ea + 0.925}] $y2
    rect m5 [expr {$ox - 0.925}] [expr {$row_ac - 3.4}] [expr {$ox + $ea + 0.925}] $y2
    topvia1 [expr {$ox - 0.825}] [expr {$row_ac - 3.3}] [expr {$ox + $ea + 0.825}] [expr {$y2 - 0.1}]

    # The main cascodes' bases: a Metal2 strap out to the gap of rows N and M, and a Metal4 riser
    # up it, across both base buses and both middle buses, to both cascode-base buses.
    set g [lindex $gaps [expr {$sign < 0 ? 0 : 1}]]
    set outer [expr {$sign < 0 ? $ox - 0.925 : $ox + $ea + 0.925}]
    rect m2 [expr {min($outer, $g - 0.25)}] $y1 [expr {max($outer, $g + 0.25)}] $y2
    via via2 m2 m3 [expr {$g - 0.2}] [expr {$y1 + 0.1}] [expr {$g + 0.2}] [expr {$y2 - 0.1}]
    rect via3 [expr {$g - 0.2}] [expr {$y1 + 0.1}] [expr {$g + 0.2}] [expr {$y2 - 0.1}]
    rect m4 [expr {$g - 0.25}] $y1 [expr {$g + 0.25}] [high $casb_bus]
    lassign [lindex $casb_bus $t] b1 b2
    via via3 m3 m4 [expr {$g - 0.2}] [expr {$b1 + 0.05}] [expr {$g + 0.2}] [expr {$b2 - 0.05}]
}

# Auxiliary cascode bases (AUXCB): their bars joined across the axis.
rect m1 [expr {[lindex $aux_x 0] + $ea + 0.975}] [expr {$row_ac + 1.02}] [expr {[lindex $aux_x 1] - 0.975}] [expr {$row_ac + 1.26}]

# Buses, each spanning the outer columns.
set xa [lindex $centres 0]
set xb [lindex $centres 3]
lassign $base_bus upper lower
set middle [expr {([lindex $upper 0] + [lindex $lower 1]) / 2.0}]
rect m3 [expr {$xa - 0.5}] [lindex $upper 0] -0.65 [lindex $upper 1]       ;# VOP, west
rect m3 0.65 [lindex $lower 0] [expr {$xb + 0.5}] [lindex $lower 1]        ;# VOP, east
rect m3 [expr {$xa - 0.5}] [lindex $lower 0] 0.15 [lindex $lower 1]        ;# VON, west
rect m3 -0.15 [lindex $upper 0] [expr {$xb + 0.5}] [lindex $upper 1]       ;# VON, east
# Change tracks at the axis: VON on Metal3, VOP under it on Metal2, crossing it once.
rect m3 -0.15 [lindex $lower 0] 0.15 [lindex $upper 1]
via via2 m2 m3 -1.0 [expr {[lindex $upper 0] + 0.05}] -0.7 [expr {[lindex $upper 1] - 0.05}]
via via2 m2 m3 0.7 [expr {[lindex $lower 0] + 0.05}] 1.0 [expr {[lindex $lower 1] - 0.05}]
rect m2 -1.05 [expr {$middle - 0.2}] -0.65 [expr {[lindex $upper 1] + 0.05}]
rect m2 -1.05 [expr {$middle - 0.2}] 1.05 [expr {$middle + 0.2}]
rect m2 0.65 [expr {[lindex $lower 0] - 0.05}] 1.05 [expr {$middle + 0.2}]
foreach track $mid_bus { rect m5 [expr {$xa - 0.5}] [lindex $track 0] [expr {$xb + 0.5}] [lindex $track 1] }
foreach track $casb_bus { rect m3 [expr {$xa - $e / 2.0 - 1.9}] [lindex $track 0] [expr {$xb + $e / 2.0 + 1.9}] [lindex $track 1] }
foreach track $col_bus { rect m7 [expr {$xa - 2}] [lindex $track 0] [expr {$xb + 2}] [lindex $track 1] }

# Substrate ties: contacts along the outer rings of row N and of the auxiliary block, and on the
# outer sides of rows N, M and C, joined by a Metal1 strip down each side. Row C has none along its
# top, which keeps its collector stacks clear of ground metal.
set tie_x1 [expr {$xa - $e / 2.0 - 3.05}]
set tie_x2 [expr {$xb + $e / 2.0 + 3.05}]
rect ptapc $tie_x1 [expr {$row_n - 3.48}] $tie_x2 [expr {$row_n - 3.18}]
foreach x [list [expr {$tie_x1 + 0.15}] [expr {$tie_x2 - 0.15}]] {
    rect m1 [expr {$x - 0.2}] [expr {$row_n - 3.48}] [expr {$x + 0.2}] [expr {$row_c + 3.48}]
    foreach y0 [list $row_n 0 $row_c] lo {-3.48 -3.03 -3.03} hi {3.03 3.48 3.48} {
        rect ptapc [expr {$x - 0.15}] [expr {$y0 + $lo}] [expr {$x + 0.15}] [expr {$y0 + $hi}]
    }
}

# Ground shield between the middle-node buses (Metal5), tied to the side strips. It takes most of
# the coupling from MIDN to MIDP, which raises the cascodes' peak VCE more than capacitance to ground.
set shield [expr {([lindex $mid_bus 0 1] + [lindex $mid_bus 1 0]) / 2.0}]
rect m5 [expr {$tie_x1 - 0.05}] [expr {$shield - 0.15}] [expr {$tie_x2 + 0.05}] [expr {$shield + 0.15}]
foreach x [list [expr {$tie_x1 + 0.15}] [expr {$tie_x2 - 0.15}]] {
    foreach {cut below above} {via1 m1 m2 via2 m2 m3 via3 m3 m4 via4 m4 m5} {
        via $cut $below $above [expr {$x - 0.15}] [expr {$shield - 0.15}] [expr {$x + 0.15}] [expr {$shield + 0.15}]
    }
}
rect ptapc [expr {[lindex $aux_x 0] - 3.05}] [expr {$row_ac - 3.48}] [expr {[lindex $aux_x 1] + $ea + 3.05}] [expr {$row_ac - 3.18}]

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
# A head up to a Metal5 plate that reaches from y1 to y2, and TopVia1 over the plate from v1 to v2.
proc feed {x1 x2 y y1 y2 v1 v2 c1 c2} {
    head $x1 $x2 $y
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}]
    topvia1 $c1 $v1 $c2 $v2
}

# Auxiliary emitter resistors, beside the block under the outer columns, mirrored. The north head
# takes the emitter's TopMetal1 pad; the south heads (auxemid) are joined by a TopMetal1 strap
# south of Q9 and Q10 (8 mA at most: the resistors carry what one side draws above its tail).
lassign $rda rda_w rda_l
set rda_y [expr {$row_a - 2.89}]
set rda_n [expr {$rda_y + $rda_l + 0.67}]
set rda_s [expr {$rda_y + 0.19}]
set rda_x [expr {[lindex $gaps 1] + 1.4}]           ;# inner edge, clear of the risers in the gap
foreach name {xrda1 xrda2} sign {-1 1} main {Q9 Q10} {
    set x0 [expr {$sign < 0 ? -$rda_x - $rda_w : $rda_x}]
    resistor $name $rda_w $rda_l $x0 $rda_y
    set h1 [expr {$x0 + 0.07}]
    set h2 [expr {$x0 + $rda_w - 0.07}]
    feed $h1 $h2 $rda_n [expr {$rda_n - 0.185}] [expr {$row_a + 0.885}] [expr {$row_a - 0.77}] [expr {$row_a + 0.785}] \
        [expr {$h1 + 0.4}] [expr {$h2 - 0.4}]
    feed $h1 $h2 $rda_s [expr {$row_a - 4.48}] [expr {$rda_s + 0.185}] [expr {$row_a - 4.38}] [expr {$row_a - 3.07}] \
        [expr {$h1 + 0.4}] [expr {$h2 - 0.4}]
    # Emitter pad out to the resistor.
    set xc [dict get $centre $main]
    rect m6 [expr {min($xc, $h1 + 0.1)}] [expr {$row_a - 1.09}] [expr {max($xc, $h2 - 0.1)}] [expr {$row_a + 1.105}]
}
rect m6 [expr {-$rda_x - $rda_w + 0.4}] [expr {$row_a - 4.7}] [expr {$rda_x + $rda_w - 0.4}] [expr {$row_a - 2.75}]

# Degeneration resistors, one over the other under the auxiliary block: xrdn (EN north, EMID south)
# over xrdp (EMID north, EP south). The EMID heads are joined by a Metal3 plate; each outer head
# (26 mA) goes up to a Metal5 plate, then through TopVia1 and TopVia2 into a TopMetal2 bar, which
# a strap at the edge joins to its bus: EN on the west, EP on the east.
lassign $rd rd_w rd_l
set rd_n [expr {$row_ac - 8.0}]                     ;# EN head, its TopMetal1 1.74 um from the pads of Q11 and Q12
set rdn_y [expr {$rd_n - $rd_l - 0.67}]
set rdp_y [expr {$rdn_y - $rd_l - 0.86 - 1.0}]
set rd_s [expr {$rdp_y + 0.19}]                     ;# EP head
set x0 [expr {-$rd_w / 2.0}]
resistor xrdn $rd_w $rd_l $x0 $rdn_y
resistor xrdp $rd_w $rd_l $x0 $rdp_y
set h1 [expr {$x0 + 0.07}]
set h2 [expr {$x0 + $rd_w - 0.07}]
set strap [expr {$xb + $e / 2.0 + 2.85}]            ;# outer edge of the straps
set reach [expr {$strap - 5.0}]                     ;# bars and buses of the other side stop here
feed $h1 $h2 $rd_n [expr {$rd_n - 0.185}] [expr {$rd_n + 2.42}] [expr {$rd_n + 0.92}] [expr {$rd_n + 2.32}] \
    [expr {$h1 + 0.4}] [expr {$reach - 1.5}]
feed $h1 $h2 $rd_s [expr {$rd_s - 2.42}] [expr {$rd_s + 0.185}] [expr {$rd_s - 2.32}] [expr {$rd_s - 0.92}] \
    [expr {-$reach + 1.5}] [expr {$h2 - 0.4}]
set emid_n [expr {$rdn_y + 0.19}]
set emid_s [expr {$rdp_y + $rd_l + 0.67}]
rect m3 $h1 [expr {$emid_s - 0.185}] $h2 [expr {$emid_n + 0.185}]
foreach y [list $emid_n $emid_s] { rect via2 [expr {$h1 + 0.05}] [expr {$y - 0.1}] [expr {$h2 - 0.05}] [expr {$y + 0.1}] }

# Emitter buses, bars and straps (TopMetal2): EN from the west edge to x = reach, EP mirrored.
lassign [lindex $emit_bus 0] b1 b2
rect m7 -$strap $b1 $reach $b2
rect m7 -$strap [expr {$rd_n + 0.6}] $reach [expr {$rd_n + 2.64}]
rect m7 -$strap [expr {$rd_n + 0.6}] [expr {-$strap + 3.0}] $b1
rect via6 [expr {$h1 + 0.5}] [expr {$rd_n + 0.65}] [expr {$reach - 1.5}] [expr {$rd_n + 2.59}]
lassign [lindex $emit_bus 1] b1 b2
rect m7 -$reach $b1 $strap $b2
rect m7 -$reach [expr {$rd_s - 2.64}] $strap [expr {$rd_s - 0.6}]
rect m7 [expr {$strap - 3.0}] [expr {$rd_s - 2.64}] $strap $b2
rect via6 [expr {-$reach + 1.5}] [expr {$rd_s - 2.59}] [expr {$h2 - 0.5}] [expr {$rd_s - 0.65}]

# Ports, on metal in this cell.
set qa [dict get $centre Q9]
set qb [dict get $centre Q10]
tag VOP m3 -5 [expr {([lindex $upper 0] + [lindex $upper 1]) / 2}]
tag VON m3 5 [expr {([lindex $upper 0] + [lindex $upper 1]) / 2}]
tag COLN m7 0 [expr {[lindex $col_bus 0 0] + 1}]
tag COLP m7 0 [expr {[lindex $col_bus 1 0] + 1}]
tag MIDN m5 0 [expr {([lindex $mid_bus 0 0] + [lindex $mid_bus 0 1]) / 2}]
tag MIDP m5 0 [expr {([lindex $mid_bus 1 0] + [lindex $mid_bus 1 1]) / 2}]
tag CASBN m6 $qa [expr {$row_ac - 2.0}]
tag CASBP m6 $qb [expr {$row_ac - 2.0}]
tag AUXMIDN m2 $qa [expr {$row_a - 3.3}]
tag AUXMIDP m2 $qb [expr {$row_a - 3.3}]
tag AUXCB m1 0 [expr {$row_ac + 1.14}]
tag EN m7 [expr {[lindex $centres 2]}] [expr {[lindex $emit_bus 0 0] + 2}]
tag EP m7 [expr {[lindex $centres 2]}] [expr {[lindex $emit_bus 1 0] + 2}]
tag EMID m3 0 [expr {($emid_n + $emid_s) / 2}]
tag AUXEN m6 $qa $row_a
tag AUXEP m6 $qb $row_a
tag GND m1 [expr {$tie_x1 + 1}] [expr {$row_n - 3.33}]

select top cell
gds write bvd_core.gds
puts [exec klayout -zz -rd gds=bvd_core.gds -rd cell=bvd_core -r $here/extblock.py 2>@1]
quit -noprompt
