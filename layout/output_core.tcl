# =============================================================================
# output_core.tcl  drawn output stage core of krivane
# =============================================================================
# Run from the project root with the kit's Magic start-up file:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/output_core.tcl
# The devices are the kit's PCells in build/layout/devices.gds (layout/devices.py).
# They are read with 'gds readonly true', so their layers reach the GDS unchanged.

drc off
gds readonly true
gds read build/layout/devices.gds
load output_core -quiet

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
# Vias are painted again at the end, because later metal would replace them.
set vias {}

proc rect {layer x1 y1 x2 y2} {
    global vias
    box $x1 $y1 $x2 $y2
    paint $layer
    if {[string match via* $layer]} { lappend vias [list $layer $x1 $y1 $x2 $y2] }
}

proc mirror {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell x y {flip ""}} {
    box $x $y $x $y
    getcell $cell {*}$flip child 0 0 parent $x $y
}

proc pair {cell x y} {
    place $cell $x $y
    place $cell [expr {-$x}] $y h
}

# -----------------------------------------------------------------------------
# Channel tracks
# -----------------------------------------------------------------------------
# Every bias net has one Metal3 track in the channel under the RF cells.
# Pins reach their track by a Metal2 riser, and tap refuses a riser that
# overlaps another net's.
set nets {gnd bias ref cb_p cb_n vcc hb en en_b ref_rc bleed cb_ref cb_mul cb_s1 cb_s2 cb_dc hlp_c}
set top -23.0
set index 0
foreach net $nets {
    set track($net) [expr {$top - 1.6 * $index}]
    set span($net) {}
    incr index
}
set risers {}
set row [expr {$top - 1.6 * ($index - 1) - 1.9}]

proc tap {net x y} {
    global track span risers
    set y2 $track($net)
    set low [expr {min($y, $y2)}]
    set high [expr {max($y, $y2)}]
    foreach riser $risers {
        lassign $riser other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 1.1 && $low < $ohigh + 0.3 && $ohigh > $low - 0.3 && $olow < $high + 0.3} {
            error "riser of $net at $x meets one of $other"
        }
    }
    lappend risers [list $net $x $low $high]
    lappend span($net) $x
    rect m2 [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high
    rect via2 [expr {$x - 0.4}] [expr {$y2 - 0.4}] [expr {$x + 0.4}] [expr {$y2 + 0.4}]
}

proc drop {net x y} {
    rect via1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    tap $net $x $y
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The three unit cells of a half sit at their own pitch, each lower device
# with its ballast segments under it and its cascode device above it. The
# cascode is flipped so that its base faces up, into a stack to TopMetal1 that
# reaches the cell's own bypass a few micrometres away.
set pitch  13.0
set cells  {-40.0 -53.0 -66.0}      ;# cell 1 beside the axis, cell 3 outside
set middle [lindex $cells 1]
set first  [expr {[lindex $cells end] - 5.3}]
set last   [expr {[lindex $cells 0] + 5.3}]
set cascode 8.65                    ;# cascode device centre above the lower one
set bypass  12.3                    ;# lower edge of the bypass capacitor row
set capsize 27.26                   ;# bypass capacitor cell, 16 um plate
set dampsize 21.26                  ;# damper capacitor cell, 10 um plate

# -----------------------------------------------------------------------------
# Stacks
# -----------------------------------------------------------------------------
# Metal levels 1 to 7 are Metal1 to TopMetal2.
proc stack {x1 y1 x2 y2 low high {margin 0}} {
    for {set level $low} {$level < $high} {incr level} {
        if {$margin > 0} {
            mirror m[expr {$level + 1}] [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        mirror via$level $x1 $y1 $x2 $y2
    }
}

proc pairing {cell x y orient} {
    box $x $y $x $y
    getcell $cell {*}$orient child 0 0 parent $x $y
}

# -----------------------------------------------------------------------------
# RF unit cells, p half mirrored into n half
# -----------------------------------------------------------------------------
foreach xc $cells {
    set x0 [expr {$xc - 2.775}]
    pairing npn4 $x0 0 {}
    pairing npn4 [expr {-$x0}] 0 h
    pairing npn4 $x0 $cascode v
    pairing npn4 [expr {-$x0}] $cascode 180

    # lower collector to cascode emitter; the 1 um riser between the cascode
    # collector strips keeps about 0.6 fF a cell less on the collector than a
    # 2 um one
    mirror m1   [expr {$xc - 3.7}] 1.02 [expr {$xc + 3.7}] 2.3
    mirror via1 [expr {$xc - 3.6}] 1.1  [expr {$xc + 3.6}] 2.2
    mirror m2   [expr {$xc - 3.7}] 1.02 [expr {$xc + 3.7}] 2.3
    mirror m2   [expr {$xc - 0.5}] 1.1  [expr {$xc + 0.5}] [expr {$cascode - 0.6}]

    # cascode collector, cut arrays on both ends of its strip
    foreach {left right} [list [expr {$xc - 5.2}] [expr {$xc - 1.45}] [expr {$xc + 1.45}] [expr {$xc + 5.2}]] {
        mirror m1 $left 4.0 $right [expr {$cascode - 1.02}]
        stack [expr {$left + 0.05}] 4.05 [expr {$right - 0.05}] [expr {$cascode - 1.1}] 1 3
    }

    # cascode base up to TopMetal1
    mirror m1 [expr {$xc - 5.2}] [expr {$cascode + 1.02}] [expr {$xc + 5.2}] [expr {$cascode + 3.35}]
    stack [expr {$xc - 5.1}] [expr {$cascode + 1.1}] [expr {$xc + 5.1}] [expr {$cascode + 3.25}] 1 5
    mirror via5 [expr {$xc - 4.7}] [expr {$cascode + 1.5}] [expr {$xc + 4.7}] [expr {$cascode + 2.85}]

    # lower base down to the Metal4 input bus, beside the emitter link
    foreach {left right} [list [expr {$xc - 5.2}] [expr {$xc - 1.25}] [expr {$xc + 1.25}] [expr {$xc + 5.2}]] {
        mirror m1 $left -3.35 $right -1.02
        stack [expr {$left + 0.05}] -3.3 [expr {$right - 0.05}] -1.1 1 4
    }

    # emitter link down to the ballast
    mirror m2 [expr {$xc - 1.0}] -3.65 [expr {$xc + 1.0}] -0.6

    # Ballast: four 20 ohm segments, alternate rows flipped so that facing
    # contacts share one net. From the top the contact rows are emitter,
    # bus, emitter, bus, emitter.
    set rx [expr {$xc - 5.0}]
    pairing rppd_ballast $rx -5.0 {}
    pairing rppd_ballast [expr {-$rx}] -5.0 h
    pairing rppd_ballast $rx -6.62 v
    pairing rppd_ballast [expr {-$rx}] -6.62 180
    pairing rppd_ballast $rx -9.24 {}
    pairing rppd_ballast [expr {-$rx}] -9.24 h
    pairing rppd_ballast $rx -10.86 v
    pairing rppd_ballast [expr {-$rx}] -10.86 180
    set a [expr {$xc - 4.98}]
    set b [expr {$xc + 4.98}]
    foreach {low high} {-4.37 -3.6  -6.49 -5.13  -8.61 -7.25  -10.73 -9.37  -12.2 -11.49} {
        mirror m1 $a $low $b $high
        mirror via1 [expr {$a + 0.08}] [expr {$low + 0.05}] [expr {$b - 0.08}] [expr {$high - 0.05}]
    }

    # emitter spine on Metal3 through the emitter rows
    mirror m3 [expr {$xc - 1.0}] -12.2 [expr {$xc + 1.0}] -3.65
    foreach {low high} {-4.3 -3.7  -8.55 -7.3  -12.15 -11.55} {
        mirror via2 [expr {$xc - 0.9}] $low [expr {$xc + 0.9}] $high
    }

    # bus spines on Metal3 from the bus rows down to the emitter bus
    foreach {left right} [list [expr {$xc - 4.9}] [expr {$xc - 1.4}] [expr {$xc + 1.4}] [expr {$xc + 4.9}]] {
        mirror m3 $left -13.0 $right -5.13
        foreach {low high} {-6.45 -5.17  -10.69 -9.41} {
            mirror via2 [expr {$left + 0.05}] $low [expr {$right - 0.05}] $high
        }
    }
}

# -----------------------------------------------------------------------------
# Odd-mode resistors between the lower bases of neighbouring cells
# -----------------------------------------------------------------------------
# The outer cells of a half can ring against each other through their own
# paths, with the shared busses at a null where no bypass or load damps them.
# An rsil of about 25 ohm in the gap between two ballast columns joins the
# bases of neighbouring cells at their Metal1 strips; in phase it carries
# nothing. It lies rotated, its heads facing the two cells, and each head
# reaches its cell's base stack on Metal2.
foreach {inner outer} [list [lindex $cells 0] [lindex $cells 1] [lindex $cells 1] [lindex $cells 2]] {
    set g [expr {($inner + $outer) / 2.0}]
    pairing rsil_odd [expr {$g - 0.25}] -4.5 90
    pairing rsil_odd [expr {-$g - 0.25}] -4.5 90
    foreach {head lead box} [list \
            [expr {$g + 0.45}] [expr {$g + 0.25}] [expr {$inner - 4.9}] \
            [expr {$g - 0.45}] [expr {$g - 0.65}] [expr {$outer + 4.9}]] {
        mirror m1 [expr {$head - 0.13}] -4.98 [expr {$head + 0.13}] -4.52
        mirror via1 [expr {$head - 0.1}] -4.85 [expr {$head + 0.1}] -4.65
        mirror m2 $lead -5.0 [expr {$lead + 0.4}] -3.3
        mirror m2 [expr {min($lead, $box)}] -3.3 [expr {max($lead + 0.4, $box)}] -1.1
    }
}

# -----------------------------------------------------------------------------
# Busses of a half
# -----------------------------------------------------------------------------
# Output: Metal3 to TopMetal1 across the gap between the devices of a half,
# clear of the cascode-base stacks and of the middle of the lower devices. The
# TopMetal2 plate spreads over the cascodes, far enough above them to add
# little, and a TopMetal2 lead runs over the middle bypass to the port.
mirror m3 $first 4.7 $last 7.65
mirror via3 [expr {$first + 0.2}] 4.9 [expr {$last - 0.2}] 7.45
mirror m4 $first 4.7 $last 7.65
mirror m5 $first 4.7 $last 7.65
mirror via4 [expr {$first + 0.2}] 4.9 [expr {$last - 0.2}] 7.45
mirror m6 [expr {$first + 0.5}] 4.7 [expr {$last - 0.5}] 8.0
mirror via5 [expr {$first + 1.0}] 5.15 [expr {$last - 1.0}] 7.5
mirror via6 [expr {$first + 1.1}] 5.2 [expr {$last - 1.1}] 7.5
mirror m7 $first 4.7 $last 20.0
mirror m7 [expr {$middle - 4.0}] 20.0 [expr {$middle + 4.0}] [expr {$bypass + $capsize}]

# Ground shield between the output and input busses, which face each other
# across the lower devices. Without it about 3 fF of collector-base
# capacitance is left between them, which cost over 3 dB of gain at slow_hot.
# The shield ends on the ground rings of the side bypasses.
foreach layer {m3 m4 m5} {
    mirror $layer [expr {$first - 0.3}] 1.6 [expr {$last + 0.3}] 2.2
}
mirror m6 [expr {$first + 0.5}] 0.7 [expr {$last - 0.5}] 2.4
mirror via5 [expr {$first + 1.0}] 1.15 [expr {$last - 1.0}] 1.95
foreach {x1 x2} [list [expr {$first - 1.6}] [expr {$first - 0.2}] [expr {$last + 0.2}] [expr {$last + 1.6}]] {
    mirror m1 $x1 0.8 $x2 3.6
    stack [expr {$x1 + 0.1}] 1.0 [expr {$x2 - 0.1}] 3.4 1 5
}
mirror m1 [expr {$first - 1.9}] 0.8 [expr {$first - 1.0}] 3.6
mirror m1 [expr {$last + 1.0}] 0.8 [expr {$last + 1.9}] 3.6

# input: Metal4 to TopMetal1 along the lower bases, a TopMetal1 plate over
# the ballasts and a TopMetal1 lead down to the lower edge
mirror m4 $first -3.35 $last -1.15
mirror m5 $first -6.0 $last -1.15
mirror via4 [expr {$first + 0.2}] -3.2 [expr {$last - 0.2}] -1.3
mirror m6 $first -12.0 $last -2.0
mirror via5 [expr {$first + 0.5}] -5.6 [expr {$last - 0.5}] -2.45
mirror m6 [expr {$middle - 4.0}] -20.0 [expr {$middle + 4.0}] -5.0

# emitter: Metal1 to Metal3 under the ballasts
mirror m1 $first -19.5 $last -12.8
stack [expr {$first + 0.1}] -19.4 [expr {$last - 0.1}] -12.9 1 3

# -----------------------------------------------------------------------------
# Cascode-base bypasses and dampers
# -----------------------------------------------------------------------------
# The outer cells' bypasses stand beside them with their feeds facing the
# cells, and the middle cell's bypass sits above it with its feed facing down.
# A TopMetal1 bar joins the three cascode-base stacks of a half to the feeds.
# Each bypass has a TopMetal1 lead from its top plate up to its damper
# resistor and damper capacitor, and its bottom plate tied to ground.
set inner [expr {[lindex $cells 0] + 12.2}]     ;# origin of the bypass beside cell 1
set outer [expr {[lindex $cells end] - 12.2}]   ;# origin of the bypass beside cell 3
set side  3.0                                   ;# lower plate edge of the side bypasses
pairing rfcmim_bypass $inner $side {}
pairing rfcmim_bypass [expr {-$inner}] $side h
pairing rfcmim_bypass $outer $side h
pairing rfcmim_bypass [expr {-$outer}] $side {}
pairing rfcmim_bypass [expr {$middle + 8.0}] [expr {$bypass + 5.63}] 270
pairing rfcmim_bypass [expr {-$middle + 8.0}] [expr {$bypass + 5.63}] 270
mirror m6 [expr {$outer - 0.5}] [expr {$cascode + 1.0}] [expr {$inner + 0.5}] [expr {$bypass + 0.6}]

# Plate lead, damper resistor and damper capacitor above a plate whose top
# edge is at $edge, centred at $centre, with its cell top at $top.
proc damper {centre edge top} {
    mirror m6 [expr {$centre - 7.8}] [expr {$edge - 1.0}] [expr {$centre - 1.5}] [expr {$top + 6.25}]
    set rbase [expr {$top + 6.6}]
    pairing rppd_damper [expr {$centre - 10.0}] $rbase {}
    pairing rppd_damper [expr {-$centre - 10.0}] $rbase {}
    mirror m1 [expr {$centre - 9.98}] [expr {$top + 3.3}] [expr {$centre + 9.98}] [expr {$rbase - 0.13}]
    mirror via1 [expr {$centre - 9.9}] [expr {$top + 3.4}] [expr {$centre + 9.9}] [expr {$rbase - 0.18}]
    stack [expr {$centre - 7.0}] [expr {$top + 3.4}] [expr {$centre - 2.0}] [expr {$rbase - 0.35}] 2 5
    mirror via5 [expr {$centre - 6.6}] [expr {$top + 3.85}] [expr {$centre - 2.4}] [expr {$rbase - 0.8}]

    # upper contact to the damper capacitor feed, beside the lower lead
    set dbottom [expr {$rbase + 3.6}]
    mirror m1 [expr {$centre - 9.98}] [expr {$rbase + 0.63}] [expr {$centre + 9.98}] [expr {$rbase + 3.0}]
    stack [expr {$centre + 2.1}] [expr {$rbase + 0.85}] [expr {$centre + 6.9}] [expr {$rbase + 2.8}] 1 5 0.1
    mirror via5 [expr {$centre + 2.4}] [expr {$rbase + 1.1}] [expr {$centre + 6.6}] [expr {$rbase + 2.5}]
    mirror m6 [expr {$centre + 1.5}] [expr {$rbase + 0.65}] [expr {$centre + 7.5}] [expr {$dbottom + 0.6}]
    pairing rfcmim_damper [expr {$centre + 5.0}] [expr {$dbottom + 5.63}] 270
    pairing rfcmim_damper [expr {-$centre + 5.0}] [expr {$dbottom + 5.63}] 270
    ground [expr {$centre - 5.0}] [expr {$centre + 5.0}] [expr {$dbottom + 21.26}]
}

# Bottom-plate strip on Metal5, from $low up past the cell top at $top, and
# two stacks to Metal1 that reach the capacitor's own ground ring.
proc ground {left right top {low ""}} {
    if {$low eq ""} { set low [expr {$top - 5.0}] }
    mirror m5 $left $low $right [expr {$top + 2.7}]
    set middle [expr {($left + $right) / 2.0}]
    foreach {x1 x2} [list $left [expr {$middle - 1.2}] [expr {$middle + 1.2}] $right] {
        mirror m1 $x1 [expr {$top - 0.3}] $x2 [expr {$top + 2.7}]
        stack [expr {$x1 + 0.2}] [expr {$top + 0.4}] [expr {$x2 - 0.2}] [expr {$top + 2.5}] 1 5 0.1
    }
}

# middle bypass: bottom plate at its top edge
set top [expr {$bypass + $capsize}]
ground [expr {$middle - 8.0}] [expr {$middle - 3.2}] $top
ground [expr {$middle + 3.2}] [expr {$middle + 8.0}] $top
damper $middle [expr {$bypass + 5.63 + 16.0}] $top

# side bypasses: bottom plate on the far side, tied at the top corner
set stop [expr {$side + 21.63}]
ground [expr {$inner + 16.6}] [expr {$inner + 21.6}] $stop $side
ground [expr {$outer - 21.6}] [expr {$outer - 16.6}] $stop $side
damper [expr {$inner + 8.0}] [expr {$side + 16.0}] $stop
damper [expr {$outer - 8.0}] [expr {$side + 16.0}] $stop

# -----------------------------------------------------------------------------
# Mirror reference on the axis
# -----------------------------------------------------------------------------
place rppd_replica -12.5 -5.0
place npn1 0 0
place rppd_collector -0.5 5.0

# emitter to replica ballast
rect m2   -0.7 -3.65 0.7 -0.6
rect m1   -3.48 -4.37 3.48 -3.6
rect via1 -3.35 -4.3 3.35 -3.65

# collector resistor
rect m1 -0.4 1.01 0.4 4.87
rect m1 -0.48 9.33 4.4 10.2
drop ref 4.0 9.8

# base to bias
rect m1 -4.4 -1.9 -0.5 -1.02
drop bias -4.0 -1.5

# replica ballast, then its rsil leg to ground, with substrate taps
rect m1 -0.48 -7.03 0.48 -5.13
place rsil_replica -0.5 -8.2
rect m1 -4.33 -10.8 4.33 -8.27
place ptap -3.8 -10.7
place ptap 2.8 -10.7
drop gnd 0 -9.6

# cascode-base feeds, from the bottom edge of the inner bypass plates down
# to Metal2 risers
mirror m6 [expr {$inner + 4.0}] -6.3 [expr {$inner + 8.0}] [expr {$side + 1.0}]
stack [expr {$inner + 4.3}] -6.0 [expr {$inner + 7.7}] -4.0 2 5
mirror via5 [expr {$inner + 4.4}] -5.7 [expr {$inner + 7.6}] -4.4
tap cb_p [expr {$inner + 6.0}] -5.0
tap cb_n [expr {-$inner - 6.0}] -5.0

# -----------------------------------------------------------------------------
# Bias devices, one row under the channel
# -----------------------------------------------------------------------------
# Each proc places one device at the cursor x, taps its pins and moves x on.
set x -134.0

proc npn {cell c b e} {
    global x row
    set ox [expr {$x + 3.35}]
    set oy [expr {$row - 4.0}]
    set right [expr {$cell eq "npn4" ? 6.475 : 0.925}]
    set centre [expr {($right - 0.925) / 2}]
    place $cell $ox $oy
    drop $c [expr {$ox + $centre}] [expr {$oy + 1.45}]
    rect m1 [expr {$ox - 2.4}] [expr {$oy - 1.9}] [expr {$ox - 0.9}] [expr {$oy - 1.02}]
    drop $b [expr {$ox - 2.0}] [expr {$oy - 1.5}]
    rect m2 [expr {$ox + $right - 0.1}] [expr {$oy - 0.5}] [expr {$ox + $right + 1.6}] [expr {$oy + 0.5}]
    tap $e [expr {$ox + $right + 1.2}] $oy
    set x [expr {$ox + $right + 2.425 + 2.0}]
}

proc resistor {cell w l a b} {
    global x row
    set ox [expr {$x + 0.2}]
    set oy [expr {$row - 1.0 - $l}]
    place $cell $ox $oy
    drop $a [expr {$ox + $w / 2}] [expr {$oy + $l + 0.53}]
    rect m1 [expr {$ox + 0.02}] [expr {$oy - 0.95}] [expr {$ox + $w + 1.8}] [expr {$oy - 0.15}]
    drop $b [expr {$ox + $w + 1.4}] [expr {$oy - 0.55}]
    set x [expr {$ox + $w + 1.8 + 2.0}]
}

# Even count of segments in series, both ends at the top.
proc chain {cell w l count a b} {
    global x row
    set pitch [expr {$w + 1.5}]
    set oy [expr {$row - 1.0 - $l}]
    for {set i 0} {$i < $count} {incr i} {
        set ox [expr {$x + 0.2 + $i * $pitch}]
        place $cell $ox $oy
        if {$i == $count - 1} break
        set band [expr {$i % 2 ? $oy + $l + 0.15 : $oy - 0.41}]
        rect m1 [expr {$ox + 0.02}] $band [expr {$ox + $pitch + $w - 0.02}] [expr {$band + 0.26}]
    }
    drop $a [expr {$x + 0.2 + $w / 2}] [expr {$oy + $l + 0.53}]
    drop $b [expr {$ox + $w / 2}] [expr {$oy + $l + 0.53}]
    set x [expr {$ox + $w + 0.2 + 2.0}]
}

# Gate contact on the left; outer strips are the source, the drain goes up.
proc nmos {cell fingers gate drain source} {
    global x row
    set ox [expr {$x + 2.1}]
    set oy [expr {$row - 4.0}]
    set last [expr {0.07 + 0.83 * $fingers}]
    place $cell $ox $oy
    rect poly [expr {$ox - 1.2}] [expr {$oy + 2.18}] [expr {$ox + 0.34 + 0.83 * $fingers - 0.38}] [expr {$oy + 2.88}]
    rect pc   [expr {$ox - 1.1}] [expr {$oy + 2.28}] [expr {$ox - 0.6}] [expr {$oy + 2.78}]
    rect m1   [expr {$ox - 1.9}] [expr {$oy + 2.18}] [expr {$ox - 0.6}] [expr {$oy + 2.98}]
    drop $gate [expr {$ox - 1.5}] [expr {$oy + 2.58}]
    rect m1 [expr {$ox + 0.9}] [expr {$oy + 2.0}] [expr {$ox + 1.06}] [expr {$oy + 3.2}]
    drop $drain [expr {$ox + 1.0}] [expr {$oy + 3.6}]
    foreach strip [expr {$fingers == 1 ? {0.07} : {0.07 1.73}}] {
        rect m1 [expr {$ox + $strip}] [expr {$oy - 1.5}] [expr {$ox + $strip + 0.16}] $oy
    }
    set edge [expr {0.23 + 0.83 * $fingers + 1.5}]
    rect m1 [expr {$ox + 0.07}] [expr {$oy - 1.5}] [expr {$ox + $edge + 0.4}] [expr {$oy - 0.7}]
    drop $source [expr {$ox + $edge}] [expr {$oy - 1.1}]
    set x [expr {$ox + $edge + 0.4 + 2.0}]
}

proc ptap {} {
    global x row
    place ptap $x [expr {$row - 2.0}]
    drop gnd [expr {$x + 0.5}] [expr {$row - 1.5}]
    set x [expr {$x + 1.0 + 2.0}]
}

# Bottom plate on Metal5, top plate through TopMetal1 and TopVia1.
proc mim {cell top bottom} {
    global x row
    set ox [expr {$x + 0.6}]
    set oy [expr {$row - 46.0}]
    place $cell $ox $oy
    rect m5 [expr {$ox + 4.0}] [expr {$oy + 40.0}] [expr {$ox + 6.0}] [expr {$oy + 43.0}]
    foreach layer {via4 via3 via2} {
        rect $layer [expr {$ox + 4.6}] [expr {$oy + 42.0}] [expr {$ox + 5.4}] [expr {$oy + 42.8}]
    }
    tap $bottom [expr {$ox + 5.0}] [expr {$oy + 42.4}]
    rect m6   [expr {$ox + 20.0}] [expr {$oy + 39.0}] [expr {$ox + 23.0}] [expr {$oy + 45.5}]
    rect via5 [expr {$ox + 20.5}] [expr {$oy + 43.5}] [expr {$ox + 22.5}] [expr {$oy + 45.3}]
    foreach layer {via4 via3 via2} {
        rect $layer [expr {$ox + 21.1}] [expr {$oy + 44.0}] [expr {$ox + 21.9}] [expr {$oy + 44.8}]
    }
    tap $top [expr {$ox + 21.5}] [expr {$oy + 44.4}]
    set x [expr {$ox + 40.6 + 2.0}]
}

ptap
resistor rppd_feed       6.0  0.5   cb_p   cb_dc
resistor rhigh_pulldown  1.0  3.2   cb_dc  gnd
npn      npn4            vcc  cb_ref cb_dc
resistor rhigh_feed      0.5  2.5   vcc    cb_ref
resistor rppd_share      1.0  2.5   cb_ref cb_mul
npn      npn1            cb_mul cb_mul cb_s1
npn      npn1            cb_s1  cb_s1  cb_s2
npn      npn1            cb_s2  cb_s2  gnd
chain    rhigh_trickle   0.5  42.25 8 vcc    bias
npn      npn1            hlp_c hb    bias
resistor rppd_bleed      1.0  1.5   bias   bleed
npn      npn1            bleed bleed gnd
ptap
resistor rppd_helper     0.5  4.0   vcc    hlp_c
mim      cmim_comp       ref  ref_rc
resistor rppd_zero       2.0  1.5   ref_rc gnd
chain    rhigh_trickle   0.5  42.25 8 vcc    ref
chain    rhigh_inverter  0.5  33.5  2 vcc    en_b
nmos     nmoshv_inverter 1    en    en_b   gnd
nmos     nmoshv_off      2    en_b  ref    gnd
ptap
resistor rppd_feed       6.0  0.5   cb_n   cb_dc
ptap

# -----------------------------------------------------------------------------
# Tracks, vias and port labels
# -----------------------------------------------------------------------------
foreach net $nets {
    set low  [expr {min([tcl::mathfunc::min {*}$span($net)], [tcl::mathfunc::max {*}$span($net)] - 4.0) - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$span($net)] + 0.4}]
    rect m3 $low [expr {$track($net) - 0.4}] $high [expr {$track($net) + 0.4}]
    set start($net) $low
    set end($net) $high
}

# The ground track gathers the reference, bleed and cascode-base currents,
# about 1 mA in all, so it is widened into the free space above it.
rect m3 $start(gnd) [expr {$track(gnd) - 0.4}] $end(gnd) [expr {$track(gnd) + 1.2}]
foreach via $vias { box {*}[lrange $via 1 4]; paint [lindex $via 0] }

proc port {name layer x y} {
    box $x $y $x $y
    label $name FreeSans 0.5 0 0 0 c $layer
}
set middle_p $middle
set middle_n [expr {-$middle}]
port out_p  m7 $middle_p [expr {$bypass + $capsize - 1.0}]
port out_n  m7 $middle_n [expr {$bypass + $capsize - 1.0}]
port in_p   m6 $middle_p -19.5
port in_n   m6 $middle_n -19.5
port cb_p   m6 $middle_p [expr {$cascode + 2.0}]
port cb_n   m6 $middle_n [expr {$cascode + 2.0}]
port emit_p m3 $middle_p -19.0
port emit_n m3 $middle_n -19.0
foreach net {bias ref hb vcc gnd en} {
    port $net m3 [expr {$start($net) + 1.0}] $track($net)
}

# Inner nets of the unit cells keep their schematic names for the benches' probes.
foreach xc $cells cell {1 2 3} {
    port ex_p$cell  m2 $xc -2.0
    port ex_n$cell  m2 [expr {-$xc}] -2.0
    port mid_p$cell m2 $xc 4.0
    port mid_n$cell m2 [expr {-$xc}] 4.0
}

select top cell
puts "output_core [box values]"
gds write build/layout/output_core.gds
quit -noprompt
