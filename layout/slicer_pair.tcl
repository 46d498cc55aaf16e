drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via1 with its metal1 enclosure stretched along the metal1 wire (v or h)
proc via {x y {m1 v}} {
    set x0 [expr {$x - 0.13}]
    set y0 [expr {$y - 0.13}]
    set x1 [expr {$x + 0.13}]
    set y1 [expr {$y + 0.13}]
    rect via1 $x0 $y0 $x1 $y1
    if {$m1 eq "v"} {
        rect m1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    } else {
        rect m1 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
    }
    rect m2 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
}

# the kit's cell is centred on its bounding box, so a gate contact at one end moves the
# channel off the origin by half the contact's reach
proc device {name generator w x bottom {contact top}} {
    set reach [expr {[string match *pfet* $generator] ? 0.36 : 0.31}]
    set top [expr {$contact eq "top"}]
    box 0 0 0 0
    magic::gencell sky130::$generator $name w $w l 0.15 nf 1 m 1 guard 0 topc $top botc [expr {!$top}]
    select cell $name
    set cell [instance list celldef $name]
    delete
    set y [expr {$bottom + $w / 2.0 + ($top ? $reach : -$reach) / 2.0}]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# one gate column: nmos below, pmos above, gate contacts facing the channel between them
# the drain lane runs 0.355 um off the gate, clear of the gate contacts; up and down say whether
# it reaches the nmos and the pmos drain or stops at its track
proc column {x nmos pmos side gate drain up down} {
    global nmos_row pmos_row track
    set lane [expr {$x + $side * 0.355}]
    set gate_y [dict get $track $gate]
    set bottom $gate_y
    set top $gate_y
    if {$nmos ne {}} {
        lassign $nmos name generator w
        device $name $generator $w $x $nmos_row
        set bottom [expr {$nmos_row + $w + 0.2}]
        set low [expr {$nmos_row + $w - 0.2}]
    }
    if {$pmos ne {}} {
        lassign $pmos name generator w
        device $name $generator $w $x $pmos_row bottom
        set top [expr {$pmos_row - 0.3}]
        set high [expr {$pmos_row + 0.2}]
    }
    rect m1 [expr {$x - 0.07}] [expr {min($bottom, $gate_y)}] [expr {$x + 0.07}] [expr {max($top, $gate_y)}]
    via $x $gate_y
    if {$drain ne {}} {
        set drain_y [dict get $track $drain]
        if {!$up} {set low [expr {$drain_y - 0.16}]}
        if {!$down} {set high [expr {$drain_y + 0.16}]}
        rect m1 [expr {$lane - 0.07}] $low [expr {$lane + 0.07}] $high
        via $lane $drain_y
    }
}

# one slicer, drawn for the late side with its clock edge at x = 0
load slicer_pair_half

set width 13.8
set input_row 1.55
set nmos_row 3.55
set pmos_row 7.85
set track {clk 5.1 snb 5.1 spb 5.1 outn 5.6 sn 6.1 sp 6.6 outp 7.1}

# tail and input pair
# the 3 um input devices are two 1.5 um units each, placed b a a b around one centroid
device tail sky130_fd_pr__nfet_01v8 7.0 0.6 0.75 top  ;# ss decision at 100 mV around vdd/2
device inn_1 sky130_fd_pr__nfet_01v8_lvt 1.5 2.0 $input_row bottom
device inp_1 sky130_fd_pr__nfet_01v8_lvt 1.5 3.0 $input_row bottom
device inp_2 sky130_fd_pr__nfet_01v8_lvt 1.5 4.0 $input_row bottom
device inn_2 sky130_fd_pr__nfet_01v8_lvt 1.5 5.0 $input_row bottom

# latch and precharge
column 2.0 {} {pre_a sky130_fd_pr__pfet_01v8 0.84} 1 clk {} 0 0  ;# also recharges xa and the tail at ss
column 3.0 {latch_na sky130_fd_pr__nfet_01v8_lvt 0.71} {latch_pa sky130_fd_pr__pfet_01v8 0.42} -1 sp sn 1 1  ;# minimum pmos keeps sn light
column 4.0 {} {pre_b sky130_fd_pr__pfet_01v8 0.84} 1 clk {} 0 0
column 5.0 {latch_nb sky130_fd_pr__nfet_01v8_lvt 0.71} {latch_pb sky130_fd_pr__pfet_01v8 0.42} -1 sn sp 1 1

# nand sr latch and direct pull-downs
column 6.0 {inv_na sky130_fd_pr__nfet_01v8 0.42} {inv_pa sky130_fd_pr__pfet_01v8 1.1} 1 sn snb 1 1
column 7.0 {set_na sky130_fd_pr__nfet_01v8_lvt 0.42} {set_pa sky130_fd_pr__pfet_01v8_hvt 2.0} 1 sn outp 0 1  ;# hvt stays off while sn and sp fall together
column 8.0 {hold_na sky130_fd_pr__nfet_01v8_lvt 0.5} {hold_pa sky130_fd_pr__pfet_01v8 0.42} 1 outn outp 1 1
column 9.0 {pull_a sky130_fd_pr__nfet_01v8 0.85} {} 1 snb outn 1 0  ;# overrides the 0.42 um hold pmos
column 10.0 {inv_nb sky130_fd_pr__nfet_01v8 0.42} {inv_pb sky130_fd_pr__pfet_01v8 1.1} 1 sp spb 1 1
column 11.0 {set_nb sky130_fd_pr__nfet_01v8_lvt 0.42} {set_pb sky130_fd_pr__pfet_01v8_hvt 2.0} 1 sp outn 0 1
column 12.0 {hold_nb sky130_fd_pr__nfet_01v8_lvt 0.5} {hold_pb sky130_fd_pr__pfet_01v8 0.42} 1 outp outn 1 1
column 13.0 {pull_b sky130_fd_pr__nfet_01v8 0.85} {} 1 spb outp 1 0

# set_pa's drain lane reaches down as far as set_pb's, so that sn and sp lie beside equal lanes
rect m1 7.285 [expr {[dict get $track outn] - 0.16}] 7.425 [dict get $track outp]

# rails and taps
rect m1 0 0 $width 0.48
rect psd 0.28 0.09 [expr {$width - 0.28}] 0.39
rect psc 0.4 0.155 [expr {$width - 0.4}] 0.325
rect li 0.3 0.07 [expr {$width - 0.3}] 0.41
rect mcon 0.4 0.155 [expr {$width - 0.4}] 0.325
rect nwell 1.4 [expr {$pmos_row - 0.8}] $width 10.8
rect m1 0 10.15 $width 10.63
rect nsd 1.78 10.24 [expr {$width - 0.38}] 10.54
rect nsc 1.9 10.305 [expr {$width - 0.5}] 10.475
rect li 1.8 10.22 [expr {$width - 0.4}] 10.56
rect mcon 1.9 10.305 [expr {$width - 0.5}] 10.475

# sources to the rails
rect m1 0.265 0.3 0.495 0.85
foreach x {5.78 6.78 8.78 9.78 10.78 12.78} {
    rect m1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$nmos_row + 0.1}]
}
foreach {x w} {1.78 0.84 3.22 0.42 3.78 0.84 5.22 0.42 5.78 1.1 6.78 2.0 7.78 0.42 9.78 1.1 10.78 2.0 11.78 0.42} {
    rect m1 [expr {$x - 0.115}] [expr {$pmos_row + $w - 0.1}] [expr {$x + 0.115}] 10.3
}

# input pair: bridges, links and gates
# xa and xb each run one metal2 line across the pair, either side of the tail line, so that both
# drains see the same wire.
rect m1 2.335 2.19 2.665 2.51
rect m1 4.335 2.19 4.665 2.51
rect m1 3.335 1.69 3.665 2.01
foreach x {0.82 2.5 4.5} {via $x 2.35}
rect m2 0.66 2.22 4.66 2.48
via 3.5 1.85
rect m2 1.62 1.72 5.38 1.98
foreach x {1.78 5.22} {via $x 2.85}
rect m2 1.62 2.72 5.38 2.98
foreach x {3.22 5.22} {rect m1 [expr {$x - 0.115}] 2.95 [expr {$x + 0.115}] [expr {$nmos_row + 0.1}]}
rect m1 3.0 1.16 4.0 1.39
rect m1 3.43 0.8 3.57 1.3
via 3.5 0.8
rect m2 3.34 0.67 $width 0.93
foreach x {2.0 5.0} {via $x 1.275 h}
rect m2 0 1.145 5.16 1.405

# clock riser to the tail gate
via 0.6 8.025 h
rect m2 0.47 [expr {[dict get $track clk] - 0.13}] 0.73 8.155

# stack links in the rows
foreach x {2.5 4.5} {rect m1 [expr {$x - 0.165}] [expr {$pmos_row + 0.05}] [expr {$x + 0.165}] [expr {$pmos_row + 0.35}]}
foreach x {7.5 11.5} {rect m1 [expr {$x - 0.165}] [expr {$nmos_row + 0.05}] [expr {$x + 0.165}] [expr {$nmos_row + 0.35}]}

# channel tracks
# sn runs as far as sp, each beside one output, so that the latch nodes carry equal wire.
foreach {net x0 x1} [list clk 0 4.16 snb 6.195 9.16 spb 10.195 13.16 outn 7.84 12.515 sn 2.485 11.16 sp 2.485 11.16 outp 7.195 $width] {
    set y [dict get $track $net]
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# early slicer mirrored onto the late one, clock edges meeting at x = 0
load slicer_pair
getcell slicer_pair_half h child 0 0 parent 0 0
identify early
getcell slicer_pair_half child 0 0 parent 0 0
identify late

# ports
foreach {net layer x0 y0 x1 y1} [list \
    vss m1 -0.5 0 0.5 0.48 \
    vdd m1 -0.5 10.15 0.5 10.63 \
    clk m2 -0.3 4.97 0.3 5.23 \
    ref m2 -0.3 1.145 0.3 1.405 \
    ine m2 -$width 0.67 [expr {0.4 - $width}] 0.93 \
    inl m2 [expr {$width - 0.4}] 0.67 $width 0.93 \
    oute m2 -$width 6.97 [expr {0.4 - $width}] 7.23 \
    outl m2 [expr {$width - 0.4}] 6.97 $width 7.23] {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

gds write build/layout/slicer_pair.gds
quit -noprompt
