# lna_cascode layout: first stage of kudlna (Magic, batch)

# Cblk units, stacked in one column on the left edge
set cblk_units 6

load lna_cascode -silent
snap internal

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc port_label {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Generate a device and move its bounding box to x, y (um); flip mirrors it left to right.
proc place {name device x y params {flip 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$flip} { sideways }
    move to [um $x]i [um $y]i
    select clear
}

# 30 um MIM unit and its pitch in a column or row
set mim_width 31.86
set mim_height 30.4
set mim_pitch_x 33.06
set mim_pitch_y 32.8

# ---- Cblk: bottom plates (met3) on RFIN at the left edge, top plates (met4) on G1 ----------

# Flipped, so the bottom plate's met4 strip sits on the edge and the top plates face M1.
for {set unit 0} {$unit < $cblk_units} {incr unit} {
    set y [expr {$unit * $mim_pitch_y}]
    place xcblk$unit sky130_fd_pr__cap_mim_m3_1 0 $y {w 30 l 30} 1
    if {$unit > 0} {
        rect metal3 0 [expr {$y - 2.5}] $mim_width [expr {$y + 0.1}]
        rect metal4 1.855 [expr {$y - 2.8}] 31.465 [expr {$y + 0.4}]
    }
}
set cblk_top [expr {($cblk_units - 1) * $mim_pitch_y + $mim_height}]

# ---- M1 and M2 ----------------------------------------------------------------------------

# The generator draws w per finger and contacts alternate fingers at the top and
# at the bottom. M1 is two rows of 60 fingers of 2.5 um, the upper row (B) right
# above the lower (A), with one gate strap between them.
set x1 40.0
set y1a 7.8
set y1b [expr {$y1a + 3.8}]
set x2 44.8
set y2 18.2
place xm1a sky130_fd_pr__nfet_01v8 $x1 $y1a {w 2.5 l 0.15 nf 60 guard 0}
place xm1b sky130_fd_pr__nfet_01v8 $x1 $y1b {w 2.5 l 0.15 nf 60 guard 0}
place xm2 sky130_fd_pr__nfet_01v8 $x2 $y2 {w 5 l 0.15 nf 40 guard 0}
set m1_right [expr {$x1 + 29.09}]
set m1_top [expr {$y1b + 3.8}]
set m2_right [expr {$x2 + 19.49}]

# M1 gate straps and end bars
rect metal1 [expr {$x1 - 1.0}] [expr {$y1a - 0.4}] [expr {$m1_right + 1.0}] [expr {$y1a + 0.28}]
rect metal1 [expr {$x1 - 1.0}] [expr {$y1a + 3.1}] [expr {$m1_right + 1.0}] [expr {$y1b + 0.28}]
rect metal1 [expr {$x1 - 1.0}] [expr {$y1b + 3.1}] [expr {$m1_right + 1.0}] $m1_top
rect metal1 [expr {$x1 - 1.0}] [expr {$y1a - 0.4}] [expr {$x1 - 0.4}] $m1_top
rect metal1 [expr {$m1_right + 0.4}] [expr {$y1a - 0.4}] [expr {$m1_right + 1.0}] $m1_top

# M2 gate straps and end bars
rect metal1 [expr {$x2 - 1.0}] [expr {$y2 - 0.4}] [expr {$m2_right + 1.0}] [expr {$y2 + 0.28}]
rect metal1 [expr {$x2 - 1.0}] [expr {$y2 + 5.6}] [expr {$m2_right + 1.0}] [expr {$y2 + 6.3}]
rect metal1 [expr {$x2 - 1.0}] [expr {$y2 - 0.4}] [expr {$x2 - 0.4}] [expr {$y2 + 6.3}]
rect metal1 [expr {$m2_right + 0.4}] [expr {$y2 - 0.4}] [expr {$m2_right + 1.0}] [expr {$y2 + 6.3}]

# Source stripes are the even ones. In M1 the sources of both rows face the
# middle, where one LS bus takes them, and the drains face the outer edges.
# In M2 sources take the lower half of the fingers and drains the upper half.
# M1's vias are 1.0 um long because at 0.9 um Magic puts the end cuts 0.055 um
# from the via's edge, and the 0.23 um stripe then fails via.5a.
for {set stripe 0} {$stripe <= 60} {incr stripe} {
    set left [expr {$x1 + 0.015 + 0.48 * $stripe}]
    if {$stripe % 2 == 0} {
        rect via1 $left [expr {$y1a + 1.9}] [expr {$left + 0.26}] [expr {$y1a + 2.9}]
        rect via1 $left [expr {$y1b + 0.5}] [expr {$left + 0.26}] [expr {$y1b + 1.5}]
    } else {
        rect via1 $left [expr {$y1a + 0.5}] [expr {$left + 0.26}] [expr {$y1a + 1.5}]
        rect via1 $left [expr {$y1b + 1.9}] [expr {$left + 0.26}] [expr {$y1b + 2.9}]
    }
}
for {set stripe 0} {$stripe <= 40} {incr stripe} {
    set left [expr {$x2 + 0.015 + 0.48 * $stripe}]
    if {$stripe % 2 == 0} {
        rect via1 $left [expr {$y2 + 0.55}] [expr {$left + 0.26}] [expr {$y2 + 2.55}]
    } else {
        rect via1 $left [expr {$y2 + 3.05}] [expr {$left + 0.26}] [expr {$y2 + 5.35}]
    }
}

# LS: the middle bus over the centre gate strap, down in met3 to a wide pad on
# the bottom edge. The bus is over 3 um wide, so the CAS buses keep 0.3 um from it.
rect metal2 $x1 [expr {$y1a + 1.85}] $m1_right [expr {$y1b + 1.55}]
rect via2 [expr {$x1 + 0.2}] [expr {$y1a + 3.0}] [expr {$m1_right - 0.2}] [expr {$y1b + 0.38}]
rect metal3 $x1 0 $m1_right [expr {$y1b + 0.5}]

# CAS: the two drain buses, joined past M1's right end bar, and M2's sources in
# one met2 plate. Only the link up to M2 crosses a gate strap, to keep G1 off CAS.
set cas_right [expr {$m1_right + 2.2}]
rect metal2 $x1 [expr {$y1a + 0.45}] $cas_right [expr {$y1a + 1.55}]
rect metal2 $x1 [expr {$y1b + 1.85}] $cas_right [expr {$y1b + 2.95}]
rect metal2 [expr {$m1_right + 1.2}] [expr {$y1a + 0.45}] $cas_right [expr {$y1b + 2.95}]
rect metal2 $x2 [expr {$y1b + 1.85}] $m2_right [expr {$y2 + 2.65}]

# LD: M2 drains up to met3, across to the LD pad and on to Cq in met4
rect metal2 $x2 [expr {$y2 + 2.95}] $m2_right [expr {$y2 + 5.45}]
rect metal2 46 [expr {$y2 + 2.95}] 62 29.5
rect via2 46.2 26.4 61.8 29.3
rect metal3 46 26.2 84 29.5
rect metal3 76 0 84 29.5
rect via3 76.2 25.6 83.8 27.4

# ---- G1: gate bars to Cblk in met4 and to Rg in met2 -------------------------------------

rect metal1 36.6 [expr {$y1a - 0.4}] [expr {$x1 - 0.4}] $m1_top
rect via1 36.8 [expr {$y1a - 0.2}] 38.7 [expr {$m1_top - 0.2}]
rect metal2 36.7 6.95 38.9 [expr {$m1_top - 0.1}]
rect via2 36.85 [expr {$y1a + 0.1}] 38.75 [expr {$m1_top - 0.4}]
rect metal3 36.75 $y1a 38.85 [expr {$m1_top - 0.3}]
rect via3 36.85 [expr {$y1a + 0.1}] 38.75 [expr {$m1_top - 0.4}]
rect metal4 30.5 [expr {$y1a - 0.4}] 39.3 $m1_top

# Rg, straight up beside the Cblk column; its top end is VB1
set rg_length 27
set rg_top [expr {6.0 + $rg_length + 5.55}]
place xrg sky130_fd_pr__res_high_po_0p35 33.0 6.0 [list w 0.35 l $rg_length]
rect metal1 33.7 6.86 34.3 8.965
rect via1 33.75 7.0 34.25 8.8
rect metal2 33.65 6.95 38.9 8.85

# Rdc, 18 um beside the top Cblk unit: RFIN end to the bottom plates in met3,
# VSSRF end down a met1 line, past the spine's end and M2, to M1's ring
place xrdc sky130_fd_pr__res_high_po_0p35 35.0 140.0 {w 0.35 l 18}
rect metal1 35.7 161.125 36.3 167.0
rect via1 35.75 165.5 36.25 166.5
rect metal2 35.6 165.3 36.4 166.7
rect via2 35.7 165.5 36.3 166.5
rect metal3 28.0 165.2 36.5 166.8
rect metal1 35.7 15.75 36.3 142.965

# Rs and Cs, the input's damping from RFIN to VSSRF, in the free corner above the
# decap: the first Rs's top contact on RFIN, its bottom contact up to Cs's top
# plate, and Cs's bottom plate down to the VSSRF line of Rdc
place xrs sky130_fd_pr__res_high_po_5p73 40.0 150.0 {w 5.73 l 0.51}
rect metal3 36.0 165.2 45.0 166.8
rect metal3 43.0 153.6 45.0 166.8
rect metal2 43.0 153.6 45.0 155.4
rect via1 43.2 153.8 44.8 155.2
rect via2 43.2 153.8 44.8 155.2
place xcs sky130_fd_pr__cap_mim_m3_1 50.0 149.0 {w 7 l 7}
rect metal1 46.0 150.9 48.6 152.9
rect via1 47.6 151.2 48.4 152.6
rect metal2 47.4 151.0 48.6 152.8
rect via2 47.6 151.2 48.4 152.6
rect metal3 47.4 151.0 48.6 152.8
rect via3 47.6 151.2 48.4 152.6
rect metal4 47.4 151.0 50.8 152.8
rect metal1 35.7 141.0 52.0 142.0

# second Rs above the first, bottom contact on RFIN, top contact to Cs's plate
place xrs2 sky130_fd_pr__res_high_po_5p73 40.0 157.5 {w 5.73 l 0.51}
rect metal2 43.0 158.4 45.0 160.4
rect via1 43.2 158.6 44.8 160.2
rect via2 43.2 158.6 44.8 160.2
rect metal1 46.0 160.9 48.6 162.9
rect via1 47.6 161.2 48.4 162.6
rect metal2 47.4 161.0 48.6 162.8
rect via2 47.6 161.2 48.4 162.6
rect metal3 47.4 161.0 48.6 162.8
rect via3 47.6 161.2 48.4 162.6
rect metal4 47.4 151.0 48.6 162.8
rect via1 50.3 141.15 51.7 141.85
rect metal2 50.1 140.9 51.9 142.1
rect via2 50.3 141.15 51.7 141.85
rect metal3 50.0 140.9 52.0 149.5

# ---- substrate ring around M1, on VSSRF -------------------------------------------------

# One tap line as the generator draws its guard rings, with met1 over it
proc tap_line {xa ya xb yb} {
    set ax [expr {$xa - 0.085}]
    set ay [expr {$ya - 0.085}]
    set bx [expr {$xb + 0.085}]
    set by [expr {$yb + 0.085}]
    set inset_x [expr {$ya == $yb ? 0.3 : 0}]
    set inset_y [expr {$ya == $yb ? 0 : 0.3}]
    rect locali $ax $ay $bx $by
    rect psc [expr {$ax + $inset_x}] [expr {$ay + $inset_y}] [expr {$bx - $inset_x}] [expr {$by - $inset_y}]
    rect psd $ax $ay $bx $by
    rect mcon [expr {$ax + $inset_x}] [expr {$ay + $inset_y}] [expr {$bx - $inset_x}] [expr {$by - $inset_y}]
    rect metal1 [expr {$ax - 0.165}] [expr {$ay - 0.165}] [expr {$bx + 0.165}] [expr {$by + 0.165}]
}

proc tap_ring {left bottom right top {with_top 1}} {
    tap_line $left $bottom $right $bottom
    if {$with_top} { tap_line $left $top $right $top }
    tap_line $left $bottom $left $top
    tap_line $right $bottom $right $top
}

# The top side runs in the gap between M1's upper gate strap and M2's lower one.
set ring_top 16.0
tap_ring 35.9 5.9 73.5 $ring_top

# VSSRF pad below the ring
rect metal1 35.65 4.5 39.0 6.15
rect via1 36.1 4.6 38.9 6.0
rect metal2 36.0 0 39.0 6.1

# The ring's own substrate region
# Both grounds tap the one p-substrate. Extraction and LVS keep VSSRF apart
# from VSS only because isosub (SUBCUT, 81/53) cuts the ring's region out.
# M2 and its VSS ring must stay wholly above the cut's top edge.
rect isosub 35.35 5.3 74.05 [expr {$ring_top + 0.6}]

# VSS spine above the ring, with a tap strip under it
# The strip ties the substrate outside the cut, and with it the bodies of Mq
# and of every resistor, to VSS by metal.
tap_line 37.0 28.5 156.5 28.5
rect metal1 36.6 27.5 157.0 29.5

# ---- substrate ring around M2, on VSS ---------------------------------------------------

# M2's drain junction is on LD, so its body stays on VSS, in the substrate
# outside the cut. The spine's strip is the ring's top side. The sides stop
# short of it to keep the tap contacts apart, and meet the spine in met1.
tap_ring 42.6 17.2 66.8 28.0 0

# ---- VBC: M2 gate to the VBC column, Mq and Cvbc -----------------------------------------

# up to met2 at the end bar, inside M2's ring
rect metal1 [expr {$m2_right + 0.4}] [expr {$y2 - 0.2}] [expr {$m2_right + 1.8}] [expr {$y2 + 1.8}]
rect via1 [expr {$m2_right + 1.0}] $y2 [expr {$m2_right + 1.7}] [expr {$y2 + 1.6}]
rect metal2 [expr {$m2_right + 0.9}] [expr {$y2 - 0.1}] 88.0 [expr {$y2 + 1.7}]
rect metal2 86.0 0 88.0 31.5
rect metal2 86.0 30.0 172.5 31.5

# ---- Cq: top plates on LD, bottom plates on DEQ ----------------------------------------

place xcq1 sky130_fd_pr__cap_mim_m3_1 90.0 2.0 {w 22.6 l 22.6}
place xcq2 sky130_fd_pr__cap_mim_m3_1 115.66 2.0 {w 22.6 l 22.6}
rect metal4 90.395 24.0 112.605 27.5
rect metal4 116.055 24.0 138.265 27.5
rect metal4 76.0 25.5 138.265 27.5
rect metal3 114.3 2.0 115.8 25.0

# DEQ to Rq and Mq
rect metal3 139.9 7.9 146.2 12.1
rect via2 144.3 8.1 146.0 11.9
rect metal2 144.2 7.9 146.3 12.1
place xrq sky130_fd_pr__res_high_po_1p41 147.0 3.0 {w 1.41 l 2}
rect via1 147.95 8.0 149.1 9.8
rect metal2 146.2 7.9 149.2 9.9
place xmq sky130_fd_pr__nfet_01v8 151.0 3.0 {w 2.5 l 0.15 nf 1}
rect via1 151.705 4.4 151.965 6.2
rect metal2 148.5 4.4 151.965 6.2
rect metal2 148.5 4.4 149.2 9.9

# Mq source and Rq to VSS, Mq gate to VBC
rect via1 152.145 4.4 152.405 6.2
rect metal2 152.145 4.4 156.0 6.2
rect metal1 147.88 1.0 149.19 5.965
rect metal1 147.88 1.0 157.0 2.0
rect via1 155.1 1.1 156.4 1.9
rect metal2 155.0 0 156.5 29.5
rect via1 155.1 27.6 156.4 29.4
rect metal1 151.91 3.4 152.2 3.89
rect metal1 151.78 6.71 152.34 7.9
rect via1 151.81 7.2 152.31 7.8
rect metal2 151.7 7.1 152.4 31.5

# Cvbc: top plate on VBC, bottom plate on VSS
place xcvbc sky130_fd_pr__cap_mim_m3_1 159.0 2.0 {w 22 l 22}
rect metal3 155.0 3.0 159.5 10.0
rect via2 155.1 3.1 156.4 9.9
rect metal4 165.0 23.0 172.0 31.7
rect metal3 165.0 29.7 172.0 31.7
rect via2 165.2 30.05 171.8 31.45
rect via3 165.2 29.9 171.8 31.5

# ---- supply decap: ten 30 um units over the middle, damped by six Rdd to VSS -------------

set cdd_units 10
set cdd_columns 4
set cdd_x 37.0
set cdd_y 40.0
for {set unit 0} {$unit < $cdd_units} {incr unit} {
    set column [expr {$unit % $cdd_columns}]
    set row [expr {$unit / $cdd_columns}]
    set x [expr {$cdd_x + $column * $mim_pitch_x}]
    set y [expr {$cdd_y + $row * $mim_pitch_y}]
    place xcdd$unit sky130_fd_pr__cap_mim_m3_1 $x $y {w 30 l 30}
    if {$row > 0} {
        rect metal3 $x [expr {$y - 2.5}] [expr {$x + $mim_width}] [expr {$y + 0.1}]
        rect metal4 [expr {$x + 0.395}] [expr {$y - 2.8}] [expr {$x + 30.005}] [expr {$y + 0.4}]
    } else {
        rect metal4 [expr {$x + 0.395}] 38.0 [expr {$x + 30.005}] [expr {$y + 0.6}]
    }
    if {$column > 0} {
        rect metal3 [expr {$x - 1.36}] $y [expr {$x + 0.14}] [expr {$y + $mim_height}]
    }
}
set cdd_top [expr {$cdd_y + (($cdd_units - 1) / $cdd_columns) * $mim_pitch_y + $mim_height}]

# VDD bar under the array, out to the right edge
set right_edge 182.86
rect metal4 $cdd_x 36.5 $right_edge 38.5

# Rdd: VSS ends on the spine, DD ends up to the array's bottom plates
for {set unit 0} {$unit < 6} {incr unit} {
    set x [expr {37.0 + 7.8 * $unit}]
    place xrdd$unit sky130_fd_pr__res_high_po_5p73 $x 30.5 {w 5.73 l 0.51}
    rect metal1 [expr {$x + 0.85}] 29.0 [expr {$x + 6.54}] 31.5
    rect via1 [expr {$x + 1.0}] 34.0 [expr {$x + 6.4}] 35.8
    rect metal2 [expr {$x + 0.9}] 33.9 [expr {$x + 6.5}] 35.9
    rect via2 [expr {$x + 1.0}] 34.0 [expr {$x + 6.4}] 35.8
    rect metal3 [expr {$x + 0.9}] 33.9 [expr {$x + 6.5}] [expr {$cdd_y + 0.5}]
}

# VB1 up to the top edge
set top_edge [expr {max($cblk_top, $cdd_top)}]
rect metal1 33.7 [expr {$rg_top - 2.695}] 34.3 [expr {$rg_top - 0.59}]
rect via1 33.75 [expr {$rg_top - 2.55}] 34.25 [expr {$rg_top - 0.75}]
rect metal2 33.4 [expr {$rg_top - 2.65}] 34.6 $top_edge

# ---- ports ------------------------------------------------------------------------------

port_label RFIN 1 metal3 0 10.0 1.0 20.0
port_label VB1 2 metal2 33.4 [expr {$top_edge - 1.0}] 34.6 $top_edge
port_label VBC 3 metal2 86.0 0 88.0 1.0
port_label LS 4 metal3 $x1 0 $m1_right 1.0
port_label LD 5 metal3 76.0 0 84.0 1.0
port_label VDD 6 metal4 [expr {$right_edge - 1.0}] 36.5 $right_edge 38.5
port_label VSS 7 metal2 155.0 0 156.5 1.0
port_label VSSRF 8 metal2 36.0 0 39.0 1.0

select top cell
gds write lna_cascode
quit -noprompt
