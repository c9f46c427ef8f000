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

# kit figures, typical: SG13G2 Process Specification, sections 2.7, 2.13 and 2.14
set rs_m1 0.110
set rs_mx 0.088
set rs_tm1 0.018
set rs_tm2 0.011
set rs_poly 7.0
set r_cont 17.0
set r_via 9.0
set r_topvia1 2.2
set r_topvia2 1.1

# cut arrays as Magic writes them (ihp-sg13g2-cifout.tech squares-grid)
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
set bar_inner 0.4
set bar_outer 4.6

# One row of 10 um fingers. Drains get the north half of the Metal3 to Metal5 bars and
# sources the south half; Via2 lands only where a stripe meets its own bar. The guard
# ring is tied to the source bar at the west end.
proc strap_row {cx cy nf drain_east source_west} {
    global pitch stripe_top bar_inner bar_outer
    set half [expr {$nf * $pitch / 2.0}]
    set east [expr {$cx + $half + 0.125}]
    set west [expr {$cx - $half - 0.125}]
    rect {metal3 metal4 metal5} $west [expr {$cy + $bar_inner}] $drain_east [expr {$cy + $bar_outer}]
    rect {metal3 metal4 metal5} $source_west [expr {$cy - $bar_outer}] $east [expr {$cy - $bar_inner}]
    rect {via3 via4} [expr {$west + 0.1}] [expr {$cy + $bar_inner + 0.1}] [expr {$east - 0.1}] [expr {$cy + $bar_outer - 0.1}]
    rect {via3 via4} [expr {$west + 0.1}] [expr {$cy - $bar_outer + 0.1}] [expr {$east - 0.1}] [expr {$cy - $bar_inner - 0.1}]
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

# Gate bars of a row, top and bottom, carried west on Metal2 to a spine
proc gate_row {cx cy nf spine_east} {
    global pitch
    set half [expr {$nf * $pitch / 2.0}]
    foreach sign {1 -1} {
        set y1 [expr {$cy + $sign * 5.12}]
        set y2 [expr {$cy + $sign * 5.32}]
        rect metal2 $spine_east [expr {min($y1, $y2)}] [expr {$cx - $half + 0.05}] [expr {max($y1, $y2)}]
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
set spine {-16.5 -8.5}
set vss_bottom -103.0

for {set k 0} {$k < $switch_rows} {incr k} {
    set cy [expr {($k - ($switch_rows - 1) / 2.0) * $row_pitch}]
    place sg13g2::sg13_lv_nmos xsw$k 0 $cy w 10 l 0.13 nf $switch_nf topc 1 botc 1 conn_gates 1 guard 1
    strap_row 0 $cy $switch_nf [expr {[lindex $drain_bus 0] + 0.5}] [expr {[lindex $vss_bus 1] - 0.5}]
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
set feed_half 4.0
set drop [list [expr {$cc_east + 2.0}] [expr {$cc_east + 10.0}]]
rect metal6 [expr {$cc_east - 15.6 + 14.3 - 2.0}] -$feed_half [lindex $drop 1] $feed_half
rect {metal1 metal2 metal3 metal4 metal5} [lindex $drop 0] -$feed_half [lindex $drop 1] $feed_half
rect {via1 via2 via3 via4} [expr {[lindex $drop 0] + 0.1}] [expr {-$feed_half + 0.1}] [expr {[lindex $drop 1] - 0.1}] [expr {$feed_half - 0.1}]
rect via5 [expr {[lindex $drop 0] + 0.4}] [expr {-$feed_half + 0.4}] [expr {[lindex $drop 1] - 0.4}] [expr {$feed_half - 0.4}]
rect {metal1 metal2} [lindex $drop 1] -$feed_half [expr {[lindex $spine 0] + 0.5}] $feed_half
rect via1 [expr {[lindex $drop 1] + 0.1}] [expr {-$feed_half + 0.1}] [expr {[lindex $spine 0] + 0.4}] [expr {$feed_half - 0.1}]

# last stage: two PMOS rows and one NMOS row of 24 fingers, drains east to the out bus,
# sources west to the VDDG and VSS rails
set stage_nf 24
set stage_half [expr {$stage_nf * $pitch / 2.0}]
set out_bus [list [expr {$cc_west - 12.0}] [expr {$cc_west - 2.0}]]
set stage_x [expr {[lindex $out_bus 0] - $stage_half - 0.375}]
set rail [list [expr {$stage_x - $stage_half - 24.0}] [expr {$stage_x - $stage_half - 0.375}]]
set drive_spine [list [expr {$stage_x - $stage_half - 10.5}] [expr {$stage_x - $stage_half - 2.5}]]
set stage_rows {{sg13_lv_pmos 13.0} {sg13_lv_pmos 0.0} {sg13_lv_nmos -15.0}}
set wells {}
set n 0
foreach row $stage_rows {
    lassign $row device cy
    set placed [place sg13g2::$device xstage$n $stage_x $cy w 10 l 0.13 nf $stage_nf topc 1 botc 1 conn_gates 1 guard 1]
    if {$device eq "sg13_lv_pmos"} { lappend wells $placed }
    strap_row $stage_x $cy $stage_nf [expr {[lindex $out_bus 0] + 0.5}] [expr {[lindex $rail 1] - 0.5}]
    gate_row $stage_x $cy $stage_nf [lindex $drive_spine 1]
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

set drive_low [expr {-15.0 - 5.6}]
set drive_high [expr {13.0 + 5.6}]
rect {metal1 metal2} [lindex $drive_spine 0] $drive_low [lindex $drive_spine 1] $drive_high
rect via1 [expr {[lindex $drive_spine 0] + 0.1}] [expr {$drive_low + 0.1}] [expr {[lindex $drive_spine 1] - 0.1}] [expr {$drive_high - 0.1}]

set vddg_rail {-6.5 19.5}
set vss_rail [list $vss_bottom -8.5]
rect {metal3 metal4 metal5} [lindex $rail 0] [lindex $vddg_rail 0] [lindex $rail 1] [lindex $vddg_rail 1]
rect {via3 via4} [expr {[lindex $rail 0] + 0.1}] [expr {[lindex $vddg_rail 0] + 0.1}] [expr {[lindex $rail 1] - 0.1}] [expr {[lindex $vddg_rail 1] - 0.1}]
rect {metal3 metal4 metal5} [lindex $rail 0] [lindex $vss_rail 0] [lindex $rail 1] [lindex $vss_rail 1]
rect {via3 via4} [expr {[lindex $rail 0] + 0.1}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {[lindex $rail 1] - 0.1}] [expr {[lindex $vss_rail 1] - 0.1}]
bus [lindex $rail 0] $vss_bottom [lindex $rail 1] -25.0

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
