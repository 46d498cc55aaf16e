drc off
load delay_cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The generator places a device with its bounding box at the cursor, so each one is moved
# to put its own origin (the middle of the gate and its poly contact) at x y. Mirrored
# devices (h) have their drain strip on the right.
proc device {name kind orient x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name nf 1 m 1 guard 0 {*}$args
    select cell $name
    set cell [instance list celldef $name]
    delete
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect metal2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

set width 12.35
set first 0.6
set inner0 2.325
set inner1 4.875
set second 6.7
set out0 8.425
set out1 10.975
set nbottom 1.26
set cap0 1.6
set cap1 1.8

# The gate contacts of the two inverters sit above their nmos, which are taller than the
# switches, so the pmos row and the wiring on the gates rise with them.
set first_lift 0.56
set second_lift 0.2
set pbottom [expr {3.535 + $first_lift}]
set rail [expr {$pbottom + 3.27}]

# nmos row, diffusion bottoms at nbottom
device xfirst_n nfet_01v8 h $first [expr {$nbottom + 0.905}] w 1.5 l 0.15 topc 1 botc 0 viagate 0 viasrc 0  ;# low threshold for a slow rising input
device xswitch_inner0 nfet_01v8 0 $inner0 [expr {$nbottom + 0.095}] w 0.5 l 0.15 topc 0 botc 1  ;# narrower than bit 1, for a first step of about 0.04 ui
device xswitch_inner1 nfet_01v8 0 $inner1 [expr {$nbottom + 0.265}] w 0.84 l 0.15 topc 0 botc 1 viagate 0
device xsecond_n nfet_01v8 h $second [expr {$nbottom + 0.855}] w 1.4 l 0.15 topc 1 botc 0 viagate 0 viasrc 0
device xswitch_out0 nfet_01v8 0 $out0 [expr {$nbottom + 0.095}] w 0.5 l 0.15 topc 0 botc 1
device xswitch_out1 nfet_01v8 0 $out1 [expr {$nbottom + 0.265}] w 0.84 l 0.15 topc 0 botc 1 viagate 0

# pmos row, diffusion bottoms at pbottom
device xfirst_p pfet_01v8 h $first [expr {$pbottom + 1.27}] w 2.9 l 0.15 topc 0 botc 1 viagate 0  ;# wide, for a short fixed delay at ss
device xcap_inner0 pfet_01v8 0 $inner0 [expr {$pbottom + 0.57}] w 1.5 l $cap0 topc 0 botc 1  ;# gate stays inverted from 0 to 1.1 v
device xcap_inner1 pfet_01v8 0 $inner1 [expr {$pbottom + 1.32}] w 3 l $cap1 topc 0 botc 1  ;# 2.25 times bit 0, which also gets its switch and wire
device xsecond_p pfet_01v8 h $second [expr {$pbottom + 1.27}] w 2.9 l 0.15 topc 0 botc 1 viagate 0  ;# drives a cell, two slicers and the wire
device xcap_out0 pfet_01v8 0 $out0 [expr {$pbottom + 0.42}] w 1.2 l $cap0 topc 0 botc 1  ;# 0.8 times the inner one, to keep the edges together
device xcap_out1 pfet_01v8 0 $out1 [expr {$pbottom + 1.02}] w 2.4 l $cap1 topc 0 botc 1

# vss rail and substrate tap, shared by the nmos row in place of guard rings
rect psd 0 0 $width 0.34
rect psc 0.12 0.085 [expr {$width - 0.12}] 0.255
rect locali 0 0 $width 0.34
rect mcon 0.12 0.085 [expr {$width - 0.12}] 0.255
rect metal1 0 0 $width 0.34
foreach x [list $first $second] {
    rect locali [expr {$x - 0.305}] 0.1 [expr {$x - 0.135}] [expr {$nbottom + 0.1}]
}

# vdd rail, one well and its tap for the pmos row
rect nwell 0 [expr {$pbottom - 0.5}] $width [expr {$rail + 0.52}]
rect nsd 0.18 $rail [expr {$width - 0.18}] [expr {$rail + 0.34}]
rect nsc 0.3 [expr {$rail + 0.085}] [expr {$width - 0.3}] [expr {$rail + 0.255}]
rect locali 0.18 $rail [expr {$width - 0.18}] [expr {$rail + 0.34}]
rect mcon 0.3 [expr {$rail + 0.085}] [expr {$width - 0.3}] [expr {$rail + 0.255}]
rect metal1 0 $rail $width [expr {$rail + 0.34}]
foreach {x height} [list $first 2.9 $second 2.9] {
    rect metal1 [expr {$x - 0.335}] [expr {$pbottom + $height - 0.1}] [expr {$x - 0.105}] [expr {$rail + 0.1}]
}
foreach {x height length} [list $inner0 1.5 $cap0 $inner1 3 $cap1 $out0 1.2 $cap0 $out1 2.4 $cap1] {
    set near [expr {$length / 2 + 0.03}]
    set far [expr {$length / 2 + 0.26}]
    rect metal1 [expr {$x - $far}] [expr {$pbottom + $height - 0.1}] [expr {$x - $near}] [expr {$rail + 0.1}]
    rect metal1 [expr {$x + $near}] [expr {$pbottom + $height - 0.1}] [expr {$x + $far}] [expr {$rail + 0.1}]
}

# trim lines under the nmos row
# t0 lies on the gate contacts of the bit 0 switches, and the bit 1 switches reach t1 in li under it.
rect metal1 0 0.48 $width 0.71
rect metal1 0 [expr {$nbottom - 0.39}] $width [expr {$nbottom - 0.16}]
foreach x [list $inner1 $out1] {
    rect locali [expr {$x - 0.085}] 0.51 [expr {$x + 0.085}] [expr {$nbottom - 0.3}]
    rect mcon [expr {$x - 0.085}] 0.51 [expr {$x + 0.085}] 0.68
}

# switch sources up to the capacitor gates
foreach {x height} [list $inner0 0.5 $inner1 0.84 $out0 0.5 $out1 0.84] {
    rect metal1 [expr {$x + 0.105}] [expr {$nbottom + $height - 0.1}] [expr {$x + 0.335}] [expr {$pbottom - 0.3}]
}

# first inverter gate and input
set y $first_lift
rect locali [expr {$first - 0.085}] [expr {2.45 + $y}] [expr {$first + 0.085}] [expr {$pbottom - 0.3}]
rect locali [expr {$first - 0.235}] [expr {2.39 + $y}] [expr {$first - 0.065}] [expr {2.58 + $y}]
rect mcon [expr {$first - 0.235}] [expr {2.4 + $y}] [expr {$first - 0.065}] [expr {2.57 + $y}]
rect metal1 [expr {$first - 0.295}] [expr {2.34 + $y}] [expr {$first - 0.035}] [expr {2.68 + $y}]

# second inverter gate
# Its two poly contacts sit closer than the poly spacing, so they are joined in poly.
set y $second_lift
rect poly [expr {$second - 0.165}] [expr {2.8 + $y}] [expr {$second + 0.165}] [expr {$pbottom - 0.38}]
rect locali [expr {$second - 0.235}] [expr {2.65 + $y}] [expr {$second - 0.065}] [expr {2.84 + $y}]
rect mcon [expr {$second - 0.235}] [expr {2.66 + $y}] [expr {$second - 0.065}] [expr {2.83 + $y}]

# inverter drains
rect metal1 [expr {$first + 0.105}] [expr {$nbottom + 0.84}] [expr {$first + 0.335}] [expr {$pbottom + 0.1}]
rect metal1 [expr {$second + 0.105}] [expr {$nbottom + 1.1}] [expr {$second + 0.335}] [expr {$pbottom + 0.1}]

# inner bus, low so that the switch drains reach it directly
rect metal2 [expr {$first + 0.105}] 2.14 [expr {$second - 0.035}] 2.4
rect metal2 [expr {$second - 0.295}] 2.14 [expr {$second - 0.035}] [expr {2.91 + $second_lift}]
via1 [expr {$first + 0.105}] 2.14 [expr {$first + 0.365}] 2.4
foreach {x height} [list $inner0 0.42 $inner1 0.84] {
    rect metal1 [expr {$x - 0.335}] [expr {$nbottom + $height - 0.1}] [expr {$x - 0.105}] 2.09
    via1 [expr {$x - 0.365}] 2.14 [expr {$x - 0.105}] 2.4
}
via1 [expr {$second - 0.295}] [expr {2.65 + $second_lift}] [expr {$second - 0.035}] [expr {2.91 + $second_lift}]

# out bus
rect metal2 [expr {$second + 0.105}] 2.65 [expr {$out1 - 0.105}] 2.91
via1 [expr {$second + 0.105}] 2.65 [expr {$second + 0.365}] 2.91
foreach x [list $out0 $out1] {
    rect metal1 [expr {$x - 0.335}] [expr {$nbottom + 0.32}] [expr {$x - 0.105}] 2.6
    via1 [expr {$x - 0.365}] 2.65 [expr {$x - 0.105}] 2.91
}

# ports
foreach {name layer x1 y1 x2 y2} [list \
        in metal1 [expr {$first - 0.295}] [expr {2.34 + $first_lift}] [expr {$first - 0.035}] [expr {2.68 + $first_lift}] \
        out metal2 [expr {$out1 - 0.365}] 2.65 [expr {$out1 - 0.105}] 2.91 \
        t0 metal1 0 [expr {$nbottom - 0.39}] 0.3 [expr {$nbottom - 0.16}] \
        t1 metal1 0 0.48 0.3 0.71 \
        vdd metal1 0 $rail 0.3 [expr {$rail + 0.34}] \
        vss metal1 0 0 0.3 0.34] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

gds write build/layout/delay_cell.gds
quit -noprompt
