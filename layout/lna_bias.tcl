# lna_bias layout, run by make inside build/layout

load lna_bias -silent

# drawing helpers, coordinates in um
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {x y size} {
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} {
    square $x $y 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    square $x $y 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    square $x $y 0.32
    sky130::via3_draw
}

# met1 up to met3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# vertical met3 link, with via2 at both ends
proc link {x y1 y2} {
    rect metal3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.165}] \
        [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.165}]
    via2 $x $y1
    via2 $x $y2
}

# generator cell with its origin at (x, y)
proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
    select clear
}

# contact diffusion strip, in the manner of sky130::subconn_draw
proc tap {contact diffusion x1 y x2} {
    box [um $x1] [um $y] [um $x2] [um [expr {$y + 0.17}]]
    paint $contact
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint $diffusion
    rect mcon $x1 $y $x2 [expr {$y + 0.17}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.03}] [expr {$x2 + 0.06}] [expr {$y + 0.2}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Transistors are drawn with gate contacts on one side only: p-channel
# gates on top, n-channel gates below, so every source and drain strip can
# run straight into the routing channel between the rows. row_p is the top
# of the p-channel diffusion, row_n the bottom of the n-channel one. With
# contacts on one side the generator moves the channel 0.18 um (p) and
# 0.155 um (n) away from the cell's origin.
set row_p 57.4
set row_n 33.5

proc pfet {name x width length fingers {top ""}} {
    global row_p
    if {$top eq ""} {
        set top $row_p
    }
    set y [expr {$top - $width / 2.0 + 0.18}]
    device $name sky130::sky130_fd_pr__pfet_01v8 $x $y \
        w $width l $length nf $fingers guard 0 botc 0
}

proc nfet {name x width length fingers} {
    global row_n
    set y [expr {$row_n + $width / 2.0 - 0.155}]
    device $name sky130::sky130_fd_pr__nfet_01v8 $x $y \
        w $width l $length nf $fingers guard 0 topc 0
}

proc strip_x {x length fingers index} {
    return [expr {$x + ($index - $fingers / 2.0) * ($length + 0.29)}]
}

# routing channels, one met2 track a net
array set track {
    p_VDD 48.8 p_IBIAS 48.0 p_VB1 47.2 p_nv 46.4 p_pdn 45.6 p_enb 44.8 p_VBC 44.0
    n_VBC 43.0 n_enb 42.2 n_pdn 41.4 n_nv 40.6 n_VB1 39.8 n_VSS 39.0
}

proc bus {channel net x1 x2} {
    global track
    set y $track(${channel}_$net)
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# source or drain strip down to its track in the p channel
proc pstrip {x width net} {
    global row_p track
    set y $track(p_$net)
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] \
        [expr {$row_p - $width + 0.1}]
    via1 $x $y
}

# source or drain strip up to its track in the n channel
proc nstrip {x width net} {
    global row_n track
    set y $track(n_$net)
    rect metal1 [expr {$x - 0.115}] [expr {$row_n + $width - 0.1}] \
        [expr {$x + 0.115}] [expr {$y + 0.1}]
    via1 $x $y
}

# gate bars over the contact row of each kind
proc pbar {x1 x2} {
    global row_p
    rect metal1 $x1 [expr {$row_p + 0.205}] $x2 [expr {$row_p + 0.565}]
}

proc nbar {x1 x2} {
    global row_n
    rect metal1 $x1 [expr {$row_n - 0.52}] $x2 [expr {$row_n - 0.16}]
}

set gate_p [expr {$row_p + 0.385}]
set gate_n [expr {$row_n - 0.34}]

# p-channel mirror row
# Single 8 um fingers in one row, dummies at both ends: R is the M1 replica
# feed (xprep), P the diode (xp0), V the stage-2 load feed (xpv). xp0 and
# xprep are centred on the row and xpv takes the middle slot.
set order {D R P R R R R P R V R P R R R R P R D}
set drains {R VB1 P IBIAS V nv}
set pitch 2.0
set first 5.5
set index 0
foreach kind $order {
    set x [expr {$first + $index * $pitch}]
    pfet xm$index $x 8 1 1
    pstrip [expr {$x - 0.645}] 8 VDD
    if {$kind eq "D"} {
        pstrip [expr {$x + 0.645}] 8 VDD
        rect metal1 [expr {$x - 0.76}] [expr {$row_p - 0.3}] [expr {$x + 0.76}] \
            [expr {$row_p + 1.1}]
    } else {
        pstrip [expr {$x + 0.645}] 8 [dict get $drains $kind]
    }
    incr index
}
set last [expr {$first + ($index - 1) * $pitch}]
pbar [expr {$first + $pitch - 0.48}] [expr {$last - $pitch + 0.48}]
stack [expr {$first + $pitch}] $gate_p
link [expr {$first + $pitch}] $gate_p $track(p_IBIAS)

# n-well tap over the mirror row, reached through the dummies
tap nsc nsd [expr {$first - 0.6}] [expr {$row_p + 0.9}] [expr {$last + 0.6}]

# VBP diode beside the mirror, bottoms aligned, drain tied to its gates
set x_pd 44.0
set pd_top [expr {$row_p - 8 + 13}]
pfet xpd $x_pd 13 0.5 2 $pd_top
foreach index {0 2} {
    pstrip [strip_x $x_pd 0.5 2 $index] 8 VDD
}
pstrip $x_pd 8 pdn
rect metal1 [expr {$x_pd - 0.115}] [expr {$pd_top - 0.1}] [expr {$x_pd + 0.115}] \
    [expr {$pd_top + 0.3}]
rect metal1 [expr {$x_pd - 0.625}] [expr {$pd_top + 0.205}] [expr {$x_pd + 0.625}] \
    [expr {$pd_top + 0.565}]

# EN inverter, VBC switch and the off-state pulls on VDD
set x_pup 46.0
set x_pupd 47.3
set x_pinv 48.6
set x_pbc 49.9
pfet xpup $x_pup 1 0.15 1
pfet xpupd $x_pupd 1 0.15 1
pfet xpinv $x_pinv 0.84 0.15 1
pfet xpbc $x_pbc 2 0.15 1
foreach {x width drain} [list $x_pup 1 IBIAS $x_pupd 1 pdn $x_pinv 0.84 enb $x_pbc 2 VBC] {
    pstrip [expr {$x - 0.22}] $width VDD
    pstrip [expr {$x + 0.22}] $width $drain
}
pbar [expr {$x_pup - 0.145}] [expr {$x_pinv + 0.145}]
stack $x_pbc $gate_p
link $x_pbc $gate_p $track(p_enb)

# n-channel replica of M1, four 2.5 um fingers at L 0.15 um
# Each finger is drawn as a device of its own because a multi-finger call at
# L 0.15 alternates the gate contacts top and bottom.
set x_nr 6.0
foreach index {0 1 2 3} {
    set x [expr {$x_nr + 1.2 * $index}]
    nfet xnr[expr {$index + 1}] $x 2.5 0.15 1
    if {$index % 2} {
        nstrip [expr {$x - 0.22}] 2.5 VB1
        nstrip [expr {$x + 0.22}] 2.5 VSS
    } else {
        nstrip [expr {$x - 0.22}] 2.5 VSS
        nstrip [expr {$x + 0.22}] 2.5 VB1
    }
}
nbar [expr {$x_nr - 0.145}] [expr {$x_nr + 3.745}]
stack [expr {$x_nr + 1.8}] $gate_n
link [expr {$x_nr + 1.8}] $gate_n $track(n_VB1)

# stage-2 load branch: xnv diode and the 4x copy xnv2
set x_nv 11.9
set x_nv2 19.25
nfet xnv $x_nv 4 1 2
nfet xnv2 $x_nv2 4 1 8
foreach index {0 1 2} net {VSS nv VSS} {
    nstrip [strip_x $x_nv 1 2 $index] 4 $net
}
for {set index 0} {$index <= 8} {incr index} {
    nstrip [strip_x $x_nv2 1 8 $index] 4 [expr {$index % 2 ? "pdn" : "VSS"}]
}
nbar [expr {$x_nv - 1.125}] [expr {$x_nv2 + 4.995}]
set x_nv_link [expr {($x_nv + 1.435 + $x_nv2 - 5.305) / 2.0}]
stack $x_nv_link $gate_n
link $x_nv_link $gate_n $track(n_nv)

# off-state pulls to VSS
set x_db1 27.2
set x_dbc 28.5
nfet xndb1 $x_db1 1 0.15 1
nfet xndbc $x_dbc 1 0.15 1
nstrip [expr {$x_db1 - 0.22}] 1 VSS
nstrip [expr {$x_db1 + 0.22}] 1 VB1
nstrip [expr {$x_dbc - 0.22}] 1 VSS
nstrip [expr {$x_dbc + 0.22}] 1 VBC
nbar [expr {$x_db1 - 0.145}] [expr {$x_dbc + 0.145}]
set x_db_link [expr {($x_db1 + $x_dbc) / 2.0}]
stack $x_db_link $gate_n
link $x_db_link $gate_n $track(n_enb)

# EN inverter n-channel half, under its p-channel half
nfet xninv $x_pinv 0.42 0.15 1
nstrip [expr {$x_pinv - 0.22}] 0.42 VSS
nstrip [expr {$x_pinv + 0.22}] 0.42 enb
nbar [expr {$x_pinv - 0.18}] [expr {$x_pinv + 0.18}]
stack $x_pinv $gate_n
link $x_pinv $gate_n $gate_p
stack $x_pinv $gate_p

# substrate tap under the n-channel row, the only one
set tap_y [expr {$row_n - 1.1}]
tap psc psd 5.0 $tap_y 49.5
set tap_mid [expr {$tap_y + 0.085}]

# channel tracks
# The p and n channels hold separate tracks of the shared nets, so strips
# from both rows never meet; met3 links on the left join them.
bus p VDD 0 54.3
bus p IBIAS 0 [expr {$x_pup + 0.4}]
bus p VB1 0 [expr {$last - 1.0}]
bus p nv 1.15 [expr {$first + [lsearch $order V] * $pitch + 1.0}]
bus p pdn 1.95 [expr {$x_pupd + 0.4}]
bus p enb 2.75 [expr {$x_pbc + 0.4}]
bus p VBC 0 [expr {$x_pbc + 0.4}]
bus n VSS 0 [expr {$x_pinv + 0.4}]
bus n VB1 0.35 [expr {$x_db1 + 0.4}]
bus n nv 1.15 [expr {$x_nv_link + 0.4}]
bus n pdn 1.95 [expr {$x_nv2 + 5.4}]
bus n enb 2.75 [expr {$x_pinv + 0.4}]
bus n VBC 3.55 [expr {$x_dbc + 0.4}]
foreach net {VB1 nv pdn enb VBC} x {0.6 1.4 2.2 3.0 3.8} {
    link $x $track(p_$net) $track(n_$net)
}

# VB1 filter, two 30 um units below the rows, tops joined on met4
set mim_y 15.5
set x_c1a 16.2
set x_c1b 49.7
device xc1a sky130::sky130_fd_pr__cap_mim_m3_1 $x_c1a $mim_y w 30 l 30
device xc1b sky130::sky130_fd_pr__cap_mim_m3_1 $x_c1b $mim_y w 30 l 30
foreach x [list $x_c1a $x_c1b] {
    rect metal4 [expr {$x - 1.0}] 30.0 [expr {$x + 1.0}] 31.8
}
rect metal4 4.4 31.2 [expr {$x_c1b + 1.0}] 31.8
rect metal4 4.4 31.2 4.8 [expr {$track(n_VB1) + 0.2}]
via3 4.6 $track(n_VB1)
via2 4.6 $track(n_VB1)
rect metal3 4.35 [expr {$track(n_VB1) - 0.25}] 4.85 [expr {$track(n_VB1) + 0.25}]
rect metal2 4.4 [expr {$track(n_VB1) - 0.2}] 5.0 [expr {$track(n_VB1) + 0.2}]

# bottom plates on VSS through the substrate tap
foreach x {10.0 40.0} {
    rect metal3 [expr {$x - 0.19}] 30.0 [expr {$x + 0.19}] [expr {$tap_mid + 0.165}]
    stack $x $tap_mid
}
link 10.0 $tap_mid $track(n_VSS)

# VBP filter: poly resistor from the diode to the 1 pF unit
set x_rp 53.0
device xrp sky130::sky130_fd_pr__res_high_po_1p41 $x_rp 48.0 w 1.41 l 28.2 guard 0
rect metal1 [expr {$x_pd - 0.2}] [expr {$pd_top + 0.205}] [expr {$x_rp + 0.655}] \
    [expr {$pd_top + 0.565}]
set rp_bottom 32.9
via1 $x_rp $rp_bottom
via2 $x_rp $rp_bottom
via3 $x_rp $rp_bottom
rect metal3 [expr {$x_rp - 0.25}] [expr {$rp_bottom - 0.25}] [expr {$x_rp + 0.25}] \
    [expr {$rp_bottom + 0.25}]
set x_cp 67.1
set y_cp 45.0
device xcp sky130::sky130_fd_pr__cap_mim_m3_1 $x_cp $y_cp w 22 l 22
rect metal4 [expr {$x_rp - 0.3}] 32.6 [expr {$x_cp - 10.0}] 35.5
# The bottom plate is reached on met3 more than 1 um from the capm edge.
rect metal3 53.8 [expr {$track(p_VDD) - 0.3}] [expr {$x_cp - 11.5}] [expr {$track(p_VDD) + 0.3}]
via2 54.0 $track(p_VDD)

# ports on the block's edges
set top 65.0
rect metal2 [expr {$x_pup - 0.2}] $gate_p [expr {$x_pup + 0.2}] $top
via1 $x_pup $gate_p
rect metal4 [expr {$x_cp - 0.5}] [expr {$y_cp + 10.0}] [expr {$x_cp + 0.5}] $top

pin IBIAS metal2 0 [expr {$track(p_IBIAS) - 0.2}] 0.4 [expr {$track(p_IBIAS) + 0.2}] 1
pin EN metal2 [expr {$x_pup - 0.2}] [expr {$top - 0.4}] [expr {$x_pup + 0.2}] $top 2
pin VB1 metal2 0 [expr {$track(p_VB1) - 0.2}] 0.4 [expr {$track(p_VB1) + 0.2}] 3
pin VBC metal2 0 [expr {$track(p_VBC) - 0.2}] 0.4 [expr {$track(p_VBC) + 0.2}] 4
pin VBP metal4 [expr {$x_cp - 0.5}] [expr {$top - 0.4}] [expr {$x_cp + 0.5}] $top 5
pin VDD metal2 0 [expr {$track(p_VDD) - 0.2}] 0.4 [expr {$track(p_VDD) + 0.2}] 6
pin VSS metal2 0 [expr {$track(n_VSS) - 0.2}] 0.4 [expr {$track(n_VSS) + 0.2}] 7

# n-well over every p-channel device
rect nwell [expr {$first - 0.97}] [expr {$row_p - 8.31}] [expr {$x_pbc + 0.545}] \
    [expr {$row_p + 1.6}]

select top cell
drc catchup
puts "lna_bias: [drc listall count total]"
gds write lna_bias
quit -noprompt
