# pa_core: last driver stage, Cc array and Class-E switch, drawn from the kit's generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
load pa_core
snap internal

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layers x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    foreach layer $layers { paint $layer }
}

proc pin {name layer x y} {
    box [grid [expr {$x - 0.5}]]um [grid [expr {$y - 0.5}]]um [grid [expr {$x + 0.5}]]um [grid [expr {$y + 0.5}]]um
    label $name c $layer
}

# Place a generated cell with its bounding box centred on (x, y); returns that box.
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]]um [grid [expr {$y - ($y2 - $y1) / 2.0}]]um
    select cell $name
    set placed [box values]
    select clear
    return $placed
}

# Sheet (ohm/sq) and cut (ohm) values of the kit's Magic extraction tech, variants (), (hrhc)
# and (lrhc). The corner parameter metal picks one: 0 typical, 1 high, -1 low.
set metal_corners {
    0 {m1 0.110 mx 0.088 tm1 0.018 tm2 0.011 via 9.0 topvia1 2.2 topvia2 1.1}
    1 {m1 0.135 mx 0.103 tm1 0.021 tm2 0.015 via 20.0 topvia1 4.0 topvia2 2.2}
    -1 {m1 0.085 mx 0.073 tm1 0.015 tm2 0.007 via 5.0 topvia1 1.0 topvia2 0.5}
}

# Sheet temperature coefficients (1/K) of the SG13G2 Process Specification, section 2.13.
# It gives none for vias, so each via level takes the coefficient of the metal above it.
set metal_tc {m1 3400e-6 mx 3500e-6 tm1 3700e-6 tm2 3800e-6 via 3500e-6 topvia1 3700e-6 topvia2 3800e-6}
set rs_poly 7.0
set r_cont 17.0

# cut arrays as Magic writes them for this kit (its squares-grid output rules)
proc cuts {length size space border} {
    return [expr {max(0, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9)))}]
}
proc via_cuts {width height} {
    set space [expr {($width >= 1.42 && $height >= 1.42) ? 0.29 : 0.22}]
    return [expr {[cuts $width 0.19 $space 0.005] * [cuts $height 0.19 $space 0.005]}]
}
proc topvia1_cuts {width height} { return [expr {[cuts $width 0.42 0.42 0.1] * [cuts $height 0.42 0.42 0.1]}] }
proc topvia2_cuts {width height} { return [expr {[cuts $width 0.9 1.06 0.5] * [cuts $height 0.9 1.06 0.5]}] }

# finger geometry of the generator at w = 10 um, l = 0.13 um
set pitch 0.51
set stripe_top 4.865
set via1_length 9.64
set bar_inner 0.15
set bar_outer 4.96
set top_bar_inner 0.82
set gate_reach 6.35

# last stage bars by finger width: Metal3 to Metal5 and TopMetal1 edges off the row's centre.
# A drain bar keeps 0.24 um from the source bar, the kit's space beside a line wider than
# 0.39 um (Mn.e).
set stage_bars {
    10 {drain_inner 2.55 source_outer 2.25 top_drain_inner 3.3 top_source_outer 1.6 outer 4.96}
    5 {drain_inner 1.365 source_outer 1.125 top_drain_inner 2.47 top_source_outer 0.83 outer 4.16}
}

# One row of 10 um fingers. Drains get the north half of the Metal3 to TopMetal1 bars and
# sources the south half; Via2 lands only where a stripe meets its own bar, so the bars
# reach as near the row's centre and the stripe's end as the Metal2 stripe allows. The
# TopMetal1 bars keep TopMetal1's wider spacing, to each other and to the buses at
# top_west and top_east. The guard ring is tied to the source bar at the west end.
proc strap_row {cx cy nf drain_east source_west top_west top_east} {
    global pitch stripe_top bar_inner bar_outer top_bar_inner
    set half [expr {$nf * $pitch / 2.0}]
    set east [expr {$cx + $half + 0.125}]
    set west [expr {$cx - $half - 0.125}]
    rect {metal3 metal4 metal5} $west [expr {$cy + $bar_inner}] $drain_east [expr {$cy + $bar_outer}]
    rect {metal3 metal4 metal5} $source_west [expr {$cy - $bar_outer}] $east [expr {$cy - $bar_inner}]
    rect {via3 via4} [expr {$west + 0.1}] [expr {$cy + $bar_inner + 0.1}] [expr {$east - 0.1}] [expr {$cy + $bar_outer - 0.1}]
    rect {via3 via4} [expr {$west + 0.1}] [expr {$cy - $bar_outer + 0.1}] [expr {$east - 0.1}] [expr {$cy - $bar_inner - 0.1}]
    set top_drain_west [expr {max($west, $top_west)}]
    set top_source_east [expr {min($east, $top_east)}]
    rect metal6 $top_drain_west [expr {$cy + $top_bar_inner}] $drain_east [expr {$cy + $bar_outer}]
    rect metal6 $source_west [expr {$cy - $bar_outer}] $top_source_east [expr {$cy - $top_bar_inner}]
    rect via5 [expr {$top_drain_west + 0.4}] [expr {$cy + $top_bar_inner + 0.4}] [expr {$drain_east - 0.4}] [expr {$cy + $bar_outer - 0.4}]
    rect via5 [expr {$source_west + 0.4}] [expr {$cy - $bar_outer + 0.4}] [expr {$top_source_east - 0.4}] [expr {$cy - $top_bar_inner - 0.4}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx - $half + $i * $pitch}]
        if {$i % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$cy + $bar_inner + 0.1}] [expr {$x + 0.1}] [expr {$cy + $bar_outer - 0.1}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$cy - $bar_outer + 0.1}] [expr {$x + 0.1}] [expr {$cy - $bar_inner - 0.1}]
        }
    }

    # guard ring tie
    rect {metal1 metal2} [expr {$cx - $half - 1.7}] [expr {$cy - 4.4}] [expr {$cx - $half - 0.45}] [expr {$cy - 0.6}]
    rect via1 [expr {$cx - $half - 1.6}] [expr {$cy - 4.3}] [expr {$cx - $half - 0.65}] [expr {$cy - 2.6}]
    rect via2 [expr {$cx - $half - 1.6}] [expr {$cy - 2.4}] [expr {$cx - $half - 0.65}] [expr {$cy - 0.7}]
}

# One row of the last stage, whose fingers carry several times the switch's current
# each. The drain's bars sit over both ends of the row and the source's over its middle,
# so a stripe carries at most a third of its current past a bar's edge. Rows of 5 um
# fingers reach their drain bars past the guard ring, where two such rows share one.
proc strap_stage_row {cx cy nf w drain_east source_west} {
    global pitch stage_bars
    dict with stage_bars $w {}
    set half [expr {$nf * $pitch / 2.0}]
    set east [expr {$cx + $half + 0.125}]
    set west [expr {$cx - $half - 0.125}]
    set via2_top [expr {$w / 2.0 - 0.14}]
    set bars [list \
        $west $drain_east [expr {$cy + $drain_inner}] [expr {$cy + $outer}] \
            [expr {$cy + $top_drain_inner}] [expr {$cy + $outer}] \
        $west $drain_east [expr {$cy - $outer}] [expr {$cy - $drain_inner}] \
            [expr {$cy - $outer}] [expr {$cy - $top_drain_inner}] \
        $source_west $east [expr {$cy - $source_outer}] [expr {$cy + $source_outer}] \
            [expr {$cy - $top_source_outer}] [expr {$cy + $top_source_outer}]]
    # via fields stay within the row, clear of the bus's and rail's own fields
    foreach {x1 x2 y1 y2 top1 top2} $bars {
        rect {metal3 metal4 metal5} $x1 $y1 $x2 $y2
        rect {via3 via4} [expr {$west + 0.1}] [expr {$y1 + 0.1}] [expr {$east - 0.1}] [expr {$y2 - 0.1}]
        rect metal6 $x1 $top1 $x2 $top2
        rect via5 [expr {$x1 + 0.4}] [expr {$top1 + 0.4}] [expr {$x2 - 0.4}] [expr {$top2 - 0.4}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx - $half + $i * $pitch}]
        if {$i % 2 == 0} {
            foreach {y1 y2} [list [expr {$cy + $drain_inner + 0.1}] [expr {$cy + $via2_top}] \
                                  [expr {$cy - $via2_top}] [expr {$cy - $drain_inner - 0.1}]] {
                rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            }
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$cy - $source_outer + 0.1}] [expr {$x + 0.1}] [expr {$cy + $source_outer - 0.1}]
        }
    }

    # guard ring tie, inside the source's rail
    set tie [expr {$w / 2.0 - 0.6}]
    set split [expr {($tie + 0.6) / 2.0}]
    rect {metal1 metal2} [expr {$cx - $half - 1.7}] [expr {$cy - $tie}] [expr {$cx - $half - 0.45}] [expr {$cy - 0.6}]
    rect via1 [expr {$cx - $half - 1.6}] [expr {$cy - $tie + 0.1}] [expr {$cx - $half - 0.65}] [expr {$cy - $split - 0.1}]
    rect via2 [expr {$cx - $half - 1.6}] [expr {$cy - $split + 0.1}] [expr {$cx - $half - 0.65}] [expr {$cy - 0.7}]
}

# Gate bars of a row, top and bottom, carried west on Metal2 to a spine. A Metal2 strap
# runs over each bar for the row's whole length, because the generator's 0.2 um bars
# alone would carry the gate's RF current at about 2.5 times their limit.
proc gate_row {cx cy nf spine_east {w 10}} {
    global pitch gate_reach
    set half [expr {$nf * $pitch / 2.0}]
    set shift [expr {$w / 2.0 - 5.0}]
    foreach sign {1 -1} {
        set y1 [expr {$cy + $sign * (5.12 + $shift)}]
        set y2 [expr {$cy + $sign * (5.32 + $shift)}]
        set y3 [expr {$cy + $sign * ($gate_reach + $shift)}]
        rect metal2 $spine_east [expr {min($y1, $y2)}] [expr {$cx - $half + 0.05}] [expr {max($y1, $y2)}]
        rect metal2 $spine_east [expr {min($y1, $y3)}] [expr {$cx + $half}] [expr {max($y1, $y3)}]
    }
}

# Full stack from Metal3 to TopMetal2 over a rectangle
proc bus {x1 y1 x2 y2} {
    rect {metal3 metal4 metal5 metal6 metal7} $x1 $y1 $x2 $y2
    rect {via3 via4} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    rect via6 $x1 $y1 $x2 $y2
}

# switch: 10 rows of 25 fingers
set switch_rows 10
set switch_nf 25
set row_pitch 13.0
set switch_half [expr {$switch_nf * $pitch / 2.0}]
set switch_top [expr {($switch_rows - 1) / 2.0 * $row_pitch + 6.05}]
set drain_bus {6.75 36.75}
set vss_bus {-36.75 -6.75}
set spine {-18.5 -8.5}
set vss_bottom -103.0

set drawn_rows {}
for {set k 0} {$k < $switch_rows} {incr k} {
    set cy [expr {($k - ($switch_rows - 1) / 2.0) * $row_pitch}]
    place sg13g2::sg13_lv_nmos xsw$k 0 $cy w 10 l 0.13 nf $switch_nf topc 1 botc 1 conn_gates 1 guard 1
    lappend drawn_rows [list xsw$k sg13_lv_nmos gate VSS drain VSS]
    strap_row 0 $cy $switch_nf [expr {[lindex $drain_bus 0] + 0.5}] [expr {[lindex $vss_bus 1] - 0.5}] \
        [expr {[lindex $vss_bus 1] + 1.64}] [expr {[lindex $drain_bus 0] - 1.64}]
    gate_row 0 $cy $switch_nf [lindex $spine 1]
}
bus [lindex $drain_bus 0] -$switch_top [lindex $drain_bus 1] $switch_top
bus [lindex $vss_bus 0] $vss_bottom [lindex $vss_bus 1] $switch_top

# gate spine, Metal1 and Metal2 under the VSS bus, fed at its centre
rect {metal1 metal2} [lindex $spine 0] -$switch_top [lindex $spine 1] $switch_top
rect via1 [expr {[lindex $spine 0] + 0.1}] [expr {-$switch_top + 0.1}] [expr {[lindex $spine 1] - 0.1}] [expr {$switch_top - 0.1}]

# Cc: 5 columns of 6 units, joined column to column on both plates
set cc_columns 5
set cc_rows 6
set cc_pitch 31.8
set cc_east -49.0
set cc_west [expr {$cc_east - $cc_columns * $cc_pitch + 0.6}]
set cc_height [expr {$cc_rows * $cc_pitch - 0.6}]
place sg13g2::cap_cmim xcc [expr {($cc_east + $cc_west) / 2.0}] 0 w 30 l 30 nx $cc_columns ny $cc_rows
for {set i 0} {$i < $cc_columns} {incr i} {
    set column [expr {$cc_west + 15.6 + $i * $cc_pitch}]
    for {set j 0} {$j < $cc_rows} {incr j} {
        set row [expr {($j - ($cc_rows - 1) / 2.0) * $cc_pitch}]
        if {$i < $cc_columns - 1} {
            rect metal6 [expr {$column + 14.3}] [expr {$row - 5}] [expr {$column + 17.5}] [expr {$row + 5}]
            rect metal5 [expr {$column + 15.4}] [expr {$row - 5}] [expr {$column + 16.4}] [expr {$row + 5}]
        }
    }
}

# gate feed: TopMetal1 off the east column's top plates, down to Metal1 beside the array,
# then under the VSS bus to the spine's centre
set feed_half 9.5
set drop [list [expr {$cc_east + 2.0}] [expr {$cc_east + 10.0}]]
rect metal6 [expr {$cc_east - 15.6 + 14.3 - 2.0}] -$feed_half [lindex $drop 1] $feed_half
rect {metal1 metal2 metal3 metal4 metal5} [lindex $drop 0] -$feed_half [lindex $drop 1] $feed_half
rect {via1 via2 via3 via4} [expr {[lindex $drop 0] + 0.1}] [expr {-$feed_half + 0.1}] [expr {[lindex $drop 1] - 0.1}] [expr {$feed_half - 0.1}]
rect via5 [expr {[lindex $drop 0] + 0.4}] [expr {-$feed_half + 0.4}] [expr {[lindex $drop 1] - 0.4}] [expr {$feed_half - 0.4}]
rect {metal1 metal2} [lindex $drop 1] -$feed_half [expr {[lindex $spine 0] + 0.5}] $feed_half
rect via1 [expr {[lindex $drop 1] + 0.1}] [expr {-$feed_half + 0.1}] [expr {[lindex $spine 0] + 0.4}] [expr {$feed_half - 0.1}]

# last stage: two PMOS rows of 36 fingers of 10 um and two NMOS rows of 36 fingers of
# 5 um, drains east to the out bus, sources west to the VDDG and VSS rails
set stage_nf 36
set stage_half [expr {$stage_nf * $pitch / 2.0}]
set out_bus [list [expr {$cc_west - 15.0}] [expr {$cc_west - 2.0}]]
set stage_x [expr {[lindex $out_bus 0] - $stage_half - 0.375}]
set rail [list [expr {$stage_x - $stage_half - 24.0}] [expr {$stage_x - $stage_half - 0.375}]]
set drive_spine [list [expr {$stage_x - $stage_half - 10.5}] [expr {$stage_x - $stage_half - 2.5}]]
set stage_rows {{sg13_lv_pmos 13.0 10} {sg13_lv_pmos 0.0 10} {sg13_lv_nmos -12.5 5} {sg13_lv_nmos -20.0 5}}
set wells {}
set n 0
foreach row $stage_rows {
    lassign $row device cy w
    set placed [place sg13g2::$device xstage$n $stage_x $cy w $w l 0.13 nf $stage_nf topc 1 botc 1 conn_gates 1 guard 1]
    set body [expr {$device eq "sg13_lv_pmos" ? "VDDG" : "VSS"}]
    lappend drawn_rows [list xstage$n $device drive $body out $body]
    if {$device eq "sg13_lv_pmos"} { lappend wells $placed }
    strap_stage_row $stage_x $cy $stage_nf $w [expr {[lindex $out_bus 0] + 0.5}] [expr {[lindex $rail 1] - 0.5}]
    gate_row $stage_x $cy $stage_nf [lindex $drive_spine 1] $w
    incr n
}

# one NWell over both PMOS rows, so that no narrow gap is left between them
lassign [lindex $wells 0] x1 - x2 y2
lassign [lindex $wells 1] - y1
rect nwell $x1 $y1 $x2 $y2

rect {metal3 metal4 metal5} [lindex $out_bus 0] [expr {-$cc_height / 2.0 + 10}] [lindex $out_bus 1] [expr {$cc_height / 2.0 - 10}]
rect {via3 via4} [expr {[lindex $out_bus 0] + 0.1}] [expr {-$cc_height / 2.0 + 10.1}] [expr {[lindex $out_bus 1] - 0.1}] [expr {$cc_height / 2.0 - 10.1}]
for {set j 0} {$j < $cc_rows} {incr j} {
    set row [expr {($j - ($cc_rows - 1) / 2.0) * $cc_pitch}]
    rect metal5 [lindex $out_bus 1] [expr {$row - 5}] [expr {$cc_west + 0.5}] [expr {$row + 5}]
}

set drive_low [expr {-20.0 - 3.1}]
set drive_high [expr {13.0 + 5.6}]
rect {metal1 metal2} [lindex $drive_spine 0] $drive_low [lindex $drive_spine 1] $drive_high
rect via1 [expr {[lindex $drive_spine 0] + 0.1}] [expr {$drive_low + 0.1}] [expr {[lindex $drive_spine 1] - 0.1}] [expr {$drive_high - 0.1}]

set vddg_rail {-6.5 19.5}
set vss_rail [list $vss_bottom -8.5]
rect {metal3 metal4 metal5} [lindex $rail 0] [lindex $vddg_rail 0] [lindex $rail 1] [lindex $vddg_rail 1]
rect {via3 via4} [expr {[lindex $rail 0] + 0.1}] [expr {[lindex $vddg_rail 0] + 0.1}] [expr {[lindex $rail 1] - 0.1}] [expr {[lindex $vddg_rail 1] - 0.1}]
rect {metal3 metal4 metal5} [lindex $rail 0] [lindex $vss_rail 0] [lindex $rail 1] [lindex $vss_rail 1]
rect {via3 via4} [expr {[lindex $rail 0] + 0.1}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {[lindex $rail 1] - 0.1}] [expr {[lindex $vss_rail 1] - 0.1}]
bus [lindex $rail 0] $vss_bottom [lindex $rail 1] -27.0

# VSS of the last stage joins the switch's VSS bus on TopMetal2 below the array
rect metal7 [lindex $rail 0] $vss_bottom [lindex $vss_bus 1] [expr {$vss_bottom + 6.0}]

# ports
pin drive metal2 [expr {[lindex $drive_spine 0] + 4.0}] 0
pin gate metal2 [expr {[lindex $spine 0] + 4.0}] 0
pin drain metal7 [expr {[lindex $drain_bus 0] + 15.0}] 0
pin out metal5 [expr {[lindex $out_bus 0] + 5.0}] 0
pin VDDG metal3 [expr {[lindex $rail 0] + 12.0}] 6.5
pin VSS metal7 [expr {[lindex $vss_bus 0] + 15.0}] 0

select top cell
expand
gds write $out/pa_core.gds
lassign [box values] x1 y1 x2 y2
puts "pa_core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"

# Interconnect resistance of the switch, from the metal and vias drawn above. Contacts
# to silicide are left out, since the kit's model carries them in its RSW1 (fitted on
# contacted devices). Current enters each stripe evenly along its 10 um, and each row's
# bars evenly along the row; a path fed evenly over a length L and left at one end
# counts L/3.
proc parallel {args} {
    set sum 0.0
    foreach value $args { set sum [expr {$sum + 1.0 / $value}] }
    return [expr {1.0 / $sum}]
}

set stripe_length [expr {2 * $stripe_top}]
set open_length [expr {$stripe_top + $bar_inner + 0.1}]
set via2_length [expr {$bar_outer - $bar_inner - 0.2}]
set via1_cuts [via_cuts 0.2 $via1_length]
set via2_cuts [via_cuts 0.2 $via2_length]
set row_length [expr {$switch_nf * $pitch}]
set drain_stripes [expr {$switch_nf / 2 + 1}]
set source_stripes [expr {$switch_nf + 1 - $drain_stripes}]
set drain_reach [expr {[lindex $drain_bus 0] - $switch_half}]
set source_reach [expr {-$switch_half - [lindex $vss_bus 1]}]
set bus_width [expr {[lindex $drain_bus 1] - [lindex $drain_bus 0]}]
set bus_height [expr {2 * $switch_top}]
set row_span [expr {($switch_rows - 1) / 2.0 * $row_pitch}]
set bus_via_cuts [via_cuts [expr {$bus_width - 0.2}] [expr {$bus_height - 0.2}]]
set bus_topvia1_cuts [topvia1_cuts [expr {$bus_width - 0.8}] [expr {$bus_height - 0.8}]]
set bus_topvia2_cuts [topvia2_cuts $bus_width $bus_height]
set cont_cuts [cuts 9.86 0.16 0.18 0.0]
set feed_width [expr {2 * $feed_half}]
set drop_side [expr {[lindex $drop 1] - [lindex $drop 0]}]
set drop_via_cuts [via_cuts [expr {$drop_side - 0.2}] [expr {$feed_width - 0.2}]]
set drop_topvia1_cuts [topvia1_cuts [expr {$drop_side - 0.8}] [expr {$feed_width - 0.8}]]

# Gate: Elmore delay from Cc's top plate to the farthest finger's poly contact, every
# row loaded by 2.5 fF per um of width (the gate with its Miller share, as planned)
set row_farads [expr {2.5e-15 * 10 * $switch_nf}]
set gate_farads [expr {$row_farads * $switch_rows}]

# Resistances for one set of sheet and cut values, as a dict
proc wiring {values} {
    global stripe_length open_length via2_length via1_cuts via2_cuts row_length drain_stripes \
        source_stripes drain_reach source_reach bus_width row_span bus_via_cuts bus_topvia1_cuts \
        bus_topvia2_cuts switch_rows bar_outer bar_inner top_bar_inner gate_reach feed_width drop_side drop_via_cuts \
        drop_topvia1_cuts spine switch_half drop row_farads gate_farads row_pitch
    dict with values {}

    set stripe_ohm_um [expr {1.0 / (0.26 / $m1 + 0.2 / $mx)}]
    set stripe_ohm [expr {$via / $via1_cuts + $via / $via2_cuts
        + pow($open_length / $stripe_length, 2) * $stripe_ohm_um * $open_length / 3.0
        + pow($via2_length / $stripe_length, 2) * $stripe_ohm_um * $via2_length / 3.0}]
    set bar_ohm_um [expr {1.0 / (3 * ($bar_outer - $bar_inner) / $mx + ($bar_outer - $top_bar_inner) / $tm1)}]

    # Each bus is fed by the rows over its height and left at its centre label on
    # TopMetal2, through every via level in series.
    set bus_sheet [parallel [expr {$mx / 3.0}] $tm1 $tm2]
    set bus [expr {$bus_sheet * $row_span / $bus_width / 6.0 + 2 * $via / $bus_via_cuts
        + $topvia1 / $bus_topvia1_cuts + $topvia2 / $bus_topvia2_cuts}]

    set result [dict create bus $bus stripe_ohm $stripe_ohm]
    foreach {side stripes reach} [list drain $drain_stripes $drain_reach source $source_stripes $source_reach] {
        set stripe_part [expr {$stripe_ohm / $stripes / $switch_rows}]
        set bar_part [expr {$bar_ohm_um * ($row_length / 3.0 + $reach) / $switch_rows}]
        dict set result ${side}_stripes $stripe_part
        dict set result ${side}_bars $bar_part
        dict set result $side [expr {$stripe_part + $bar_part + $bus}]
    }

    # gate: feed from the array through the TopVia1 drop to the spine's centre, then the
    # spine and a row's bars as an Elmore delay, handed on as delay over load
    set m12_sheet [parallel $m1 $mx]
    set feed [expr {$tm1 * (6.8 / $feed_width) + 4 * $via / $drop_via_cuts + $topvia1 / $drop_topvia1_cuts
        + $m12_sheet * (([lindex $spine 0] + [lindex $spine 1]) / 2.0 - [lindex $drop 1]) / $feed_width}]
    set spine_ohm_um [expr {$m12_sheet / ([lindex $spine 1] - [lindex $spine 0])}]
    set spine_delay 0.0
    for {set k [expr {$switch_rows / 2}]} {$k < $switch_rows} {incr k} {
        set y [expr {($k - ($switch_rows - 1) / 2.0) * $row_pitch}]
        set spine_delay [expr {$spine_delay + $spine_ohm_um * $y * $row_farads}]
    }
    set reach_ohm [expr {$mx * ($switch_half + 0.35 - [lindex $spine 1]) / (2 * ($gate_reach - 5.12))}]
    set gate_bar_ohm_um [expr {1.0 / (2 * (0.21 / $m1 + ($gate_reach - 5.12) / $mx))}]
    set row_delay [expr {($reach_ohm + $gate_bar_ohm_um * $row_length / 2.0) * $row_farads}]
    set gate_delay [expr {$feed * $gate_farads + $spine_delay + $row_delay}]
    dict set result feed $feed
    dict set result spine_delay $spine_delay
    dict set result row_delay $row_delay
    dict set result gate_delay $gate_delay
    dict set result gate [expr {$gate_delay / $gate_farads}]
    return $result
}

# every value at 27 C and at 85 C, for a linear temperature term about ngspice's tnom
proc heated {values kelvin} {
    global metal_tc
    set result {}
    foreach {key value} $values {
        dict set result $key [expr {$value * (1 + [dict get $metal_tc $key] * $kelvin)}]
    }
    return $result
}

set corner_wiring {}
foreach {metal values} $metal_corners {
    dict set corner_wiring $metal 27 [wiring $values]
    dict set corner_wiring $metal 85 [wiring [heated $values 58.0]]
}
proc ohm {metal temp key} {
    global corner_wiring
    return [dict get $corner_wiring $metal $temp $key]
}
proc slope {metal key} {
    return [expr {([ohm $metal 85 $key] - [ohm $metal 27 $key]) / 58.0}]
}

set poly_ohm [expr {$rs_poly * 10 / 0.13}]
set finger_delay [expr {$poly_ohm / 8.0 * 2.5e-15 * 10}]
set r_contacts [expr {$r_cont / $cont_cuts / ($drain_stripes * $switch_rows)}]

# Each path is its typical value at 27 C with a scale and tc1 for the corner, since a
# resistor inside a subcircuit takes no temper term, and the reduced netlist's gate feed
# must be a number. The plain names hold the whole value, for resistors at a deck's top level.
set wires [open $out/pa_core_wires.spice w]
puts $wires "* pa_core interconnect, from layout/pa_core.tcl, at the corner's metal and temperature"
foreach {name key} {r_core_drain drain r_core_source source r_core_gate gate} {
    set typical [ohm 0 27 $key]
    set scales {}
    set slopes {}
    foreach metal {1 -1 0} {
        lappend scales [format %.5g [expr {[ohm $metal 27 $key] / $typical}]]
        lappend slopes [format %.5g [expr {[slope $metal $key] / [ohm $metal 27 $key]}]]
    }
    puts $wires ".param ${name}_typical=[format %.5g $typical]"
    puts $wires ".param ${name}_scale={metal > 0.5 ? [lindex $scales 0] : metal < -0.5 ? [lindex $scales 1] : [lindex $scales 2]}"
    puts $wires ".param ${name}_tc1={metal > 0.5 ? [lindex $slopes 0] : metal < -0.5 ? [lindex $slopes 1] : [lindex $slopes 2]}"
    puts $wires ".param $name={${name}_typical * ${name}_scale * (1 + ${name}_tc1 * (temper - 27))}"
}
close $wires

set report [open $out/pa_core_wires.txt w]
foreach {metal name} {0 typical 1 high -1 low} {
    foreach temp {27 85} {
        set drain [ohm $metal $temp drain]
        set source [ohm $metal $temp source]
        puts $report "$name metal, $temp C: drain [format %.4f $drain], source [format %.4f $source], together [format %.4f [expr {$drain + $source}]] ohm (budget 0.05); gate [format %.3f [ohm $metal $temp gate]] ohm"
    }
}
foreach {metal name} {0 typical 1 high} {
    puts $report "$name metal, 27 C, drain: stripes [format %.4f [ohm $metal 27 drain_stripes]], bars [format %.4f [ohm $metal 27 drain_bars]], bus [format %.4f [ohm $metal 27 bus]]; stripe [format %.3f [ohm $metal 27 stripe_ohm]] ohm"
}
puts $report "stripe: via1 $via1_cuts cuts, via2 $via2_cuts cuts; drain contacts [format %.4f $r_contacts] ohm, in the model"
puts $report "gate delay, typical metal: [format %.2f [expr {[ohm 0 27 gate_delay] * 1e12}]] ps (budget 5): feed [format %.3f [ohm 0 27 feed]] ohm, spine [format %.2f [expr {[ohm 0 27 spine_delay] * 1e12}]] ps, row [format %.2f [expr {[ohm 0 27 row_delay] * 1e12}]] ps, load [format %.2f [expr {$gate_farads * 1e12}]] pF"
puts $report "finger poly [format %.0f $poly_ohm] ohm end to end, [format %.2f [expr {$finger_delay * 1e12}]] ps to its middle"

# Electromigration: the maximum current densities of the SG13G2 Process Specification,
# section 2.15 (11 years at 105 C, mA and mA/um), against the currents (mA) of a pa run
# at ff, -40 C (scripts/core_em.py on signoff sim signoff/silepa.toml pa --corner ff_cold,
# extracted core, release 4 driver, last stage NMOS in 5 um fingers). The limits are for DC, and the RMS current
# is held to them. A stripe's Metal1 and Metal2 share its current by their conductance,
# and a stripe is worst where it meets its own bar.
set em_current {
    rms {switch_drain 85.76 switch_source 90.50 drain_port 88.20 source_port 109.21
        stage_n_drain 50.17 stage_n_source 54.23 stage_p_drain 39.01 stage_p_source 44.44 out 58.83 gate 47.33
        stage_gate_n 6.68 stage_gate_p 9.58}
    mean {switch_drain 60.65 switch_source 60.64 drain_port 60.65 source_port 78.60
        stage_n_drain 17.96 stage_n_source 17.96 stage_p_drain 17.53 stage_p_source 17.53 out 0.43 gate 0.01
        stage_gate_n 0.00 stage_gate_p 0.00}
}
set em_limit {m1_line 0.36 m2_line 0.6 mx 2.0 tm1 15.0 tm2 16.0 cont 0.3 via 0.4}
proc limit {key} { global em_limit; return [dict get $em_limit $key] }
set m1_share [expr {(0.26 / 0.110) / (0.26 / 0.110 + 0.2 / 0.088)}]
set m2_share [expr {1.0 - $m1_share}]
set switch_edge [expr {$open_length / $stripe_length}]
set switch_bar_ma [expr {3 * [limit mx] * ($bar_outer - $bar_inner) + [limit tm1] * ($bar_outer - $top_bar_inner)}]

# cuts, bar limits and the stripe's share past a bar's edge for the last stage's rows of w um fingers
proc stage_em {w} {
    global stage_bars
    dict with stage_bars $w {}
    set length [expr {$w - 0.27}]
    set via2_top [expr {$w / 2.0 - 0.14}]
    return [dict create \
        edge [expr {max(($length / 2.0 - $source_outer + 0.1) / $length, ($drain_inner + 0.1) / $length)}] \
        cont [cuts [expr {$w - 0.14}] 0.16 0.18 0.0] \
        via1 [via_cuts 0.2 [expr {$w - 0.36}]] \
        via2_drain [expr {2 * [via_cuts 0.2 [expr {$via2_top - $drain_inner - 0.1}]]}] \
        via2_source [via_cuts 0.2 [expr {2 * $source_outer - 0.2}]] \
        drain_bar [expr {3 * [limit mx] * ($outer - $drain_inner) + [limit tm1] * ($outer - $top_drain_inner)}] \
        source_bar [expr {3 * [limit mx] * 2 * $source_outer + [limit tm1] * 2 * $top_source_outer}]]
}
set stage_p [stage_em 10]
set stage_n [stage_em 5]

# the NMOS rows' inner drain bars merge into one between the rows
set stage_n_rows [llength [lsearch -all -index 0 $stage_rows sg13_lv_nmos]]
lassign [lsearch -all -inline -index 0 $stage_rows sg13_lv_nmos] north south
set stage_n_gap [expr {[lindex $north 1] - [lindex $south 1]}]
dict with stage_bars 5 {
    set stage_n_shared_ma [expr {3 * [limit mx] * ($stage_n_gap - 2 * $drain_inner)
                                 + [limit tm1] * ($stage_n_gap - 2 * $top_drain_inner)}]
}
set bus_ma [expr {$bus_width * (3 * [limit mx] + [limit tm1] + [limit tm2])}]

# part, then its current as a share of each path's current, and its limit (mA)
set em_parts {}
foreach {side key fingers rows edge cont via1 via2 bar_share bar_ma} [list \
        "switch drain" switch_drain $switch_nf $switch_rows $switch_edge $cont_cuts $via1_cuts $via2_cuts 1.0 $switch_bar_ma \
        "switch source" switch_source $switch_nf $switch_rows $switch_edge $cont_cuts $via1_cuts $via2_cuts 1.0 $switch_bar_ma \
        "stage NMOS drain" stage_n_drain $stage_nf $stage_n_rows [dict get $stage_n edge] [dict get $stage_n cont] \
            [dict get $stage_n via1] [dict get $stage_n via2_drain] 0.5 [dict get $stage_n drain_bar] \
        "stage NMOS source" stage_n_source $stage_nf $stage_n_rows [dict get $stage_n edge] [dict get $stage_n cont] \
            [dict get $stage_n via1] [dict get $stage_n via2_source] 1.0 [dict get $stage_n source_bar] \
        "stage PMOS drain" stage_p_drain $stage_nf 2 [dict get $stage_p edge] [dict get $stage_p cont] \
            [dict get $stage_p via1] [dict get $stage_p via2_drain] 0.5 [dict get $stage_p drain_bar] \
        "stage PMOS source" stage_p_source $stage_nf 2 [dict get $stage_p edge] [dict get $stage_p cont] \
            [dict get $stage_p via1] [dict get $stage_p via2_source] 1.0 [dict get $stage_p source_bar]] {
    # an inner stripe takes the current of two fingers
    set stripe [expr {2.0 / ($fingers * $rows)}]
    lappend em_parts "$side, stripe Metal1" $key [expr {$stripe * $edge * $m1_share}] [limit m1_line]
    lappend em_parts "$side, stripe Metal2" $key [expr {$stripe * $edge * $m2_share}] [limit m2_line]
    lappend em_parts "$side, contact" $key [expr {$stripe / $cont}] [limit cont]
    lappend em_parts "$side, Via1" $key [expr {$stripe / $via1}] [limit via]
    lappend em_parts "$side, Via2" $key [expr {$stripe / $via2}] [limit via]
    lappend em_parts "$side, bar" $key [expr {$bar_share / $rows}] $bar_ma
}
lappend em_parts "stage NMOS drain, bar between the rows" stage_n_drain 0.5 $stage_n_shared_ma
lappend em_parts "drain bus" drain_port 1.0 $bus_ma "VSS bus" source_port 1.0 $bus_ma
lappend em_parts "out bus" out 1.0 [expr {([lindex $out_bus 1] - [lindex $out_bus 0]) * 3 * [limit mx]}]
lappend em_parts "gate feed, Metal1 and Metal2" gate 1.0 [expr {$feed_width * (1.0 + [limit mx])}]
lappend em_parts "gate spine, each half" gate 0.5 [expr {([lindex $spine 1] - [lindex $spine 0]) * (1.0 + [limit mx])}]
lappend em_parts "gate row bar, Metal1 and Metal2, each" gate [expr {0.5 / $switch_rows}] [expr {($gate_reach - 5.12) * [limit mx] + [limit m1_line]}]
lappend em_parts "stage gate bar, PMOS row, each" stage_gate_p [expr {0.5 / 2}] [expr {($gate_reach - 5.12) * [limit mx] + [limit m1_line]}]
lappend em_parts "stage gate bar, NMOS row, outer" stage_gate_n [expr {0.5 / 2}] [expr {($gate_reach - 5.12) * [limit mx] + [limit m1_line]}]
lappend em_parts "stage gate bar, NMOS rows, shared" stage_gate_n 0.5 [expr {($stage_n_gap - 2 * 2.62) * [limit mx] + 2 * [limit m1_line]}]

set em_failures {rms 0 mean 0}
foreach {part key share allowed} $em_parts {
    set line "EM $part, limit [format %.3g $allowed] mA:"
    foreach kind {rms mean} {
        set current [expr {abs([dict get $em_current $kind $key]) * $share}]
        set ratio [expr {$current / $allowed}]
        if {$ratio > 1.0} { dict incr em_failures $kind }
        append line " $kind [format %.3g $current] mA, [format %.2f $ratio][expr {$ratio > 1.0 ? { over} : {}}];"
    }
    puts $report [string trimright $line ";"]
}
puts $report "EM parts over their limit: [dict get $em_failures rms] by RMS, [dict get $em_failures mean] by mean"
close $report
puts [exec cat $out/pa_core_wires.txt]

# capacitance-only extraction, one device per finger, for scripts/reduce_extracted.py
cd $out
load pa_core
select top cell
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o pa_core.extracted.spice

# Drawn finger geometry for scripts/reduce_extracted.py. Magic's extraction of each
# generated device cell on its own gives every finger its exact share of the source and
# drain stripes, where the hierarchical extraction of pa_core lumps all but one row.
proc cell_fingers {cell} {
    set stream [open $cell.ext]
    set lines [split [read $stream] \n]
    close $stream
    set unit 0.0
    set fingers {}
    foreach line $lines {
        switch -- [lindex $line 0] {
            scale { set unit [expr {[lindex $line 3] / 100.0}] }
            device {
                set terms {}
                foreach {name length shape} [lrange $line 13 end] {
                    lassign [split $shape ,] area perimeter
                    lappend terms [list $name [expr {$area * $unit * $unit}] [expr {$perimeter * $unit}]]
                }
                if {[llength $terms] != 2} { error "$cell.ext: a finger without two diffusion terminals" }
                set l [expr {[string range [lindex $line 7] 2 end] * $unit}]
                set w [expr {[string range [lindex $line 8] 2 end] * $unit}]
                lappend fingers [list [lindex $line 3] $w $l {*}$terms]
            }
        }
    }
    return [lsort -integer -index 0 $fingers]
}

# stripes west to east as {area perimeter}; a stripe between two fingers is shared by both
proc cell_stripes {fingers} {
    set count [llength $fingers]
    set stripes [lrepeat [expr {$count + 1}] {0.0 0.0}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $fingers $k] - - - first second
        set neighbour [lindex $fingers [expr {$k > 0 ? $k - 1 : 1}]]
        set shared [list [lindex $neighbour 3 0] [lindex $neighbour 4 0]]
        set first_shared [expr {[lindex $first 0] in $shared}]
        if {($k > 0) == $first_shared} {
            set west $first
            set east $second
        } else {
            set west $second
            set east $first
        }
        foreach {index term} [list $k $west [expr {$k + 1}] $east] {
            lassign [lindex $stripes $index] area perimeter
            lset stripes $index [list [expr {$area + [lindex $term 1]}] [expr {$perimeter + [lindex $term 2]}]]
        }
    }
    return $stripes
}

set stream [open pa_core.ext]
set cells {}
foreach line [split [read $stream] \n] {
    if {[lindex $line 0] eq "use"} { dict set cells [lindex $line 2] [lindex $line 1] }
}
close $stream

set geometry [open pa_core.geometry w]
puts $geometry "* pa_core finger geometry from layout/pa_core.tcl: each row, then its source and drain stripes"
puts $geometry "* west to east with their net, area (um2) and perimeter (um)"
foreach row $drawn_rows {
    lassign $row instance model gate bulk even odd
    set fingers [cell_fingers [dict get $cells $instance]]
    lassign [lindex $fingers 0] - w l
    puts $geometry "row $instance $model w=[format %.4g $w] l=[format %.4g $l] fingers=[llength $fingers] gate=$gate bulk=$bulk"
    set index 0
    foreach stripe [cell_stripes $fingers] {
        lassign $stripe area perimeter
        puts $geometry "stripe $instance $index [expr {$index % 2 ? $odd : $even}] [format %.6g $area] [format %.6g $perimeter]"
        incr index
    }
}
close $geometry
quit -noprompt
