# lna_fb layout: shunt-feedback second stage of kudlna (Magic, batch)

load lna_fb -silent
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

# via cuts from met1 up to the given metal, over one rectangle
proc stack {top x1 y1 x2 y2} {
    foreach via {via1 via2 via3} metal {metal2 metal3 metal4} {
        rect $via $x1 $y1 $x2 $y2
        if {$metal eq $top} { return }
    }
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
}

set top_edge 50.0
set bus_bottom 30.6
set bus_top 32.2

# ---- Cc: bottom plate (met3) on IN at the left edge, top plate (met4) on G ---------------

# Flipped, so the bottom plate's met4 strip sits on the edge.
place xcc sky130_fd_pr__cap_mim_m3_1 1.5 0 {w 18 l 18} 1
rect metal4 0 0.06 2.0 18.34

# ---- Mn: 25 fingers of 1.6 um at L 0.15 --------------------------------------------------

# The generator contacts even fingers at the bottom and odd ones at the top, so
# both gate bars are drawn and joined by end bars. Each stripe has one via, the
# sources (even) near its bottom to the VSS plate and the drains near its top to
# the D plate. A via of 0.4 um holds one cut with 0.125 um of met1 at each end,
# more than via.5a asks of the 0.23 um stripe.
set xn 6.0
set yn 22.0
set nfingers 25
set finger 1.6
set mn_right [expr {$xn + 0.48 * $nfingers + 0.29}]
set stripe_top [expr {$yn + 0.44 + $finger}]
set upper_bar [expr {$stripe_top + 0.16}]
place xmn sky130_fd_pr__nfet_01v8 $xn $yn [list w $finger l 0.15 nf $nfingers guard 0]

rect metal1 [expr {$xn - 1.0}] [expr {$yn - 0.4}] [expr {$mn_right + 1.0}] [expr {$yn + 0.28}]
rect metal1 [expr {$xn - 1.0}] $upper_bar [expr {$mn_right + 1.0}] [expr {$upper_bar + 0.7}]
rect metal1 [expr {$xn - 1.0}] [expr {$yn - 0.4}] [expr {$xn - 0.4}] [expr {$upper_bar + 0.7}]
rect metal1 [expr {$mn_right + 0.4}] [expr {$yn - 0.4}] [expr {$mn_right + 1.0}] [expr {$upper_bar + 0.7}]

for {set stripe 0} {$stripe <= $nfingers} {incr stripe} {
    set left [expr {$xn + 0.015 + 0.48 * $stripe}]
    if {$stripe % 2 == 0} {
        rect via1 $left [expr {$yn + 0.44}] [expr {$left + 0.26}] [expr {$yn + 0.84}]
    } else {
        rect via1 $left [expr {$stripe_top - 0.4}] [expr {$left + 0.26}] $stripe_top
    }
}
rect metal2 $xn [expr {$yn + 0.35}] $mn_right [expr {$yn + 0.9}]
rect metal2 $xn [expr {$stripe_top - 0.49}] $mn_right [expr {$stripe_top + 0.06}]

# ---- G: Cc's top plate up to the lower gate bar, and the upper bar to the top edge -------

rect metal1 8.8 19.8 11.2 [expr {$yn - 0.1}]
stack metal4 9.0 20.0 11.0 20.8
rect metal2 8.8 19.8 11.2 21.0
rect metal3 8.8 19.8 11.2 21.0
rect metal4 8.8 17.0 11.2 21.0

rect metal1 9.5 $upper_bar 10.5 [expr {$upper_bar + 1.7}]
rect via1 9.7 [expr {$upper_bar + 1.0}] 10.3 [expr {$upper_bar + 1.6}]
rect metal2 9.5 [expr {$upper_bar + 0.9}] 10.5 $top_edge

# ---- VSS: substrate tap beside Mn, up the left side --------------------------------------

tap psc psd 2.5 20.0 7.3
rect metal1 2.4 19.7 7.4 20.5
rect via1 2.6 19.85 4.3 20.35
rect metal2 2.0 19.7 4.5 $top_edge
rect metal2 2.0 [expr {$yn + 0.35}] $xn [expr {$yn + 0.9}]

# ---- Rf: above Mn's right end, from D up to FB -------------------------------------------

set x_rf 19.5
set y_rf 26.0
place xrf sky130_fd_pr__res_high_po_1p41 $x_rf $y_rf {w 1.41 l 6.3 guard 0}
set rf_top [expr {$y_rf + 10.46}]

# D from the drain plate up the column beside Co to the bus, with Rf's lower contact
rect metal2 $mn_right [expr {$stripe_top - 0.49}] 23.2 [expr {$stripe_top + 0.06}]
rect metal2 22.0 [expr {$stripe_top - 0.49}] 23.2 $bus_top
rect via1 [expr {$x_rf + 0.2}] [expr {$y_rf + 0.2}] [expr {$x_rf + 1.21}] [expr {$y_rf + 1.9}]
rect metal2 [expr {$x_rf - 0.1}] $y_rf 23.2 [expr {$y_rf + 2.0}]

# FB: upper contact to met2, left to its own column beside G's
rect via1 [expr {$x_rf + 0.2}] [expr {$rf_top - 1.9}] [expr {$x_rf + 1.21}] [expr {$rf_top - 0.2}]
rect metal2 [expr {$x_rf - 0.1}] [expr {$rf_top - 2.0}] [expr {$x_rf + 1.51}] [expr {$rf_top + 2.5}]
rect metal2 13.0 [expr {$rf_top + 1.5}] [expr {$x_rf + 1.51}] [expr {$rf_top + 2.5}]
rect metal2 13.0 [expr {$rf_top + 1.5}] 14.0 $top_edge

# ---- Co: three 29 um units in a row, top plates on D, bottom plates on OUT ---------------

set co_x 23.4
set co_pitch 32.06
set co_width 30.86
set co_height 29.4
for {set unit 0} {$unit < 3} {incr unit} {
    set x [expr {$co_x + $unit * $co_pitch}]
    place xco[expr {$unit + 1}] sky130_fd_pr__cap_mim_m3_1 $x 0 {w 29 l 29}
    rect metal4 [expr {$x + 0.395}] 28.9 [expr {$x + 29.005}] [expr {$bus_bottom + 0.1}]
    if {$unit > 0} {
        rect metal3 [expr {$x - 1.36}] 0 [expr {$x + 0.14}] $co_height
    }
}
set right_edge [expr {$co_x + 2 * $co_pitch + $co_width}]

# D bus over the row, met2 to met4, its met3 1.34 um clear of the capm
set bus_right [expr {$co_x + 2 * $co_pitch + 29.005}]
foreach layer {metal2 metal3 metal4} {
    rect $layer 22.0 $bus_bottom $bus_right $bus_top
}
foreach via {via2 via3} {
    rect $via 22.2 [expr {$bus_bottom + 0.2}] [expr {$bus_right - 0.2}] [expr {$bus_top - 0.2}]
}

# ---- Mp: the load, 48 fingers of 13 um at L 0.5, gates contacted at the top --------------

# Drain stripes (odd) run down in met1 onto the D bus. Source stripes (even)
# go up to met2 at their top ends and cross the gate bar to the VDD plate. D
# and VDD then do not overlap, which keeps about 40 fF off the drain.
set xp 24.0
set yp 33.2
set pfingers 48
set pitch_p 0.79
set mp_right [expr {$xp + 38.57}]
place xmp sky130_fd_pr__pfet_01v8 $xp $yp [list w 13 l 0.5 nf $pfingers guard 0 botc 0]

set gate_bar [expr {$yp + 13.515}]
set vdd_bottom [expr {$gate_bar + 0.6}]
for {set stripe 0} {$stripe <= $pfingers} {incr stripe} {
    set left [expr {$xp + 0.195 + $pitch_p * $stripe}]
    if {$stripe % 2 == 0} {
        rect via1 $left [expr {$yp + 11.9}] [expr {$left + 0.26}] [expr {$yp + 13.1}]
        rect metal2 [expr {$left - 0.02}] [expr {$yp + 11.8}] [expr {$left + 0.28}] $vdd_bottom
    } else {
        rect metal1 [expr {$left + 0.015}] [expr {$bus_bottom + 0.2}] [expr {$left + 0.245}] [expr {$yp + 1.0}]
        rect via1 $left [expr {$bus_bottom + 0.3}] [expr {$left + 0.26}] [expr {$bus_top - 0.3}]
    }
}
rect metal2 [expr {$xp + 0.1}] $vdd_bottom [expr {$mp_right - 0.1}] $top_edge

# VBP: gate bar out past the right end, up to the top edge
rect metal1 [expr {$xp + 0.2}] $gate_bar [expr {$mp_right + 2.0}] [expr {$gate_bar + 0.36}]
rect metal1 [expr {$mp_right + 1.0}] $gate_bar [expr {$mp_right + 2.0}] [expr {$gate_bar + 1.2}]
rect via1 [expr {$mp_right + 1.2}] [expr {$gate_bar + 0.2}] [expr {$mp_right + 1.8}] [expr {$gate_bar + 1.0}]
rect metal2 [expr {$mp_right + 1.0}] [expr {$gate_bar + 0.1}] [expr {$mp_right + 2.0}] $top_edge

# n-well tap on VDD above the gate bar
set tap_y [expr {$gate_bar + 0.9}]
tap nsc nsd [expr {$xp + 0.5}] $tap_y [expr {$mp_right - 0.5}]
rect metal1 [expr {$xp + 0.4}] [expr {$tap_y - 0.25}] [expr {$mp_right - 0.4}] [expr {$tap_y + 0.42}]
rect via1 [expr {$xp + 0.6}] [expr {$tap_y - 0.15}] [expr {$mp_right - 0.6}] [expr {$tap_y + 0.32}]
rect nwell [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$mp_right + 0.2}] [expr {$tap_y + 0.8}]

# ---- ports -------------------------------------------------------------------------------

port_label IN 1 metal4 0 7.0 2.0 11.0
port_label G 2 metal2 9.5 [expr {$top_edge - 1.0}] 10.5 $top_edge
port_label FB 3 metal2 13.0 [expr {$top_edge - 1.0}] 14.0 $top_edge
port_label OUT 4 metal3 [expr {$right_edge - 1.0}] 10.0 $right_edge 20.0
port_label VBP 5 metal2 [expr {$mp_right + 1.0}] [expr {$top_edge - 1.0}] [expr {$mp_right + 2.0}] $top_edge
port_label VDD 6 metal2 [expr {$xp + 16.0}] [expr {$top_edge - 1.0}] [expr {$xp + 22.0}] $top_edge
port_label VSS 7 metal2 2.0 [expr {$top_edge - 1.0}] 4.5 $top_edge

select top cell
gds write lna_fb
quit -noprompt
