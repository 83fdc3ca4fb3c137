# lna_trimdac: unit array with dummy ring, leg switches and bit gates below it

snap internal

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vertical and horizontal wires, 0.3 um unless told
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# via1 with its metal pads, painted last so that the pads keep the cut
proc via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# device masters
# Each kind is generated once in a scratch cell and placed by its own origin.
load trimdac_scratch -silent
box 0 0 0 0
proc master {kind args} {
    set before [cellname list children trimdac_scratch]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 [incr ::master_count] {*}$args guard 0 topc 1 botc 0
    foreach child [cellname list children trimdac_scratch] {
        if {[lsearch $before $child] < 0} { return $child }
    }
    error "no new cell for $kind $args"
}
set master_count 0
set unit_cell [master nfet w 2 l 2 nf 1]
set p084_cell [master pfet w 0.84 l 0.15 nf 1]
set n042_cell [master nfet w 0.42 l 0.15 nf 1]
set n05_cell  [master nfet w 0.5 l 0.15 nf 1]
set n1_cell   [master nfet w 1 l 0.15 nf 1]
set n2_cell   [master nfet w 2 l 0.15 nf 1]
set n4_cell   [master nfet w 4 l 0.15 nf 1]
set n425_cell [master nfet w 4.25 l 0.15 nf 2]
set n6_cell   [master nfet w 6 l 0.15 nf 2]

load lna_trimdac -silent
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ---- unit array ----------------------------------------------------------------------

# Columns 0-18 and rows 0-2 hold the 57 units, and column -1, column 19, row -1 and
# row 3 are the dummy ring. Letters name each unit's source line: R the reference
# diode, U the base leg, A-D legs 0-3. Every leg is symmetric about leg 0 in the
# centre, and R and U alternate through the rest. X is a spare base unit with its
# source and drain on the ref line: the base leg has 17 units, which moves the
# trim range down by one code.
set pitch_x 3.0
set pitch_y 4.5
set pattern {
    {R U R U R U R D C D C D R U R U R U R}
    {X R U R U R R D B A B D R R U R U R U}
    {R U R U R U R D C D C D R U R U R U R}
}
proc column_x {column} { return [expr {$column * $::pitch_x}] }
proc row_y {row} { return [expr {-$row * $::pitch_y}] }

# unit geometry about its origin
set strip 1.145
set diff_top 0.845
set diff_bottom -1.155

# m2 lines over each row, offsets from the row's origin
array set slot {IREF 1.1625 IBIAS 0.55 ref -0.05 base -0.65 leg3 -1.25 leg2 -1.85 leg1 -1.85 leg0 -2.45}
array set source_net {R ref U base A leg0 B leg1 C leg2 D leg3 X ref}

# risers right of the ring
array set riser {leg0 60.0 leg1 60.7 leg2 61.4 leg3 62.1 base 62.8 ref 63.5 IBIAS 64.2 IREF 64.9}
set top_edge 6.8

for {set row -1} {$row <= 3} {incr row} {
    for {set column -1} {$column <= 19} {incr column} {
        place $unit_cell [column_x $column] [row_y $row]
    }
}

# active units
for {set row 0} {$row < 3} {incr row} {
    set y [row_y $row]
    set letters [lindex $pattern $row]

    # IREF gate strap along the row
    rect m1 [expr {[column_x 0] - 0.98}] [expr {$y + 1.005}] [expr {[column_x 18] + 1.26}] [expr {$y + 1.32}]

    for {set column 0} {$column < 19} {incr column} {
        set x [column_x $column]
        set letter [lindex $letters $column]
        set net $source_net($letter)

        # source down to its line
        set source_y [expr {$y + $slot($net)}]
        vwire m1 [expr {$x - $strip}] [expr {$y + $diff_bottom + 0.1}] [expr {$source_y - 0.16}] 0.23
        via [expr {$x - $strip}] $source_y
        if {![info exists first_via($net)]} { set first_via($net) [expr {$x - $strip}] }

        # drain to the gate strap, to the ref line (spare) or to IBIAS
        if {$letter eq "R"} {
            rect m1 [expr {$x + 1.03}] [expr {$y + $diff_top - 0.1}] [expr {$x + 1.26}] [expr {$y + 1.1}]
        } elseif {$letter eq "X"} {
            via [expr {$x + $strip}] [expr {$y + $slot(ref)}]
        } else {
            via [expr {$x + $strip}] [expr {$y + $slot(IBIAS)}]
            if {![info exists first_via(IBIAS)]} { set first_via(IBIAS) [expr {$x + $strip}] }
        }
    }
    via [column_x 18] [expr {$y + $slot(IREF)}]
    set first_via(IREF) [column_x 18]

    # row lines out to the risers
    foreach net [array names first_via] {
        set line_y [expr {$y + $slot($net)}]
        hwire m2 $line_y [expr {$first_via($net) - 0.16}] [expr {$riser($net) + 0.16}]
        via $riser($net) $line_y
        lappend riser_ends($net) $line_y
    }
    unset first_via
}

# ---- dummy ring and substrate ring ---------------------------------------------------

# Dummies have gate, drain and source on VSS, so LVS drops them.
set ring_left -5.4
set ring_right 59.4
set ring_bottom -15.6
set ring_top [expr {$top_edge - 0.13}]
proc dummy {column row} {
    set x [column_x $column]
    set y [row_y $row]
    rect m1 [expr {$x - 1.26}] [expr {$y + 0.745}] [expr {$x + 1.26}] [expr {$y + 1.235}]
    if {$row == -1} {
        rect m1 [expr {$x - 0.98}] [expr {$y + 1.0}] [expr {$x + 0.98}] [expr {$::ring_top - 0.3}]
    } elseif {$row == 3} {
        rect m1 [expr {$x - 1.26}] [expr {$::ring_bottom + 0.3}] [expr {$x - 1.03}] [expr {$y - 1.0}]
        rect m1 [expr {$x + 1.03}] [expr {$::ring_bottom + 0.3}] [expr {$x + 1.26}] [expr {$y - 1.0}]
    } elseif {$column == -1} {
        rect m1 [expr {$::ring_left + 0.3}] [expr {$y - 0.6}] [expr {$x - 1.03}] [expr {$y + 0.4}]
    } else {
        rect m1 [expr {$x + 1.03}] [expr {$y - 0.6}] [expr {$::ring_right - 0.3}] [expr {$y + 0.4}]
    }
}
for {set column -1} {$column <= 19} {incr column} {
    dummy $column -1
    dummy $column 3
}
for {set row 0} {$row < 3} {incr row} {
    dummy -1 $row
    dummy 19 $row
}

# p-tap band, 0.6 um wide, contacts down its middle
proc tap_band {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
    }
}
tap_band $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
tap_band $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
tap_band $ring_left [expr {$ring_bottom + 0.6}] [expr {$ring_left + 0.6}] [expr {$ring_top - 0.6}]
tap_band [expr {$ring_right - 0.6}] [expr {$ring_bottom + 0.6}] $ring_right [expr {$ring_top - 0.6}]

# ---- switches and bit gates ----------------------------------------------------------

# Gate wires run on m2 lines above the device row, drain and source wires on m2
# lines below it, and each terminal reaches its line by a straight m1 stub.
set device_top -22.4
array set upper {EN -16.4 TRIM3 -17.0 TRIM2 -17.6 TRIM1 -18.2 TRIM0 -18.8 off -19.4 on -20.0 base -20.6 ref -21.2}
array set lower {VDD -29.2 off -29.8 mid -30.4 on -31.0 leg0 -31.6 leg1 -32.2 leg2 -32.8 leg3 -33.4}
set rail_bottom -34.6
set rail_top -34.0
set left_edge -6.0
set base_switch_x 37.6
set ref_switch_x 41.2
set vdd_feedthrough_x 39.4
set rail_right 42.5

# xsref's gate is on VDD, on the off track past the last bit
set upper(VDD) $upper(off)

# nf=1 device with its diffusion top on device_top: gate up, both strips down
proc small {cell width kind x gate_line left_line right_line} {
    if {$kind eq "p"} {
        set origin [expr {$::device_top - $width / 2.0 + 0.18}]
        set pad_bottom [expr {$::device_top + 0.205}]
    } else {
        set origin [expr {$::device_top - $width / 2.0 + 0.155}]
        set pad_bottom [expr {$::device_top + 0.16}]
    }
    place $cell $x $origin
    vwire m1 $x $pad_bottom $gate_line 0.29
    via $x $gate_line
    set bottom [expr {$::device_top - $width + 0.1}]
    foreach side {-0.22 0.22} line [list $left_line $right_line] {
        set strip_x [expr {$x + $side}]
        if {$line eq "VSS"} {
            vwire m1 $strip_x $bottom $::rail_top 0.23
        } else {
            vwire m1 $strip_x $bottom [expr {$line - 0.16}] 0.23
            via $strip_x $line
        }
    }
}

# line segment between the outermost of its stubs
proc segment {y xs} {
    set xs [lsort -real $xs]
    hwire m2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
}

# feedthrough past the device row
proc feedthrough {x from to} {
    vwire m1 $x $from $to
    via $x $from
    via $x $to
}

set leg_cells [list $n05_cell $n1_cell $n2_cell $n4_cell]
set leg_widths {0.5 1 2 4}
for {set bit 0} {$bit < 4} {incr bit} {
    set x0 [expr {-3.5 + 10.2 * $bit}]
    set trim $upper(TRIM$bit)

    # n-well and its VDD tap
    rect nwell [expr {$x0 - 0.55}] [expr {$device_top - 1.2}] [expr {$x0 + 3.6}] [expr {$device_top + 0.55}]
    rect nsd [expr {$x0 - 0.25}] [expr {$device_top - 0.84}] [expr {$x0 + 0.25}] $device_top
    rect li [expr {$x0 - 0.085}] [expr {$device_top - 0.78}] [expr {$x0 + 0.085}] [expr {$device_top - 0.06}]
    rect m1 [expr {$x0 - 0.145}] [expr {$device_top - 0.76}] [expr {$x0 + 0.145}] [expr {$device_top - 0.08}]
    rect nsc [expr {$x0 - 0.085}] [expr {$device_top - 0.7}] [expr {$x0 + 0.085}] [expr {$device_top - 0.14}]
    rect viali [expr {$x0 - 0.085}] [expr {$device_top - 0.7}] [expr {$x0 + 0.085}] [expr {$device_top - 0.14}]
    vwire m1 $x0 [expr {$device_top - 0.5}] [expr {$lower(VDD) - 0.16}] 0.29
    via $x0 $lower(VDD)

    # NAND of TRIM and EN, then the inverter
    small $p084_cell 0.84 p [expr {$x0 + 1.0}] $trim $lower(VDD) $lower(off)
    small $p084_cell 0.84 p [expr {$x0 + 2.0}] $upper(EN) $lower(VDD) $lower(off)
    small $p084_cell 0.84 p [expr {$x0 + 3.0}] $upper(off) $lower(VDD) $lower(on)
    feedthrough [expr {$x0 + 4.2}] $upper(off) $lower(off)
    feedthrough [expr {$x0 + 4.9}] $upper(on) $lower(on)
    small $n042_cell 0.42 n [expr {$x0 + 5.7}] $trim $lower(off) $lower(mid)
    small $n042_cell 0.42 n [expr {$x0 + 6.7}] $upper(EN) $lower(mid) VSS
    small $n042_cell 0.42 n [expr {$x0 + 7.7}] $upper(off) $lower(on) VSS

    # leg switch
    small [lindex $leg_cells $bit] [lindex $leg_widths $bit] n [expr {$x0 + 8.7}] $upper(on) $lower(leg$bit) VSS

    # local lines
    segment $upper(off) [list [expr {$x0 + 3.0}] [expr {$x0 + 7.7}]]
    segment $upper(on) [list [expr {$x0 + 4.9}] [expr {$x0 + 8.7}]]
    segment $lower(off) [list [expr {$x0 + 1.22}] [expr {$x0 + 5.48}]]
    segment $lower(mid) [list [expr {$x0 + 5.92}] [expr {$x0 + 6.48}]]
    segment $lower(on) [list [expr {$x0 + 3.22}] [expr {$x0 + 7.48}]]
    segment $lower(leg$bit) [list [expr {$x0 + 8.48}] $riser(leg$bit)]
    via $riser(leg$bit) $lower(leg$bit)
    hwire m2 $trim $left_edge [expr {$x0 + 5.86}]
    lappend riser_ends(leg$bit) $lower(leg$bit)
}

# Two-finger switches: the generator contacts the left gate at the bottom and the
# right one at the top, so a poly bar joins them at the top and the drain leaves on m2.
proc two_finger {cell width x gate_line drain_line} {
    set origin [expr {$::device_top - $width / 2.0}]
    place $cell $x $origin
    rect poly [expr {$x - 0.315}] [expr {$::device_top + 0.08}] [expr {$x + 0.2}] [expr {$::device_top + 0.25}]
    vwire m1 [expr {$x + 0.24}] [expr {$::device_top + 0.16}] $gate_line 0.29
    via [expr {$x + 0.24}] $gate_line
    via $x [expr {$::device_top - $width / 2.0}]
    vwire m2 $x [expr {$::device_top - $width / 2.0}] $drain_line
    set bottom [expr {$::device_top - $width}]
    rect m1 [expr {$x - 0.82}] $bottom [expr {$x - 0.365}] [expr {$bottom + 0.3}]
    rect m1 [expr {$x - 0.82}] $::rail_top [expr {$x - 0.535}] [expr {$bottom + 0.3}]
    rect m1 [expr {$x - 0.385}] [expr {$bottom - 0.6}] [expr {$x - 0.095}] [expr {$bottom - 0.16}]
    vwire m1 [expr {$x + 0.48}] [expr {$bottom + 0.1}] $::rail_top 0.23
}
two_finger $n425_cell 4.25 $base_switch_x $upper(EN) $upper(base)
two_finger $n6_cell 6 $ref_switch_x $upper(VDD) $upper(ref)
feedthrough $vdd_feedthrough_x $upper(VDD) $lower(VDD)
segment $upper(VDD) [list $vdd_feedthrough_x [expr {$ref_switch_x + 0.24}]]
segment $upper(base) [list $base_switch_x $riser(base)]
segment $upper(ref) [list $ref_switch_x $riser(ref)]
via $riser(base) $upper(base)
via $riser(ref) $upper(ref)
lappend riser_ends(base) $upper(base)
lappend riser_ends(ref) $upper(ref)

# chip-wide lines
hwire m2 $upper(EN) $left_edge [expr {$base_switch_x + 0.4}]
hwire m2 $lower(VDD) $left_edge [expr {$vdd_feedthrough_x + 0.16}]

# VSS rail, tapped, and joined to the ring at the left
rect m1 $left_edge $rail_bottom $rail_right $rail_top
rect psd $ring_left $rail_bottom $rail_right $rail_top
rect li $ring_left $rail_bottom $rail_right $rail_top
rect psc [expr {$ring_left + 0.2}] [expr {$rail_bottom + 0.215}] [expr {$rail_right - 0.2}] [expr {$rail_top - 0.215}]
rect viali [expr {$ring_left + 0.2}] [expr {$rail_bottom + 0.215}] [expr {$rail_right - 0.2}] [expr {$rail_top - 0.215}]
rect m1 $ring_left $rail_top [expr {$ring_left + 0.6}] $ring_bottom

# risers
foreach net {IREF IBIAS} {
    lappend riser_ends($net) $top_edge
}
foreach net [array names riser_ends] {
    set ends [lsort -real $riser_ends($net)]
    vwire m1 $riser($net) [expr {[lindex $ends 0] - 0.16}] [expr {min([lindex $ends end] + 0.16, $top_edge)}]
}

# ---- ports ---------------------------------------------------------------------------

port_label IREF m1 [expr {$riser(IREF) - 0.15}] [expr {$top_edge - 0.3}] [expr {$riser(IREF) + 0.15}] $top_edge
port_label IBIAS m1 [expr {$riser(IBIAS) - 0.15}] [expr {$top_edge - 0.3}] [expr {$riser(IBIAS) + 0.15}] $top_edge
foreach net {TRIM3 TRIM2 TRIM1 TRIM0 EN} {
    port_label $net m2 $left_edge [expr {$upper($net) - 0.15}] [expr {$left_edge + 0.3}] [expr {$upper($net) + 0.15}]
}
port_label VDD m2 $left_edge [expr {$lower(VDD) - 0.15}] [expr {$left_edge + 0.3}] [expr {$lower(VDD) + 0.15}]
port_label VSS m1 $left_edge $rail_bottom [expr {$left_edge + 0.3}] $rail_top

gds write lna_trimdac
quit -noprompt
