# kudlna_macro: the four drawn blocks assembled into one hard macro (Magic, batch)

gds readonly true
foreach block {lna_cascode lna_fb lna_bias lna_trimdac} {
    gds read $block.gds
}
load kudlna_macro -silent
snap internal

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name index direction use layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# A leaf with its bounding box's lower left corner at x, y
proc block {name cell x y {orientation ""}} {
    box 0 0 0 0
    getcell $cell child 0 0
    identify $name
    select cell $name
    if {$orientation ne ""} { $orientation }
    move to [um $x]i [um $y]i
    select clear
}

# Vias from metal (from + 1) up to metal (to + 1), centred at x, y, with pads
# on the metals between them for their minimum area
set stack_layers {via1 via2 via3 via4}
set stack_size {0.26 0.28 0.32 1.18}
proc stack {x y from to} {
    global stack_layers stack_size
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $stack_size $level] / 2.0}]
        box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
            [um [expr {$x + $half}]] [um [expr {$y + $half}]]
        sky130::[lindex $stack_layers $level]_draw
        if {$level > $from} {
            rect metal[expr {$level + 1}] [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        }
    }
}

# ---- floorplan -----------------------------------------------------------------------

# lna_cascode on the left with its coil pins on the bottom edge. The right
# column holds lna_fb at the bottom, beside LD, then lna_bias turned upside
# down so that VBP and EN face lna_fb, then lna_trimdac. The channel between
# the columns carries the two supply stripes on met5 and the signal risers on
# met3. Signals run across on met2, and LD and lna_fb's supplies on met4.
set cascode_width 182.86
set cascode_height 194.4
set vss_x 185.0
set vdd_x 191.0
set stripe 4.0
set column_x 207.0
set fb_height 50.0
set fb_width 118.38
set bias_y [expr {$fb_height + 10.0}]
set bias_top [expr {$bias_y + 64.7}]
set dac_y [expr {$bias_top + 8.0 + 34.725}]
set top_edge [expr {$cascode_height + 4.0}]
set right_edge [expr {$column_x + $fb_width}]

block xcas lna_cascode 0 0
block xfb lna_fb $column_x 0
block xbias lna_bias $column_x $bias_y upsidedown
block xdac lna_trimdac $column_x [expr {$dac_y - 34.725}]

# lna_bias's left-edge pins, upside down, and lna_trimdac's, in macro y
foreach {net y} {VDD 48.8 IBIAS 48.0 VB1 47.2 VBC 44.0 VSS 39.0} {
    set bias_pin($net) [expr {$bias_y + 65.0 - $y}]
}
foreach {net y} {EN -16.4 TRIM3 -17.0 TRIM2 -17.6 TRIM1 -18.2 TRIM0 -18.8 VDD -29.2} {
    set dac_pin($net) [expr {$dac_y + $y}]
}
set dac_top [expr {$dac_y + 6.8}]
set dac_x [expr {$column_x + 6.0}]

# ---- supply stripes ------------------------------------------------------------------

rect metal5 $vss_x 0 [expr {$vss_x + $stripe}] $top_edge
rect metal5 $vdd_x 0 [expr {$vdd_x + $stripe}] $top_edge
set vss_mid [expr {$vss_x + $stripe / 2.0}]
set vdd_mid [expr {$vdd_x + $stripe / 2.0}]

# lna_cascode: VSS from the Cvbc bottom plate on met3, VDD from the decap bar on met4
rect metal3 $cascode_width 6.0 [expr {$vss_x + $stripe}] 20.0
rect metal4 [expr {$vss_x + 0.5}] 10.0 [expr {$vss_x + $stripe - 0.5}] 16.0
foreach y {11.0 13.0 15.0} {
    stack $vss_mid $y 2 4
}
rect metal4 $cascode_width 36.5 [expr {$vdd_x + $stripe}] 38.5
stack $vdd_mid 37.5 3 4

# lna_bias and lna_trimdac supplies, met2 stubs into via stacks under the stripes
proc supply_stub {y x_pin stripe_mid} {
    rect metal2 [expr {$stripe_mid - 0.7}] [expr {$y - 0.2}] $x_pin [expr {$y + 0.2}]
    stack $stripe_mid $y 1 4
}
supply_stub $bias_pin(VDD) $column_x $vdd_mid
supply_stub $bias_pin(VSS) $column_x $vss_mid
supply_stub $dac_pin(VDD) $column_x $vdd_mid

# lna_trimdac's VSS rail is met1 along its left edge
set dac_vss_y [expr {$dac_y - 33.0}]
rect metal1 [expr {$column_x - 0.3}] [expr {$dac_vss_y - 0.3}] [expr {$column_x + 1.0}] [expr {$dac_vss_y + 0.3}]
rect metal2 [expr {$vss_mid - 0.7}] [expr {$dac_vss_y - 0.2}] [expr {$column_x + 1.0}] [expr {$dac_vss_y + 0.2}]
stack [expr {$column_x + 0.5}] $dac_vss_y 0 1
stack $vss_mid $dac_vss_y 1 4

# ---- signal risers -------------------------------------------------------------------

# Each net between blocks takes a met2 stub from its pin at the column's edge,
# a via2 and a met3 riser in the channel.
proc riser {x y1 y2} {
    global top_edge
    set low [expr {min($y1, $y2) - 0.2}]
    set high [expr {min(max($y1, $y2) + 0.2, $top_edge)}]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}
proc stub {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}
proc turn {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

set riser_x(VBC) 196.6
set riser_x(VB1) 197.6
set riser_x(IBIAS) 198.6
set riser_x(EN) 199.6
set riser_x(TRIM3) 200.6
set riser_x(TRIM2) 201.6
set riser_x(TRIM1) 202.6
set riser_x(TRIM0) 203.6

# VBC: lna_bias down to lna_cascode's VBC line at y 30.75, which ends at x 172.5
set vbc_y 30.75
stub 172.0 $riser_x(VBC) $vbc_y
rect metal2 172.0 30.0 174.0 31.5
turn $riser_x(VBC) $vbc_y
riser $riser_x(VBC) $vbc_y $bias_pin(VBC)
turn $riser_x(VBC) $bias_pin(VBC)
stub $riser_x(VBC) $column_x $bias_pin(VBC)

# VB1: lna_bias up and over lna_cascode to its VB1 pin on the top edge
set vb1_y [expr {$cascode_height + 1.6}]
riser $riser_x(VB1) $bias_pin(VB1) $vb1_y
turn $riser_x(VB1) $bias_pin(VB1)
stub $riser_x(VB1) $column_x $bias_pin(VB1)
turn $riser_x(VB1) $vb1_y
rect metal2 33.4 $cascode_height 34.6 [expr {$vb1_y + 0.15}]
stub 33.4 $riser_x(VB1) $vb1_y

# IBIAS: lna_trimdac's top edge, over to the channel and down to lna_bias
set ibias_y [expr {$cascode_height + 2.4}]
set ibias_x [expr {$dac_x + 64.2}]
rect metal1 [expr {$ibias_x - 0.16}] $dac_top [expr {$ibias_x + 0.16}] [expr {$ibias_y + 0.2}]
stack $ibias_x $ibias_y 0 1
stub $riser_x(IBIAS) $ibias_x $ibias_y
turn $riser_x(IBIAS) $ibias_y
riser $riser_x(IBIAS) $bias_pin(IBIAS) $ibias_y
turn $riser_x(IBIAS) $bias_pin(IBIAS)
stub $riser_x(IBIAS) $column_x $bias_pin(IBIAS)

# EN and TRIM: lna_trimdac's left edge up to the macro's top edge
foreach net {EN TRIM3 TRIM2 TRIM1 TRIM0} {
    riser $riser_x($net) $dac_pin($net) $top_edge
    turn $riser_x($net) $dac_pin($net)
    stub $riser_x($net) $column_x $dac_pin($net)
}

# EN also down to lna_bias's EN pin, which faces lna_fb
set en_y [expr {$bias_y - 3.0}]
set bias_en_x [expr {$column_x + 46.0}]
riser $riser_x(EN) $en_y $dac_pin(EN)
turn $riser_x(EN) $en_y
stub $riser_x(EN) $bias_en_x $en_y
rect metal2 [expr {$bias_en_x - 0.2}] [expr {$en_y - 0.15}] [expr {$bias_en_x + 0.2}] [expr {$bias_y + 0.5}]

# IREF straight up to the top edge
set iref_x [expr {$dac_x + 64.9}]
rect metal1 [expr {$iref_x - 0.16}] $dac_top [expr {$iref_x + 0.16}] $top_edge

# ---- lna_fb --------------------------------------------------------------------------

# LD: over lna_cascode on met5 from the Cq strap, down to met4 short of the
# stripes, under them and on to lna_fb's IN pad on its left edge
rect metal5 118.0 25.0 183.4 28.8
rect via4 118.2 25.7 121.8 27.3
rect via4 181.8 26.0 183.2 28.0
rect metal4 181.6 25.6 199.0 28.2
rect metal4 197.0 7.0 199.0 28.2
rect metal4 197.0 7.0 [expr {$column_x + 1.0}] 11.0

# lna_fb's supplies on its top edge, up to met4 and across to the stripes
set fb_vss_x [expr {$column_x + 3.25}]
set fb_vdd_x [expr {$column_x + 43.0}]
rect metal2 [expr {$fb_vss_x - 0.75}] $fb_height [expr {$fb_vss_x + 0.75}] 55.0
stack $fb_vss_x 55.0 1 3
rect metal4 [expr {$vss_mid - 0.7}] 54.4 [expr {$fb_vss_x + 0.7}] 55.6
stack $vss_mid 55.0 3 4
rect metal2 [expr {$fb_vdd_x - 2.0}] $fb_height [expr {$fb_vdd_x + 2.0}] 52.5
stack $fb_vdd_x 52.5 1 3
rect metal4 [expr {$vdd_mid - 0.7}] 51.9 [expr {$fb_vdd_x + 0.7}] 53.1
stack $vdd_mid 52.5 3 4

# G and FB joined over the top edge
rect metal2 [expr {$column_x + 9.5}] $fb_height [expr {$column_x + 14.0}] [expr {$fb_height + 1.0}]

# VBP from lna_bias's bottom edge down to lna_fb's
set fb_vbp_x [expr {$column_x + 64.07}]
set bias_vbp_x [expr {$column_x + 67.1}]
rect metal2 [expr {$fb_vbp_x - 0.5}] $fb_height [expr {$fb_vbp_x + 0.5}] 56.5
stack $fb_vbp_x 56.5 1 3
rect metal4 [expr {$fb_vbp_x - 0.7}] 55.9 [expr {$bias_vbp_x + 0.5}] 57.1
rect metal4 [expr {$bias_vbp_x - 0.5}] 55.9 [expr {$bias_vbp_x + 0.5}] [expr {$bias_y + 0.5}]

# ---- pins ----------------------------------------------------------------------------

pin VDD 1 inout power metal5 $vdd_x 0 [expr {$vdd_x + $stripe}] 1.0
pin VSS 2 inout ground metal5 $vss_x 0 [expr {$vss_x + $stripe}] 1.0
pin VSSRF 3 inout ground metal2 36.0 0 39.0 1.0
pin RFIN 4 input analog metal3 0 10.0 1.0 20.0
pin RFOUT 5 output analog metal3 [expr {$right_edge - 1.0}] 10.0 $right_edge 20.0
pin LS 6 inout analog metal3 40.0 0 69.09 1.0
pin LD 7 inout analog metal3 76.0 0 84.0 1.0
pin IREF 8 input analog metal1 [expr {$iref_x - 0.16}] [expr {$top_edge - 0.5}] [expr {$iref_x + 0.16}] $top_edge
set index 9
foreach net {EN TRIM3 TRIM2 TRIM1 TRIM0} {
    pin $net $index input signal metal3 [expr {$riser_x($net) - 0.2}] [expr {$top_edge - 0.5}] \
        [expr {$riser_x($net) + 0.2}] $top_edge
    incr index
}

select top cell
drc catchup
puts "kudlna_macro: [drc listall count total]"
gds write kudlna_macro
lef write kudlna_macro -hide
quit -noprompt
