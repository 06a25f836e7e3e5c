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
# Current density
# -----------------------------------------------------------------------------
# Every segment that carries the cells' DC is drawn at 1 mA per um of width or
# less on Metal1 to Metal5, for about 4 mA a cell at full drive. Each bus label
# sits on the middle cell, so a segment between cells carries one cell at most.
set link     4.4    ;# emitter and cascode links, one cell
set strap    2.2    ;# ballast top strap, half a cell each way from the link
set collect  4.4    ;# collector bus, one cell
set emitter  6.3    ;# emitter bus, one and a half cells beside the label

# -----------------------------------------------------------------------------
# Channel tracks
# -----------------------------------------------------------------------------
# Every bias net has one Metal3 track in the channel under the RF cells.
# Pins reach their track by a Metal2 riser, and tap refuses a riser that
# overlaps another net's.
set nets {gnd bias ref cb_p cb_n vcc hb en en_b ref_rc bleed cb_ref cb_mul cb_mb cb_dc}
set top [expr {-0.13 - $emitter - 2.0}]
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
# RF unit cells, p half mirrored into n half
# -----------------------------------------------------------------------------
set half   [expr {$link / 2}]
set output 15.3             ;# collector bus lower edge
set cells  {-28 -70 -112}
foreach xc $cells {
    pair rppd_ballast [expr {$xc - 20}] 0
    pair npn4 [expr {$xc - 2.775}] 5.5
    pair npn4 [expr {$xc - 2.775}] 13.7

    # emitter to ballast
    # The strap runs the whole top contact, so the contact's thin Metal1
    # carries no current along the resistor.
    mirror m2   [expr {$xc - 19.9}] 0.68 [expr {$xc + 19.9}] [expr {0.68 + $strap}]
    mirror via1 [expr {$xc - 19.9}] 0.68 [expr {$xc + 19.9}] 1.5
    mirror m2   [expr {$xc - $half}] 0.68 [expr {$xc + $half}] 5.0

    # lower collector to cascode emitter, cuts across the whole collector
    mirror via1 [expr {$xc - 3.7}] 6.62 [expr {$xc + 3.7}] 7.5
    mirror m2   [expr {$xc - $half}] 6.62 [expr {$xc + $half}] 13.2

    # base up to the input bus, clear of the emitter link
    set pads [list [expr {$xc - 3.6}] [expr {$xc - $half - 0.3}] [expr {$xc + $half + 0.3}] [expr {$xc + 3.6}]]
    foreach {left right} $pads {
        mirror m1 $left 3.4 $right 4.48
        foreach layer {via1 via2 via3} {
            mirror $layer $left 3.4 $right 4.4
        }
    }

    # collector up to the output bus
    # The stack is raised 0.4 um off the cascode emitter's Metal2, which
    # takes about 0.4 fF off each output node.
    mirror m1 [expr {$xc - 3.7}] 14.72 [expr {$xc + 3.7}] [expr {$output + 1.0}]
    foreach layer {via1 via2 via3} {
        mirror $layer [expr {$xc - $half}] $output [expr {$xc + $half}] [expr {$output + 1.0}]
    }
}

# busses
# The collector bus is Metal4 over the top of the cascode devices, clear of
# the cascode bases. Metal5 and TopMetal1 extract higher here, because of
# their via pads and thicker fringe. The input bus carries base current only
# and stays narrow.
set first [expr {[lindex $cells end] - 3.7}]
set last  [expr {[lindex $cells 0] + 3.7}]
mirror m4 $first $output $last [expr {$output + $collect}]
mirror m4 $first 3.4  $last 4.4
mirror m1 -134 [expr {-0.13 - $emitter}] -8 -0.13
mirror m1 -140 10.5  -8 12.68
drop cb_p -139 11.6
drop cb_n  139 11.6

# -----------------------------------------------------------------------------
# Mirror reference on the axis
# -----------------------------------------------------------------------------
place rppd_replica -3.25 0
place npn1 0 5.5
place rppd_collector -0.5 10.5

# emitter to replica ballast
rect m2   -0.7 0.68 0.7 5.0
rect via1 -0.7 0.68 0.7 1.5

# collector resistor
rect m1 -0.4 6.51 0.4 10.37
rect m1 -0.48 15.63 3.0 16.5
drop ref 2.6 16.1

# base to bias
rect m1 -3.4 3.6 -0.5 4.48
drop bias -3.0 4.0

# replica ballast to ground, with substrate taps
rect m1 -4.33 -2.4 4.33 -0.13
place ptap -3.8 -2.3
place ptap 2.8 -2.3
drop gnd 0 -1.6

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
resistor rppd_feed       2.0  0.5   cb_p   cb_dc
resistor rhigh_pulldown  1.0  3.2   cb_dc  gnd
npn      npn4            vcc  cb_ref cb_dc
resistor rhigh_feed      0.5  5.0   vcc    cb_ref
resistor rhigh_share     0.5  3.75  cb_ref cb_mul
npn      npn1            cb_mul cb_mb gnd
chain    rhigh_upper     0.5  22.0  2 cb_mul cb_mb
chain    rhigh_lower     0.5  12.5  2 cb_mb  gnd
chain    rhigh_trickle   0.5  42.25 8 vcc    bias
npn      npn1            vcc  hb    bias
resistor rppd_bleed      1.0  1.5   bias   bleed
npn      npn1            bleed bleed gnd
ptap
mim      cmim_comp       ref  ref_rc
resistor rppd_zero       2.0  1.5   ref_rc gnd
chain    rhigh_trickle   0.5  42.25 8 vcc    ref
chain    rhigh_inverter  0.5  33.5  2 vcc    en_b
nmos     nmoshv_inverter 1    en    en_b   gnd
nmos     nmoshv_off      2    en_b  ref    gnd
resistor rppd_feed       2.0  0.5   cb_n   cb_dc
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
set middle_p [lindex $cells 1]
set middle_n [expr {-$middle_p}]
port out_p  m4 $middle_p [expr {$output + $collect / 2}]
port out_n  m4 $middle_n [expr {$output + $collect / 2}]
port in_p   m4 $middle_p 3.9
port in_n   m4 $middle_n 3.9
port cb_p   m1 $middle_p 11.6
port cb_n   m1 $middle_n 11.6
port emit_p m1 $middle_p [expr {-0.13 - $emitter / 2}]
port emit_n m1 $middle_n [expr {-0.13 - $emitter / 2}]
foreach net {bias ref hb vcc gnd en} {
    port $net m3 [expr {$start($net) + 1.0}] $track($net)
}

# Inner nets of the unit cells keep their schematic names for the benches' probes.
foreach xc $cells cell {1 2 3} {
    port ex_p$cell  m2 $xc 2.0
    port ex_n$cell  m2 [expr {-$xc}] 2.0
    port mid_p$cell m2 $xc 10.0
    port mid_n$cell m2 [expr {-$xc}] 10.0
}

select top cell
puts "output_core [box values]"
gds write build/layout/output_core.gds
quit -noprompt
