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
        set y3 [expr {$cy + $sign * 6.0}]
        rect metal2 $spine_east [expr {min($y1, $y2)}] [expr {$cx - $half + 0.05}] [expr {max($y1, $y2)}]
        rect metal2 $spine_east [expr {min($y1, $y3)}] [expr {$cx - $half - 0.35}] [expr {max($y1, $y3)}]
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
set stage_nf 36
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
set stripe_ohm_um [expr {1.0 / (0.26 / $rs_m1 + 0.2 / $rs_mx)}]
set open_length [expr {$stripe_top + $bar_inner + 0.1}]
set via2_length [expr {$bar_outer - $bar_inner - 0.2}]
set via1_cuts [via_cuts 0.2 $via1_length]
set via2_cuts [via_cuts 0.2 $via2_length]
set stripe_ohm [expr {$r_via / $via1_cuts + $r_via / $via2_cuts
    + pow($open_length / $stripe_length, 2) * $stripe_ohm_um * $open_length / 3.0
    + pow($via2_length / $stripe_length, 2) * $stripe_ohm_um * $via2_length / 3.0}]

set bar_ohm_um [expr {$rs_mx / (3 * ($bar_outer - $bar_inner))}]
set row_length [expr {$switch_nf * $pitch}]
set drain_stripes [expr {$switch_nf / 2 + 1}]
set source_stripes [expr {$switch_nf + 1 - $drain_stripes}]
set drain_reach [expr {[lindex $drain_bus 0] - $switch_half}]
set source_reach [expr {-$switch_half - [lindex $vss_bus 1]}]
set drain_row [expr {$stripe_ohm / $drain_stripes + $bar_ohm_um * ($row_length / 3.0 + $drain_reach)}]
set source_row [expr {$stripe_ohm / $source_stripes + $bar_ohm_um * ($row_length / 3.0 + $source_reach)}]

# Each bus is fed by the rows over its height and left at its centre label on TopMetal2,
# through every via level in series.
set bus_width [expr {[lindex $drain_bus 1] - [lindex $drain_bus 0]}]
set bus_height [expr {2 * $switch_top}]
set bus_sheet [parallel [expr {$rs_mx / 3.0}] $rs_tm1 $rs_tm2]
set row_span [expr {($switch_rows - 1) / 2.0 * $row_pitch}]
set bus_ohm [expr {$bus_sheet * $row_span / $bus_width / 6.0
    + 2 * $r_via / [via_cuts [expr {$bus_width - 0.2}] [expr {$bus_height - 0.2}]]
    + $r_topvia1 / [topvia1_cuts [expr {$bus_width - 0.8}] [expr {$bus_height - 0.8}]]
    + $r_topvia2 / [topvia2_cuts $bus_width $bus_height]}]

set r_drain [expr {$drain_row / $switch_rows + $bus_ohm}]
set r_source [expr {$source_row / $switch_rows + $bus_ohm}]
set cont_cuts [cuts 9.86 0.16 0.18 0.0]
set r_contacts [expr {$r_cont / $cont_cuts / ($drain_stripes * $switch_rows)}]

# Gate: Elmore delay from Cc's top plate to the farthest finger's poly contact, every
# row loaded by 2.5 fF per um of width (the gate with its Miller share, as planned)
set row_farads [expr {2.5e-15 * 10 * $switch_nf}]
set gate_farads [expr {$row_farads * $switch_rows}]
set m12_sheet [parallel $rs_m1 $rs_mx]
set feed_width [expr {2 * $feed_half}]
set drop_side [expr {[lindex $drop 1] - [lindex $drop 0]}]
set feed_ohm [expr {$rs_tm1 * (6.8 / $feed_width)
    + 4 * $r_via / [via_cuts [expr {$drop_side - 0.2}] [expr {$feed_width - 0.2}]]
    + $r_topvia1 / [topvia1_cuts [expr {$drop_side - 0.8}] [expr {$feed_width - 0.8}]]
    + $m12_sheet * (([lindex $spine 0] + [lindex $spine 1]) / 2.0 - [lindex $drop 1]) / $feed_width}]
set spine_ohm_um [expr {$m12_sheet / ([lindex $spine 1] - [lindex $spine 0])}]
set spine_delay 0.0
for {set k [expr {$switch_rows / 2}]} {$k < $switch_rows} {incr k} {
    set y [expr {($k - ($switch_rows - 1) / 2.0) * $row_pitch}]
    set spine_delay [expr {$spine_delay + $spine_ohm_um * $y * $row_farads}]
}
set reach_ohm [expr {$rs_mx * ($switch_half + 0.35 - [lindex $spine 1]) / (2 * 0.88)}]
set gate_bar_ohm_um [expr {1.0 / (2 * (0.21 / $rs_m1 + 0.2 / $rs_mx))}]
set row_delay [expr {($reach_ohm + $gate_bar_ohm_um * $row_length / 2.0) * $row_farads}]
set gate_delay [expr {$feed_ohm * $gate_farads + $spine_delay + $row_delay}]
set r_gate [expr {$gate_delay / $gate_farads}]
set poly_ohm [expr {$rs_poly * 10 / 0.13}]
set finger_delay [expr {$poly_ohm / 8.0 * 2.5e-15 * 10}]

# Electromigration: SG13G2 Process Specification section 2.15 (11 years at 105 C), held
# against the drain's RMS current at ff. The ideal Class-E switch current has an RMS of
# 1.54 and a peak of 2.86 times its mean, so the planned 0.25 A peak gives 0.134 A.
set i_rms 0.134
set stripe_amps [expr {$i_rms / ($drain_stripes * $switch_rows) * $open_length / $stripe_length}]
set em [list \
    stripe [expr {$stripe_amps / (0.36e-3 + 0.6e-3)}] \
    via2 [expr {$i_rms / ($drain_stripes * $switch_rows * $via2_cuts) / 0.4e-3}] \
    bar [expr {$i_rms / $switch_rows / (3 * 2e-3 * ($bar_outer - $bar_inner))}] \
    bus [expr {$i_rms / 2.0 / ($bus_width * (15e-3 + 16e-3))}]]

set wires [open $out/pa_core_wires.spice w]
puts $wires "* pa_core interconnect, from layout/pa_core.tcl"
puts $wires ".param r_core_drain=[format %.4g $r_drain]"
puts $wires ".param r_core_source=[format %.4g $r_source]"
puts $wires ".param r_core_gate=[format %.4g $r_gate]"
close $wires

set report [open $out/pa_core_wires.txt w]
puts $report "drain [format %.4f $r_drain] ohm: stripes [format %.4f [expr {$stripe_ohm / $drain_stripes / $switch_rows}]], bars [format %.4f [expr {($drain_row - $stripe_ohm / $drain_stripes) / $switch_rows}]], bus [format %.4f $bus_ohm]"
puts $report "source [format %.4f $r_source] ohm: stripes [format %.4f [expr {$stripe_ohm / $source_stripes / $switch_rows}]], bars [format %.4f [expr {($source_row - $stripe_ohm / $source_stripes) / $switch_rows}]], bus [format %.4f $bus_ohm]"
puts $report "drain and source [format %.4f [expr {$r_drain + $r_source}]] ohm (budget 0.05); drain contacts [format %.4f $r_contacts] ohm, in the model"
puts $report "stripe: via1 $via1_cuts cuts, via2 $via2_cuts cuts, [format %.3f $stripe_ohm] ohm"
puts $report "gate [format %.3f $r_gate] ohm, delay [format %.2f [expr {$gate_delay * 1e12}]] ps (budget 5): feed [format %.3f $feed_ohm] ohm, spine [format %.2f [expr {$spine_delay * 1e12}]] ps, row [format %.2f [expr {$row_delay * 1e12}]] ps, load [format %.2f [expr {$gate_farads * 1e12}]] pF"
puts $report "finger poly [format %.0f $poly_ohm] ohm end to end, [format %.2f [expr {$finger_delay * 1e12}]] ps to its middle"
set shares {}
foreach {part share} $em { lappend shares "$part [format %.2f $share]" }
puts $report "EM at [format %.3f $i_rms] A RMS, share of the limit: [join $shares {, }]"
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
quit -noprompt
