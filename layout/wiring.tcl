# ---------------------------------------------------------------- PAINT
proc grid5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid5 [expr {min($x1, $x2)}]]
    set right [grid5 [expr {max($x1, $x2)}]]
    set bottom [grid5 [expr {min($y1, $y2)}]]
    set top [grid5 [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Contacts with the enclosures that Magic's generators give them
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Wires: a horizontal run at y, a vertical run at x
proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ---------------------------------------------------------------- DEVICES
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# fet: a kit transistor centred at (x, y), w per finger, with its fingers wired.
# strips: one label a diffusion strip (default d s d s ...), gates: one label a finger
# (default g). Strips of a label are joined by an m2 bar, at the top of the fingers for d and
# at the bottom for the labels in bottom (default s); gates of a label by m1 bars over the top
# and bottom contacts. A finger whose gate label is a strip label is a dummy: its gate is tied to
# that label's bar through the contact on the bar's side. Each bar is kept in the array pin as
# pin(DEVICE.LABEL) = {layer y x1 x2}, the gate bars as DEVICE.g and DEVICE.gb, the ring's top
# and bottom sides as DEVICE.bt and DEVICE.b. With rows 2 the device is folded into two rows of
# nf fingers each (the kit's m = 2); each label's bars in the two rows are joined by an m3 riser
# at its outermost strip (top labels' on the fold_at side, bottom labels' on the other; kept
# as pin DEVICE.LABEL:x), and the gate contacts between the rows by one m1 bar.
proc fet {name model x y w l nf args} {
    global pin
    set options [dict merge [dict create strips {} gates {} bottom s gext {0 0} bext {0 0} rows 1 \
        fold_at left] $args]
    set strips [dict get $options strips]
    set gates [dict get $options gates]
    set bottom [dict get $options bottom]
    set rows [dict get $options rows]
    if {$strips eq {}} {
        for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$i % 2 ? "s" : "d"}]}
    }
    if {$gates eq {}} {set gates [lrepeat $nf g]}
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
        error "$name: $nf fingers need [expr {$nf + 1}] strip and $nf gate labels"
    }

    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m $rows \
        guard 1 viagb 100 viagt 100 topc 1 botc 1 full_metal 1]
    place $cell $x $y

    # finger geometry, as the kit's mos_draw sets it out
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} {set half 0.0925}
    set pitch [expr {2 * $half + 0.29}]
    set core [expr {($nf - 1) * $pitch + 2 * ($half + 0.29)}]
    set x0 [expr {$x - $core / 2.0 + 0.145}]
    set gap [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set finger_h [expr {$w + 2 * $gap + 0.33}]
    set dy [expr {$finger_h + 0.21}]
    set row_y {}
    for {set r 0} {$r < $rows} {incr r} {lappend row_y [expr {$y + (($rows - 1) / 2.0 - $r) * $dy}]}
    set ring_x [expr {($core + 0.85) / 2.0}]
    set ring_y [expr {(($rows - 1) * $dy + $finger_h) / 2.0 + 0.345}]
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    lassign [dict get $options gext] ext_left ext_right
    lassign [dict get $options bext] body_left body_right
    set pin($name.box) [list [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}]]
    set pin($name.b) [list m1 [expr {$y - $ring_y}] [expr {$x - $ring_x + 0.2}] [expr {$x + $ring_x - 0.2}]]
    if {$body_left > 0 || $body_right > 0} {
        set left [expr {$x - $ring_x - $body_left}]
        set right [expr {$x + $ring_x + $body_right}]
        hwire m1 [expr {$y - $ring_y}] $left $right 0.23
        set pin($name.b) [list m1 [expr {$y - $ring_y}] $left $right]
    }
    set pin($name.bt) [list m1 [expr {$y + $ring_y}] [expr {$x - $ring_x + 0.2}] [expr {$x + $ring_x - 0.2}]]
    set pin($name.top) [expr {$y + $ring_y}]
    set pin($name.bottom) [expr {$y - $ring_y}]

    # strips to their bars, row by row; the outer row's bar is the pin
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x0 + $i * $pitch}]}
    set pin($name.xs) $xs
    foreach label [lsort -unique $strips] {
        set low [expr {$label in $bottom}]
        set first {}
        set last {}
        foreach xi $xs label_i $strips {
            if {$label_i ne $label} continue
            if {$first eq {}} {set first $xi}
            set last $xi
        }
        set levels {}
        foreach yr $row_y {
            set level [expr {$low ? $yr - $w / 2.0 + 0.29 : $yr + $w / 2.0 - 0.29}]
            lappend levels $level
            foreach xi $xs label_i $strips {
                if {$label_i eq $label} {via1 $xi $level}
            }
            hwire m2 $level [expr {$first - 0.13}] [expr {$last + 0.13}] 0.36
        }
        set outer [lindex $levels [expr {$low ? $rows - 1 : 0}]]
        set pin($name.$label) [list m2 $outer [expr {$first - 0.13}] [expr {$last + 0.13}]]
        if {$rows > 1} {
            set xr [expr {$low == ([dict get $options fold_at] eq "left") ? $last : $first}]
            set pin($name.$label:x) $xr
            foreach level $levels {via2 $xr $level}
            vwire m3 $xr [lindex $levels 0] [lindex $levels end] 0.3
        }
    }

    # gates to their bars
    set ygate [expr {[lindex $row_y 0] + $w / 2.0 + $gap}]
    set ygateb [expr {[lindex $row_y end] - $w / 2.0 - $gap}]
    set ybot [expr {[lindex $row_y end] - $w / 2.0 + 0.29}]
    set ytop [expr {[lindex $row_y 0] + $w / 2.0 - 0.29}]
    foreach label [lsort -unique $gates] {
        set first {}
        set last {}
        set firstb {}
        set lastb {}
        for {set i 0} {$i < $nf} {incr i} {
            if {[lindex $gates $i] ne $label} continue
            set xc [expr {$x0 + ($i + 0.5) * $pitch}]
            if {$label in $strips} {
                if {$label in $bottom} {
                    lassign [list $ygate $ygateb $ybot] y_patch y_via y_bar
                } else {
                    lassign [list $ygateb $ygate $ytop] y_patch y_via y_bar
                }
                rect m1 [expr {$xc - 0.18}] [expr {$y_patch - 0.13}] [expr {$xc + 0.18}] [expr {$y_patch + 0.13}]
                via1 $xc $y_via
                vwire m2 $xc $y_via $y_bar 0.26
                continue
            }
            if {!$alternate || $i % 2 == 1} {
                if {$first eq {}} {set first $xc}
                set last $xc
            }
            if {!$alternate || $i % 2 == 0} {
                if {$firstb eq {}} {set firstb $xc}
                set lastb $xc
            }
        }
        # the contacts between the rows: one bar over both rows of pads
        if {$rows > 1 && $first ne {}} {
            set upper [expr {[lindex $row_y 0] - $w / 2.0 - $gap}]
            set lower [expr {[lindex $row_y end] + $w / 2.0 + $gap}]
            rect m1 [expr {$first - $pad}] [expr {$lower - 0.115}] [expr {$last + $pad}] [expr {$upper + 0.115}]
        }
        # a bar may run out over the ring (li only there) to a riser beside the device
        foreach {from to bar ybar} [list $first $last $label $ygate $firstb $lastb ${label}b $ygateb] {
            if {$from eq {}} continue
            set left [expr {$from - $pad}]
            set right [expr {$to + $pad}]
            if {$ext_left > 0} {set left [expr {$x - $ring_x - $ext_left}]}
            if {$ext_right > 0} {set right [expr {$x + $ring_x + $ext_right}]}
            if {$right - $left < 0.4} {
                set middle [expr {($left + $right) / 2.0}]
                set left [expr {$middle - 0.2}]
                set right [expr {$middle + 0.2}]
            }
            hwire m1 $ybar $left $right 0.23
            set pin($name.$bar) [list m1 $ybar $left $right]
        }
    }
}

# cap: a kit MIM capacitor with its plate centred at (x, y); the top plate and the bottom plate's
# contact strip are both m4, the strip on the right (on the left when flipped)
proc cap {name x y w l {flip 0}} {
    global pin
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    set sign [expr {$flip ? -1 : 1}]
    place $cell [expr {$x + $sign * 0.73}] $y [expr {$flip ? "h" : "0"}]
    set strip [expr {$x + $sign * ($w / 2.0 + 1.4)}]
    set far [expr {$x + $sign * ($w / 2.0 + 1.74)}]
    set near [expr {$x - $sign * ($w / 2.0 + 0.2)}]
    set pin($name.box) [list [expr {min($near, $far)}] [expr {$y - $l / 2.0 - 0.2}] [expr {max($near, $far)}] [expr {$y + $l / 2.0 + 0.2}]]
    set pin($name.t) [list m4 $y [expr {$x - $w / 2.0 + 0.2}] [expr {$x + $w / 2.0 - 0.2}]]
    set pin($name.bx) $strip
    set pin($name.tx) $x
    set pin($name.bp) [list [expr {$x + $sign * ($w / 2.0 + 0.55)}] [expr {$y - $l / 2.0}] [expr {$y + $l / 2.0}]]
}

# res: a kit high-resistance poly resistor, vertical, centred at (x, y), ring to its body net
proc res {name x y l} {
    global pin
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $l \
        guard 1 viagb 100]
    place $cell $x $y
    set ring_y [expr {$l / 2.0 + 2.645}]
    set pin($name.box) [list [expr {$x - 1.27}] [expr {$y - $ring_y}] [expr {$x + 1.27}] [expr {$y + $ring_y}]]
    set pin($name.n) [list m1 [expr {$y + $l / 2.0 + 1.0}] [expr {$x - 0.655}] [expr {$x + 0.655}]]
    set pin($name.s) [list m1 [expr {$y - $l / 2.0 - 1.0}] [expr {$x - 0.655}] [expr {$x + 0.655}]]
    set pin($name.b) [list m1 [expr {$y - $ring_y}] [expr {$x - 1.0}] [expr {$x + 1.0}]]
}

# ---------------------------------------------------------------- WIRING
proc pin_y {p} {
    global pin
    return [lindex $pin($p) 1]
}

# Ends of a pin's bar
proc x1 {p} {
    global pin
    return [lindex $pin($p) 2]
}

proc x2 {p} {
    global pin
    return [lindex $pin($p) 3]
}

# Strip i of a device
proc xs {name i} {
    global pin
    return [lindex $pin($name.xs) $i]
}

# Centre x of a device
proc cx {name} {
    global pin
    lassign $pin($name.box) x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

# Via stack from a pin up to m3 at x
proc drop {p x} {
    global pin
    lassign $pin($p) layer y x1 x2
    if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} {error "drop on $p at $x is off its bar ($x1 to $x2)"}
    if {$layer eq "m1"} {via1 $x $y}
    via2 $x $y
    return $y
}

# net: an m2 track at y joined to each pin by an m3 riser at the x given beside it.
# A pin written as a number is a bare riser end at that y (for a jog to another track); one
# written as - only stretches the track to x.
proc net {y args} {
    set xs {}
    foreach {p x} $args {
        if {$p eq "-"} {
            lappend xs $x
            continue
        } elseif {[string is double -strict $p]} {
            set py $p
        } else {
            set py [drop $p $x]
        }
        vwire m3 $x $py $y 0.3
        via2 $x $y
        lappend xs $x
    }
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# spine: one m3 riser at x through the pins given (numbers are bare ends at that y)
proc spine {x args} {
    set ys {}
    foreach p $args {
        if {[string is double -strict $p]} {
            lappend ys $p
        } else {
            lappend ys [drop $p $x]
        }
    }
    set ys [lsort -real $ys]
    vwire m3 $x [lindex $ys 0] [lindex $ys end] 0.3
    # vias closer than a pad pitch: one wide piece, so that no notch is left between their pads
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {$y2 - $y1 < 0.9} {rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2}
    }
}

# Source to body inside a device: an m2 stub from a strip bar to the ring
proc tie_body {p ring x} {
    global pin
    set y [pin_y $ring]
    via1 $x $y
    vwire m2 $x $y [pin_y $p] 0.26
}

# Top plate of a MIM capacitor to an m3 point (x, y) beside it, by via3 and an m4 run that
# enters the plate along x or along y
proc plate_top {name x y along} {
    global pin
    lassign $pin($name.t) - yc x1 x2
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$along eq "y"} {
        vwire m4 $x $y $yc 0.4
    } else {
        hwire m4 $y $x [expr {($x1 + $x2) / 2.0}] 0.4
    }
}

# Bottom plate of a MIM capacitor to an m2 track at y: a via2 in the plate's m3 between the
# capacitor and its contact strip, where no m3 edge faces the capacitor
proc plate_bottom {name y} {
    global pin
    lassign $pin($name.bp) x y1 y2
    set yv [expr {min(max($y, $y1 + 0.5), $y2 - 0.5)}]
    if {$yv != $y} {vwire m2 $x $y $yv 0.3}
    via2 $x $yv
    return $x
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid5 $x1]um [grid5 $y1]um [grid5 $x2]um [grid5 $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Name an inner net at a point on its metal
proc tag {name layer x y} {
    box values [grid5 $x]um [grid5 $y]um [grid5 $x]um [grid5 $y]um
    label $name FreeSans 0.2 0 0 0 c $layer
}

# ---------------------------------------------------------------- SIZING
# Fingers for a total width W at no more than target per finger, each on the 10 nm grid
proc fingers {width target} {
    set nf [expr {max(1, int(ceil(double($width) / $target - 1e-9)))}]
    while {abs(round($width * 100.0 / $nf) - $width * 100.0 / $nf) > 1e-6} {incr nf}
    return [list [expr {$width / double($nf)}] $nf]
}

# Half the width of a device's ring (centre line to centre line)
proc ring_half {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} {set half 0.0925}
    return [expr {(($nf - 1) * (2 * $half + 0.29) + 2 * ($half + 0.29) + 0.85) / 2.0}]
}

# Half the height of a device's ring
proc ring_half_y {model w rows} {
    set gap [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set finger_h [expr {$w + 2 * $gap + 0.33}]
    return [expr {(($rows - 1) * ($finger_h + 0.21) + $finger_h) / 2.0 + 0.345}]
}
