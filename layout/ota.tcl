source [file join [file dirname [info script]] wiring.tcl]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---------------------------------------------------------------- SIZES
# W, L (um) and fingers of every device, as cells/ota.spice gives them
array set size {
    MB1 {16 0.5 4}    MB2 {16 0.5 4}    MB3 {32 2 4}      MB4 {8 0.5 2}     MB5 {16 2 2}
    MB6A {0.84 0.35 1} MB8 {16 2 2}      M23 {8 0.5 2}     M24 {16 0.5 4}    M25 {8 0.5 2}
    M26 {16 0.5 4}    M0 {224 2 28}     M1 {64 0.35 8}    M2 {64 0.35 8}    M11 {48 0.5 12}
    M12 {68 0.5 17}   M15 {32 0.35 8}   M19 {56 0.5 14}   M20 {56 0.5 14}   M9 {224 2 28}
    M27 {48 0.5 12}   M28 {48 0.5 12}   MR1 {64 2 8}      M29 {16 0.5 4}    M30 {16 0.5 4}
    MR3 {16 0.35 4}   MR4 {16 0.5 4}    MCB {192 2 24}    MB10 {16 0.5 4}   MCT {192 2 24}
    MCD {16 0.5 4}    MB2T {16 0.5 4}   MB3T {64 2 8}     SN {1 0.15 1}     SP {2 0.35 1}
    MB6B {2 1 1}      MPD {1 0.5 1}     MPU1 {1 0.5 1}    MPU2 {1 0.5 1}
}
# MIM capacitors (square, side in um) and the nulling resistor's length
array set plate {
    CM1 15.7  CM2 15.7  CNM 4.85  CC 9.85  CV 44.7  CR 6.9
}
set rz_length 6

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set pfet_std sky130_fd_pr__pfet_01v8

# ---------------------------------------------------------------- PLACEMENT PROCS
# The devices at L = 0.35 and 0.5 keep the schematic's finger width, which the models see:
# target 0 below, folded into rows. The L = 2 devices take wider fingers (target, um), all
# within one bin of the kit's model.
proc shape {key target rows} {
    global size
    lassign $size($key) width length nf
    if {$target == 0} {
        if {$nf % $rows} {error "$key: $nf fingers do not fold into $rows rows"}
        return [list [expr {double($width) / $nf}] [expr {$nf / $rows}]]
    }
    return [fingers $width $target]
}

proc rows_of {options} {
    return [expr {[dict exists $options rows] ? [dict get $options rows] : 1}]
}

# dev: one device from its size entry
proc dev {name key model x y target args} {
    global size
    lassign [shape $key $target [rows_of $args]] w nf
    fet $name $model $x $y $w [lindex $size($key) 1] $nf {*}$args
}

# pair: two mates mirrored about x = 0, A on the left; strip and gate labels of B are mirrored
proc pair {nameA nameB key model x y target args} {
    global size
    lassign [shape $key $target [rows_of $args]] w nf
    set length [lindex $size($key) 1]
    set options [dict merge [dict create strips {} gates {}] $args]
    fet $nameA $model [expr {-$x}] $y $w $length $nf {*}$options fold_at left
    foreach field {strips gates} {
        dict set options $field [lreverse [dict get $options $field]]
    }
    if {[dict get $options strips] eq {} && $nf % 2 == 1} {
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$i % 2 ? "d" : "s"}]}
        dict set options strips $strips
    }
    fet $nameB $model $x $y $w $length $nf {*}$options fold_at right
}

proc half_of {key target {rows 1}} {
    global size
    lassign [shape $key $target $rows] w nf
    return [ring_half [lindex $size($key) 1] $nf]
}

# alternate: strip labels a b a b ... for a device's fingers
proc alternate {a b key target {rows 1}} {
    lassign [shape $key $target $rows] w nf
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$i % 2 ? $b : $a}]}
    return $strips
}

load ota

# ---------------------------------------------------------------- CORE
# Rows from the top: top sources and tail (PMOS, L = 2), input quad with the class-AB control
# and output PMOS, NMOS cascodes with the class-AB control and output NMOS, sinks. Mates are
# mirrored about x = 0.
set gap 2.5
lassign $size(M0) width length nf
set size(M0H) [list [expr {$width / 2.0}] $length [expr {$nf / 2}]]

proc tall {key model target rows} {
    lassign [shape $key $target $rows] w
    return [ring_half_y $model $w $rows]
}

# top sources and tail, sources up
set y_c1 40.0
set h [half_of M0H 24]
set x_m0 [expr {$gap / 2.0 + $h}]
pair M0A M0B M0H $pfet $x_m0 $y_c1 24 strips [alternate s d M0H 24] bottom d
set x_m9 [expr {$x_m0 + $h + $gap + [half_of M9 24]}]
pair M9 M10 M9 $pfet $x_m9 $y_c1 24 strips [alternate s d M9 24] bottom d

# output PMOS over the class-AB control PMOS (wells on T1, T2) in a column each side of the quad
set h27 [tall M27 $pfet 0 2]
set h19 [tall M19 $pfet 0 2]
set y_27 [expr {$pin(M0A.bottom) - 6.0 - $h27}]
set y_19 [expr {$y_27 - $h27 - $gap - $h19}]
set y_col [expr {($y_27 + $y_19) / 2.0}]
set h_quad [ring_half [lindex $size(M1) 1] 10]
set x_col [expr {$h_quad + $gap + [half_of M19 0 2]}]
pair M27A M27B M27 $pfet $x_col $y_27 0 rows 2 bottom d
pair M19A M19B M19 $pfet $x_col $y_19 0 rows 2 strips [alternate s d M19 0 2] bottom d

# input quad: two rows of four fingers of each device between two dummies, M1 left above and
# right below; the upper row's drains and gates face up, the lower row's down, and the sources
# meet in the middle
lassign $size(M1) width length nf
set w_in [expr {double($width) / $nf}]
set gates_top [concat TS [lrepeat 4 G1] [lrepeat 4 G2] TS]
set gates_bottom [concat TS [lrepeat 4 G2] [lrepeat 4 G1] TS]
set strips_top {TS TS D1 TS D1 TS D2 TS D2 TS TS}
set strips_bottom {TS TS D2 TS D2 TS D1 TS D1 TS TS}
set hy_quad [ring_half_y $pfet $w_in 1]
set y_q1 [expr {$y_col + $hy_quad + 0.5}]
set y_q2 [expr {$y_col - $hy_quad - 0.5}]
fet Q1 $pfet 0 $y_q1 $w_in $length 10 strips $strips_top gates $gates_top bottom TS
fet Q2 $pfet 0 $y_q2 $w_in $length 10 strips $strips_bottom gates $gates_bottom bottom {D1 D2}
lassign $pin(Q1.box) x1 - x2 y2
lassign $pin(Q2.box) - y1
rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]

# NMOS cascodes, class-AB control and output NMOS
set h_c3 [tall M20 $nfet 0 2]
set y_c3 [expr {$pin(M19A.bottom) - 8.0 - $h_c3}]
set x [expr {$gap / 2.0 + [half_of M15 0 2]}]
pair M15 M16 M15 $nfet $x $y_c3 0 rows 2
set x [expr {$x + [half_of M15 0 2] + $gap + [half_of M20 0 2]}]
pair M20A M20B M20 $nfet $x $y_c3 0 rows 2
set x [expr {$x + [half_of M20 0 2] + $gap + [half_of M28 0 2]}]
pair M28A M28B M28 $nfet $x $y_c3 0 rows 2

# sinks: M12's seventeen fingers stay in one row
set y_c4 [expr {$y_c3 - $h_c3 - 7.75 - [tall M11 $nfet 0 2]}]
set x [expr {$gap / 2.0 + [half_of M11 0 2]}]
pair M11A M11B M11 $nfet $x $y_c4 0 rows 2
set x [expr {$x + [half_of M11 0 2] + $gap + [half_of M12 0]}]
pair M12A M12B M12 $nfet $x $y_c4 0

# negative Miller pair beside the column; Miller capacitors and nulling resistors outside it;
# each pair mirrored
set x_cnm [expr {$x_col + [half_of M19 0 2] + 2.5 + 1.74 + $plate(CNM) / 2.0}]
cap CNMA -$x_cnm $y_col $plate(CNM) $plate(CNM)
cap CNMB $x_cnm $y_col $plate(CNM) $plate(CNM) 1
set x_cm [expr {$x_cnm + $plate(CNM) / 2.0 + 0.2 + 1.5 + 1.66 + $plate(CM1) / 2.0}]
set y_cm1 [expr {$pin(M0A.bottom) - 3.0 - $plate(CM1) / 2.0 - 0.2}]
set y_cm2 [expr {$y_cm1 - $plate(CM1) / 2.0 - 3.0 - $plate(CM2) / 2.0}]
cap CM1A -$x_cm $y_cm1 $plate(CM1) $plate(CM1)
cap CM1B $x_cm $y_cm1 $plate(CM1) $plate(CM1) 1
cap CM2A -$x_cm $y_cm2 $plate(CM2) $plate(CM2)
cap CM2B $x_cm $y_cm2 $plate(CM2) $plate(CM2) 1
set x_rz [expr {$x_cm + $plate(CM1) / 2.0 + 4.0}]
set y_rz [expr {($y_cm1 + $y_cm2) / 2.0}]
res RZA -$x_rz $y_rz $rz_length
res RZB $x_rz $y_rz $rz_length

# ---------------------------------------------------------------- BIAS AND CMFB
# Under the core: the bias and CMFB NMOS (VSS rail above), the bias PMOS (VDD rail below), the
# CMFB control pair MCB and MCT, then the switches with the sense and refresh capacitors. The
# lanes that come down from the core (VCN at -8.4, VABP at 0, VABN at 8.4) land on the drain
# strips of the diodes MB6A, MB4 and M26, so those three are placed by their strips. The cascode bias
# shares one column: MB6A at the top of the row, its triode device MB6B under it, the VCN lane down their
# left side.
# row: devices left to right from x, centred on y; an entry is {name key model target options}
proc row {x y entries} {
    global gap
    foreach entry $entries {
        lassign $entry name key model target options
        set h [half_of $key $target [rows_of $options]]
        set x [expr {$x + $h}]
        dev $name $key $model $x $y $target {*}$options
        set x [expr {$x + $h + $gap}]
    }
}
proc row_width {entries} {
    global gap
    set total [expr {-$gap}]
    foreach entry $entries {
        lassign $entry name key model target options
        set total [expr {$total + 2 * [half_of $key $target [rows_of $options]] + $gap}]
    }
    return $total
}

set h_e1 [tall MB1 $nfet 0 2]
set y_e1 [expr {min($pin(M11A.bottom), $pin(M12A.bottom)) - 5.2 - $h_e1}]
set x_mb6 [expr {-8.4 + 0.32}]
set y_mb6a [expr {$y_e1 + $h_e1 - [ring_half_y $nfet [lindex $size(MB6A) 0] 1]}]
dev MB6A MB6A $nfet $x_mb6 $y_mb6a 0 gext {0.8 0}
set x_mb6b [expr {[lindex $pin(MB6A.box) 0] + 0.855 + [half_of MB6B 0]}]
set y_mb6b [expr {$y_e1 - $h_e1 + [ring_half_y $nfet [lindex $size(MB6B) 0] 1]}]
dev MB6B MB6B $nfet $x_mb6b $y_mb6b 0 gext {0.8 0}
set left [list [list MCD MCD $nfet 0 {rows 2 gext {0.8 0}}] \
    [list MB10 MB10 $nfet 0 {rows 2 bottom d gext {0.8 0}}] [list MB1 MB1 $nfet 0 {rows 2 bottom d gext {0 0.8}}] \
    [list MB2 MB2 $nfet 0 {rows 2 bottom d gext {0.8 0}}]]
row [expr {[lindex $pin(MB6A.box) 0] - $gap - [row_width $left]}] $y_e1 $left
dev MB4 MB4 $nfet 0.395 $y_e1 0 rows 2 bottom d gext {0.8 0}
# MB2T shares the gap between MB6B and MB4, on the 10 nm grid; its sources at both ends keep its VSS riser
# clear of BR
set x_mb2t [expr {round(50.0 * ([lindex $pin(MB6B.box) 2] + [lindex $pin(MB4.box) 0])) / 100.0}]
dev MB2T MB2T $nfet $x_mb2t $y_e1 0 rows 2 strips {s d s} bottom d gext {0.8 0}
dev M25 M25 $nfet [expr {0.395 + [half_of MB4 0 2] + $gap + [half_of M25 0 2]}] $y_e1 0 rows 2 gext {0 0.8}
dev M26 M26 $nfet [expr {8.4 + 0.79}] $y_e1 0 rows 2 bottom d gext {0 0.8}
set right [list [list MR3 MR3 $nfet 0 {gext {0.8 0}}] \
    [list MR4 MR4 $nfet 0 {rows 2 bottom d gext {0 0.8}}] \
    [list M30 M30 $nfet 0 {rows 2 bottom d gext {0 0.8}}]]
row [expr {[lindex $pin(M26.box) 2] + $gap}] $y_e1 $right

set y_e2 [expr {$y_e1 - $h_e1 - 12.0 - 8.83}]
set e2 [list \
    [list M23 M23 $pfet 0 {rows 2 gext {0.8 0}}] [list M24 M24 $pfet 0 {rows 2 bottom d gext {0.8 0}}] \
    [list M29 M29 $pfet 0 {rows 2 gext {0 0.8}}] [list MB8 MB8 $pfet 16 {}] [list MB5 MB5 $pfet 16 {}] \
    [list MB3 MB3 $pfet 16 {}] [list MB3T MB3T $pfet 16 {}] [list MR1 MR1 $pfet 16 {}]]
row [expr {-[row_width $e2] / 2.0}] $y_e2 $e2

set y_e3 [expr {$y_e2 - 8.83 - 6.2 - 8.83}]
set h [half_of MCB 16]
dev MCB MCB $pfet [expr {-$gap / 2.0 - $h}] $y_e3 16 bottom d
dev MCT MCT $pfet [expr {$gap / 2.0 + $h}] $y_e3 16 bottom d

# CMFB switches, each an NMOS and a PMOS: from the centre out S1A, S1B, S2B, S2A on the left
# and their mirror images S3A, S3B, S4B, S4A on the right. Strip v of each device and its gate
# go up to their tracks, strip u down to the refresh capacitor's track.
set y_sw [expr {$pin(MCB.bottom) - 1.2 - 9 * 0.9 - 1.2 - 1.83}]
foreach sgn {-1 1} names {{S1A S1B S2B S2A} {S3A S3B S4B S4A}} {
    set x 1.25
    foreach switch $names {
        foreach kind {N P} model [list $nfet $pfet] key {SN SP} {
            lassign $size($key) width length
            lassign [fingers $width 8] w nf
            set h [ring_half $length $nf]
            if {$sgn < 0} {
                set options {strips {v u} bottom u gext {0.8 0} bext {0 1.0}}
            } else {
                set options {strips {u v} bottom u gext {0 0.8} bext {1.0 0}}
            }
            fet $switch$kind $model [expr {$sgn * ($x + $h)}] $y_sw $w $length $nf {*}$options
            set x [expr {$x + 2 * $h + $gap}]
        }
    }
}

# VCTRL capacitor as four units of a quarter of its area, two beside the bias rows on each side,
# contact strips (VSS) outward to the supply trunks
set unit [expr {$plate(CV) / 2.0}]
set x_cv [expr {32.3 + 0.2 + $unit / 2.0}]
set y_cv1 [expr {$pin(MCD.bottom) - 1.2 - $unit / 2.0}]
set y_cv2 [expr {$y_cv1 - $unit - 2.4}]
cap CVA1 -$x_cv $y_cv1 $unit $unit 1
cap CVA2 -$x_cv $y_cv2 $unit $unit 1
cap CVA3 $x_cv $y_cv1 $unit $unit
cap CVA4 $x_cv $y_cv2 $unit $unit

# CM sense and refresh capacitors in a row under the switches' tracks
set y_rtop [expr {$y_sw - 1.83 - 1.2 - 0.9 - 2.5 - 3.0}]
set x_cr [expr {1.5 + $plate(CR) / 2.0 + 1.0}]
set x_cc [expr {$x_cr + $plate(CR) / 2.0 + 3.0 + $plate(CC) / 2.0 + 1.74}]
set y_cap_row [expr {$y_rtop - 0.2 - $plate(CC) / 2.0}]
cap CRA -$x_cr $y_cap_row $plate(CR) $plate(CR)
cap CRB $x_cr $y_cap_row $plate(CR) $plate(CR) 1
cap CCA -$x_cc $y_cap_row $plate(CC) $plate(CC) 1
cap CCB $x_cc $y_cap_row $plate(CC) $plate(CC)

# ---------------------------------------------------------------- CORE WIRING
# Tracks are m2 and risers m3. Each side is drawn from the left side's offsets (at: mirrored;
# inner, outer: from the end of a bar nearer or farther from the axis).
set y_vdd [expr {$pin(M0A.top) + 2.0}]
set y_vbp [expr {$y_vdd + 1.4}]
set y_vbpt [expr {$y_vbp + 0.9}]
set y_fq [expr {$pin(M27A.top) + 1.0}]
set y_inn [expr {$y_fq + 0.9}]
set y_inp [expr {$y_inn + 0.9}]
set y_t [expr {$y_inp + 1.2}]
set y_vabp [expr {min($pin(M19A.bottom), $pin(Q2.bottom)) - 0.9}]
set y_f1 [expr {$y_vabp - 0.9}]
set y_f2 [expr {$y_vabp - 1.8}]
set y_in2 [expr {$y_vabp - 2.7}]
set y_b [expr {$y_vabp - 3.6}]
set y_out [expr {$y_vabp - 4.5}]
set y_vcn [expr {$pin(M15.bottom) - 1.0}]
set y_vabn [expr {$y_vcn - 0.9}]
set y_fl [expr {$y_vcn - 1.8}]
set y_vss3 [expr {$y_vcn - 3.2}]
set y_vss4 [expr {min($pin(M11A.bottom), $pin(M12A.bottom)) - 1.5}]
set y_br [expr {$y_vss4 - 1.3}]
set y_vcm [expr {$y_br - 0.9}]
set x_lane_f 4.6
set x_lane_in 5.4
set x_lane_vss 25.0

proc at {offset} {
    global sgn
    return [expr {$sgn * $offset}]
}
proc inner {p offset} {
    global sgn
    return [expr {$sgn < 0 ? [x2 $p] - $offset : [x1 $p] + $offset}]
}
proc outer {p offset} {
    global sgn
    return [expr {$sgn < 0 ? [x1 $p] + $offset : [x2 $p] - $offset}]
}

foreach side {A B} sgn {-1 1} top {M9 M10} tail {M0A M0B} out_p {M27A M27B} ctl_p {M19A M19B} \
        casc {M15 M16} ctl_n {M20A M20B} out_n {M28A M28B} sink {M11A M11B} cmfb {M12A M12B} \
        cm1 {CM1A CM1B} cm2 {CM2A CM2B} cnm {CNMA CNMB} rz {RZA RZB} \
        upper_d {D1 D2} upper_g {G1 G2} lower_d {D2 D1} lower_g {G2b G1b} \
        y_upper_in [list $y_inp $y_inn] y_lower_in [list $y_inn $y_inp] \
        y_f [list $y_f1 $y_f2] y_f_lower [list $y_f2 $y_f1] {

    # top sources and tail: VDD above, VBPT and VBP on the gates, bodies on the sources
    foreach device [list $tail $top] y_gate [list $y_vbp $y_vbpt] {
        lassign [lrange $pin($device.s) 2 3] x1 x2
        foreach x [list [expr {$x1 + 0.8}] [expr {$x2 - 0.8}]] {
            net $y_vdd $device.s $x
            tie_body $device.s $device.bt [expr {$x + ($x < [cx $device] ? 0.6 : -0.6)}]
        }
        net $y_gate $device.g [cx $device]
    }

    # output PMOS source straight up to the tail's VDD bar along its own fold riser; bodies on
    # the sources
    set x_vdd $pin($out_p.s:x)
    spine $x_vdd $out_p.s $tail.s
    tie_body $out_p.s $out_p.bt $x_vdd
    tie_body $ctl_p.s $ctl_p.bt $pin($ctl_p.s:x)

    # T1: top source, class-AB control (source and well), output PMOS gate, Miller bottom plate
    set x_t1 [expr {$x_vdd - [at 1.0]}]
    spine $x_t1 $out_p.g $ctl_p.s $ctl_n.d $y_t
    net $y_t $top.d [inner $top.d 0.8] $y_t $x_t1 - [plate_bottom $cm1 $y_t]

    # tail to the sources of both quad rows, which meet in the middle; quad bodies on them
    set x_ts [expr {$sgn < 0 ? [xs Q1 0] + 0.32 : [xs Q1 10] - 0.32}]
    spine $x_ts $tail.d Q1.TS Q2.TS
    tie_body Q1.TS Q1.b [at 1.5]
    tie_body Q2.TS Q2.bt [at 1.5]

    # quad: the upper row's drain and gate of this side up, the lower row's down; lanes beside
    # the quad take this side's upper drain and the lower row's gate from one channel to the other
    set x_lane [at $x_lane_f]
    set x_in_lane [at $x_lane_in]
    net $y_fq Q1.$upper_d [at 0.7] $y_fq $x_lane
    net $y_upper_in Q1.$upper_g [at 1.9] - [at -$x_lane_in]
    net $y_f $y_fq $x_lane
    net $y_f_lower Q2.$lower_d [at 0.7] - [at -$x_lane_f]
    net $y_in2 Q2.$lower_g [at 1.9] $y_lower_in $x_in_lane
    net $y_lower_in $y_lower_in $x_in_lane

    # fold node: down from its channel track to the cascode source and the fixed sink; the
    # CMFB sink joins below the row
    spine [at 3.2] $y_f $casc.s $sink.d
    net $y_f $y_f [at 3.2]
    net $y_fl $cmfb.d [at 11.5] $y_fl [at 3.2]

    # input: this side's negative Miller capacitor, cross-coupled (side A's takes INN onto B1,
    # B's INP onto B2), hangs off the lower input's port track
    set x_cnm_top [expr {$pin($cnm.tx) - $sgn * 0.665}]
    set x_cnm_bottom [expr {$pin($cnm.tx) + $sgn * 1.335}]
    set y_cap [expr {[lindex $pin($cnm.box) 3] + 1.6}]
    net $y_lower_in $y_cap $x_cnm_top - $x_in_lane
    plate_top $cnm $x_cnm_top $y_cap y

    # B1: class-AB control, cascode drain, output NMOS gate, Miller and negative Miller plates
    set y_cnm [expr {[lindex $pin($cnm.box) 1] + 0.3}]
    net $y_b $ctl_p.d $pin($ctl_p.d:x) $casc.d $pin($casc.d:x) $ctl_n.s $pin($ctl_n.s:x) \
        $out_n.g [expr {([x1 $out_n.g] + [x2 $out_n.g]) / 2.0}] \
        $y_cnm $x_cnm_bottom - [plate_bottom $cm2 $y_b]

    # output: output PMOS and NMOS drains, nulling resistor
    set x_rz [cx $rz]
    net $y_out $out_p.d [expr {$pin($out_p.d:x) + [at 1.8]}] $out_n.d [inner $out_n.d 0.4] $rz.s $x_rz

    # ZA: Miller top plates joined in m4 between the capacitors, to the nulling resistor
    set x_za [expr {$sgn < 0 ? [x1 $cm1.t] + 0.65 : [x2 $cm1.t] - 0.65}]
    set y_gap [expr {([lindex $pin($cm1.box) 1] + [lindex $pin($cm2.box) 3]) / 2.0}]
    vwire m4 $x_za [pin_y $cm1.t] [pin_y $cm2.t] 0.6
    hwire m4 $y_gap $x_za $x_rz 0.6
    vwire m4 $x_rz $y_gap [pin_y $rz.n] 0.6
    drop $rz.n $x_rz
    via3 $x_rz [pin_y $rz.n]
    rect m3 [expr {$x_rz - 0.3}] [expr {[pin_y $rz.n] - 0.3}] [expr {$x_rz + 0.3}] [expr {[pin_y $rz.n] + 0.3}]

    # NMOS bodies and output NMOS source to the VSS track below the row, lanes down beside the
    # sinks; the sinks' sources on their rings, to the rail below
    tie_body $out_n.s $out_n.b $pin($out_n.s:x)
    net $y_vss3 $casc.b [inner $casc.b 0.45] $ctl_n.b [outer $ctl_n.b 0.4] \
        $out_n.b [inner $out_n.b 2.2] $y_vss3 [at $x_lane_vss]
    vwire m3 [at $x_lane_vss] $y_vss3 $y_vss4 0.3
    tie_body $sink.s $sink.b $pin($sink.s:x)
    tie_body $cmfb.s $cmfb.b [inner $cmfb.s 0.8]
    net $y_vss4 $sink.b [outer $sink.b 0.8] $cmfb.b [outer $cmfb.b 1.5] $y_vss4 [at $x_lane_vss]
}

# rails across the top row: VDD, VBP on the tail's gates, VBPT on the top sources'
lassign $pin(M9.box) x_left
lassign $pin(M10.box) - - x_right
hwire m2 $y_vdd $x_left $x_right 1.0
hwire m2 $y_vbp [lindex $pin(M0A.box) 0] [lindex $pin(M0B.box) 2] 0.4
hwire m2 $y_vbpt $x_left $x_right 0.4
hwire m2 $y_vss4 -$x_lane_vss $x_lane_vss 1.0

# shared tracks: VABP (class-AB PMOS gates), VABN, VCN, BR, VCM, each with a lane down to the bias
net $y_vabp M19A.gb [expr {$pin(M19A.s:x) + 0.8}] M19B.gb [expr {$pin(M19B.s:x) - 0.8}] $y_vabp 0.0
net $y_vabn M20A.gb -11.0 M20B.gb 11.0 $y_vabn 8.4
net $y_vcn M15.gb -4.0 M16.gb 4.0 $y_vcn -8.4
net $y_vcm M12A.gb -16.0 M12B.gb 16.0

# ---------------------------------------------------------------- BIAS AND CMFB WIRING
set y_n25 [expr {$y_vcm - 0.9}]
set y5 [expr {$pin(MCD.bottom) - 1.1}]
foreach name {ib vbp vbpt vabp vcn vabn tr fr br n23 vbc} {
    set y5_$name $y5
    set y5 [expr {$y5 - 0.9}]
}
set y_vdd6 [expr {$pin(MB3.bottom) - 1.5}]
set y_vbc [expr {$pin(MCB.bottom) - 1.2}]
set y_vctrl [expr {$y_vbc - 0.9}]

# NMOS sources and rings up to the VSS rail
foreach device {MB10 MB1 MB2 MB6B MB4 MR4} {
    spine [xs $device 1] $device.s $device.bt $y_vss4
    net $y_vss4 $y_vss4 [xs $device 1]
}
foreach {device x} [list MCD [xs MCD 1] M25 [xs M25 1] MB2T [xs MB2T 2]] {
    spine $x $device.s $device.bt $y_vss4
    net $y_vss4 $y_vss4 $x
}
foreach {device x} [list M26 [xs M26 2] MR3 [xs MR3 2] M30 [xs M30 0]] {
    spine $x $device.bt $y_vss4
    net $y_vss4 $y_vss4 $x
}
hwire m2 $y_vss4 [expr {[xs MCD 1] - 0.2}] [expr {[xs M30 0] + 0.2}] 1.0

# VCM: core sinks' gates, the CMFB mirror diode MCD, the lane down to MCT's drain
set x_vcm [expr {max([lindex $pin(M30.box) 2], [lindex $pin(MR1.box) 2]) + 1.75}]
net $y_vcm MCD.d [xs MCD 0] MCD.g [expr {[x1 MCD.g] + 0.3}] $y_vcm $x_vcm

# N25 between the NMOS class-AB diodes; BR at the replica
net $y_n25 M25.d [xs M25 0] M25.g [expr {[x2 M25.g] - 0.3}] M26.s [xs M26 1]
net $y_br M11A.gb -3.3 M11B.gb 3.3 MR3.d [xs MR3 0] M30.s [xs M30 1] $y_br [expr {[x2 MR4.g] - 0.3}]
spine [expr {[x2 MR4.g] - 0.3}] $y_br MR4.g $y5_br

# lanes from the core onto the diodes' drains
spine -8.4 $y_vcn MB6A.d MB6A.gb MB6B.g $y5_vcn
spine 0.0 $y_vabp MB4.d $y5_vabp
spine 8.4 $y_vabn M26.d $y5_vabn

# channel under the NMOS: IB, VBP, VABP, VCN, VABN, TR, FR, BR, N23
set x_ib_port [expr {[x1 MB10.gb] - 3.0}]
# the diodes MB1 and M26 take their gates to the drain's fold riser
spine $pin(MB1.d:x) MB1.d MB1.gb $y5_ib
spine $pin(M26.d:x) M26.d M26.gb $y5_vabn
net $y5_ib MB10.gb [expr {[x1 MB10.gb] + 0.3}] MB1.d [xs MB1 0] $y5_ib $pin(MB1.d:x) \
    MB2.gb [expr {[x1 MB2.gb] + 0.3}] MB2T.gb [expr {[x1 MB2T.gb] + 0.3}] \
    MB4.gb [expr {[x1 MB4.gb] + 0.3}] - $x_ib_port
net $y5_vbp MB2.d [xs MB2 0] MB8.g [expr {[x2 MB8.g] - 0.15}] MB5.g [expr {[x2 MB5.g] - 0.15}] \
    MB3.d [xs MB3 0] MB3.g [expr {[x2 MB3.g] - 0.15}]
net $y5_vbpt MB2T.d [xs MB2T 1] MB3T.d [xs MB3T 0] MB3T.g [expr {[x2 MB3T.g] - 0.15}] \
    MR1.g [xs MR1 2]
net $y5_vabp M24.d [xs M24 0] M24.g [expr {[x1 M24.g] + 0.3}] M29.g [expr {[x2 M29.g] - 0.3}] \
    $y5_vabp 0.0
net $y5_vcn $y5_vcn -8.4 MB8.d [xs MB8 0] \
    MR3.gb [expr {[x1 MR3.gb] + 0.3}]
net $y5_vabn $y5_vabn 8.4 $y5_vabn $pin(M26.d:x) MB5.d [xs MB5 0] \
    M30.gb [expr {[x2 M30.gb] - 0.3}]
# NCN: MB6A's source (its lower bar) straight down to MB6B's drain (its upper bar); MB6A's ring up to the
# VSS rail on its own riser
spine [expr {[xs MB6A 1] + 0.11}] MB6A.s MB6B.d
spine [xs MB6A 1] MB6A.bt $y_vss4
net $y_vss4 $y_vss4 [xs MB6A 1]
spine [xs M29 1] M29.s M29.bt $y5_tr
net $y5_tr $y5_tr [xs M29 1] MR1.d [xs MR1 4] M30.d [xs M30 2]
net $y5_fr MR3.s [xs MR3 1] MR4.d [xs MR4 0]
net $y5_br M29.d [xs M29 0] $y5_br [expr {[x2 MR4.g] - 0.3}]
spine [xs M24 1] M24.s M24.bt $y5_n23
net $y5_n23 M23.d [xs M23 0] M23.g [expr {[x1 M23.g] + 0.3}] $y5_n23 [xs M24 1]

# PMOS sources and rings down to the VDD rail
foreach device {M23 MB8 MB5 MB3 MB3T MR1} {
    spine [xs $device 1] $device.s $device.b $y_vdd6
    net $y_vdd6 $y_vdd6 [xs $device 1]
}
hwire m2 $y_vdd6 [lindex $pin(MCB.box) 0] [lindex $pin(MCT.box) 2] 1.0

# VBC from MB10's drain round the bias PMOS to the control-bias diode MCB and on to the
# switches, VCM likewise round the other side to MCT's drain; VCTRL from MCT's gate
set y_vbc6 [expr {$y_vdd6 - 1.2}]
set x_vbc_side [expr {[lindex $pin(M23.box) 0] - 1.75}]
set x_vbc [expr {[x1 MCB.d] + 5.4}]
net $y5_vbc MB10.d [xs MB10 2] $y5_vbc $x_vbc_side
spine $x_vbc_side $y5_vbc $y_vbc6
net $y_vbc6 $y_vbc6 $x_vbc_side $y_vbc6 $x_vbc
spine $x_vbc $y_vbc6 MCB.d $y_vbc
set x_vcm_mct [expr {[x2 MCT.d] - 5.4}]
spine $x_vcm $y_vcm $y_vbc6
net $y_vbc6 $y_vbc6 $x_vcm $y_vbc6 $x_vcm_mct
spine $x_vcm_mct $y_vbc6 MCT.d
net $y_vbc $y_vbc $x_vbc MCB.gb [expr {[x2 MCB.gb] - 0.3}]
net $y_vctrl MCT.gb [expr {[x1 MCT.gb] + 0.3}]

# MCB and MCT take three source strips each, clear of the bias PMOS risers that end on the
# same rail and of the VBC and VCM lanes
set taken [list $x_vbc $x_vcm_mct]
foreach device {M23 MB8 MB5 MB3 MB3T MR1} {lappend taken [xs $device 1]}
foreach device {MCB MCT} {
    set picked {}
    foreach i {1 5 9 3 7 11} {
        set x [xs $device [expr {$device eq "MCB" ? 12 - $i : $i}]]
        set clear 1
        foreach other $taken {if {abs($x - $other) < 1.0} {set clear 0}}
        if {$clear && [llength $picked] < 3} {lappend picked $x}
    }
    foreach x $picked {
        spine $x $device.s $device.bt $y_vdd6
        net $y_vdd6 $y_vdd6 $x
    }
}

# ---------------------------------------------------------------- CMFB SWITCHES AND CAPACITORS
set y_vcmo [expr {$y_vctrl - 0.9}]
set y_outsw [expr {$y_vcmo - 0.9}]
set y_shield_top [expr {$y_outsw - 0.9}]
set y_p1 [expr {$y_shield_top - 0.9}]
set y_p2 [expr {$y_p1 - 0.9}]
set y_p1b [expr {$y_p2 - 0.9}]
set y_p2b [expr {$y_p1b - 0.9}]
set y_shield_bottom [expr {$y_p2b - 0.9}]
set y_rat [expr {$pin(S1AP.bottom) - 1.2}]
set y_rab [expr {$y_rat - 0.9}]
set y_vss_sw [expr {$y_rab - 1.1}]
set y_vdd_sw [expr {$y_vss_sw - 1.4}]
set x_vctrl 34.0
set x_out 58.0
set x_vss 59.0
set x_top 60.0
set x_vbpt 61.0
set x_vbp 62.0

# PD switch past the right VCTRL riser: its VCTRL and VBC strips up to their tracks, its gate down to the
# RUN port, its well to the switches' VDD track
dev MPD MPD $pfet_std [expr {$x_vctrl + 2.2}] $y_sw 0 bottom {} bext {0 1.0}
set y_run [expr {$y_vdd_sw - 1.2}]
net $y_vctrl MPD.d [xs MPD 0] - $x_vctrl
net $y_vbc MPD.s [xs MPD 1] - [expr {[x2 S4AP.gb] - 0.1}]
net $y_vdd_sw MPD.b [expr {[x2 MPD.b] - 0.15}]

# PD pull-ups in the same row past MPD, VBPT and VBP from the left: gates down to the RUN track, sources
# and wells to the switches' VDD track. VBPT joins its trunk on a track under the lower clock shield; VBP
# leaves MPU1 at the bottom, to its trunk under the row. The OUTN track above the clocks is kept clear:
# about 1 fF from it onto VBP and VBPT, one side only, took 0.08 deg off the CM phase margin at ss_cold.
set y_pull [expr {$y_shield_bottom - 0.9}]
set x [expr {[cx MPD] + 9.0}]
foreach device {MPU2 MPU1} bottom {s d} {
    dev $device $device $pfet_std $x $y_sw 0 bottom $bottom gext {0.8 0} bext {0 1.0}
    net $y_vdd_sw $device.s [xs $device 1] $device.b [expr {[x2 $device.b] - 0.15}]
    set x [expr {$x + 4.5}]
}
net $y_pull MPU2.d [xs MPU2 0] $y5_vbpt $x_vbpt
net $y_rat MPU1.d [xs MPU1 0] $y5_vbp $x_vbp
net $y_run MPD.gb [cx MPD] MPU2.gb [expr {[x1 MPU2.gb] + 0.3}] MPU1.gb [expr {[x1 MPU1.gb] + 0.3}]

# node and gate (up), capacitor and body (down) of every switch device. The clock tracks run
# above the switches between VSS shields, away from the refresh capacitors' tracks. A clock
# beside a floating plate's track leaves charge on the plate at each edge, and the next phase
# dumps it into VCTRL.
array set node_track [list S1A $y_vcmo S1B $y_vbc S2B $y_vctrl S2A $y_outsw \
    S3A $y_vcmo S3B $y_vbc S4B $y_vctrl S4A $y_outsw]
array set cap_track [list S1A $y_rat S2A $y_rat S1B $y_rab S2B $y_rab \
    S3A $y_rat S4A $y_rat S3B $y_rab S4B $y_rab]
array set gate_track [list S1N $y_p1 S2N $y_p2 S3N $y_p1 S4N $y_p2 \
    S1P $y_p1b S2P $y_p2b S3P $y_p1b S4P $y_p2b]
foreach side {A B} names {{S1A S1B S2B S2A} {S3A S3B S4B S4A}} v_index {0 1} u_index {1 0} {
    set nodes {}
    foreach switch $names {
        foreach kind {N P} {
            set d $switch$kind
            set phase [string range $switch 0 1]$kind
            if {$side eq "A"} {
                set xg [expr {[x1 $d.g] + 0.3}]
                set xb [expr {[x2 $d.b] - 0.3}]
            } else {
                set xg [expr {[x2 $d.g] - 0.3}]
                set xb [expr {[x1 $d.b] + 0.3}]
            }
            # the NMOS is 1 um wide: its node via sits above its strip, clear of the other one
            set xv [xs $d $v_index]
            if {$kind eq "N"} {
                set yv [expr {[pin_y $d.v] + 0.55}]
                vwire m2 $xv [pin_y $d.v] $yv 0.26
                via2 $xv $yv
                net $node_track($switch) $yv $xv
            } else {
                net $node_track($switch) $d.v $xv
            }
            net $cap_track($switch) $d.u [xs $d $u_index]
            net $gate_track($phase) $d.g $xg
            net [expr {$kind eq "N" ? $y_vss_sw : $y_vdd_sw}] $d.b $xb
        }
    }
}

# long tracks of the switch block
foreach y [list $y_vcmo $y_p1 $y_p2 $y_p1b $y_p2b] {
    hwire m2 $y [expr {[x1 S2AP.gb] + 0.1}] [expr {[x2 S4AP.gb] - 0.1}]
}
hwire m2 $y_vbc [expr {[x1 S2AP.gb] + 0.1}] [expr {[x2 S4AP.gb] - 0.1}]
hwire m2 $y_vctrl -$x_vctrl $x_vctrl
# VSS on both sides of the clock tracks
foreach y [list $y_shield_top $y_shield_bottom] {
    net $y $y -$x_vss $y $x_vss
}
hwire m2 $y_vss_sw -$x_vss $x_vss 1.0
hwire m2 $y_vdd_sw [expr {[x1 S2AP.gb] + 0.1}] $x_top 1.0
foreach y [list $y_rat $y_rab] {
    hwire m2 $y [expr {[x1 S2AP.gb] + 0.1}] -0.5
    hwire m2 $y 0.5 [expr {[x2 S4AP.gb] - 0.1}]
}

# refresh capacitors: top plate from the RAT track, bottom plate from the RAB track
# the top plate's riser continues the PMOS switch's own, the bottom plate's runs beside it
foreach cr {CRA CRB} sgn {-1 1} p {S1AP S3AP} u_index {1 0} {
    lassign $pin($cr.box) - - - y_top
    set x_t [xs $p $u_index]
    set x_g [expr {$sgn < 0 ? [x1 $p.gb] + 0.3 : [x2 $p.gb] - 0.3}]
    set x_b [expr {($x_t + $x_g) / 2.0}]
    set y_via [expr {$y_top + 1.6}]
    net $y_rat $y_via $x_t
    plate_top $cr $x_t $y_via y
    net $y_rab [expr {[pin_y $cr.t] + 1.0}] $x_b
}

# sense capacitors: bottom plate (strip) from VCTRL beside the switches, top plate from the output
# trunk under the row; VCTRL also up to the VCTRL capacitor's top plates
foreach cc {CCA CCB} cva {CVA1 CVA3} cvb {CVA2 CVA4} sgn {-1 1} {
    set x [expr {$sgn * $x_vctrl}]
    via2 $x $y_vctrl
    vwire m3 $x $y_vctrl [pin_y $cc.t] 0.3
    via3 $x [pin_y $cc.t]
    via3 $x $y_vctrl
    rect m3 [expr {$x - 0.3}] [expr {[pin_y $cc.t] - 0.3}] [expr {$x + 0.3}] [expr {[pin_y $cc.t] + 0.3}]
    hwire m4 [pin_y $cc.t] $x $pin($cc.bx) 0.6
    vwire m4 $x $y_vctrl [pin_y $cva.t] 0.6

    set y_under [expr {[lindex $pin($cc.box) 1] - 1.6}]
    set x_c $pin($cc.tx)
    net $y_under $y_under [expr {$sgn * $x_out}] $y_under $x_c
    plate_top $cc $x_c $y_under y
    vwire m3 [expr {$sgn * $x_out}] $y_under $y_outsw 0.3

    # VCTRL capacitor: bottom strips joined and to the VSS trunk, top plates joined
    vwire m4 $pin($cva.bx) [pin_y $cva.t] [pin_y $cvb.t] 0.48
    via3 [expr {$sgn * $x_vss}] [pin_y $cva.t]
    rect m3 [expr {$sgn * $x_vss - 0.3}] [expr {[pin_y $cva.t] - 0.3}] [expr {$sgn * $x_vss + 0.3}] [expr {[pin_y $cva.t] + 0.3}]
    hwire m4 [pin_y $cva.t] [expr {$sgn * $x_vss}] $pin($cva.bx) 0.6
}

# ---------------------------------------------------------------- TRUNKS AND PORTS
# Left: outputs (OUTP), VSS and VBP; right: OUTN, VSS and VDD, each an m3 trunk
foreach sgn {-1 1} rz {RZA RZB} {
    set xo [expr {$sgn * $x_out}]
    set xv [expr {$sgn * $x_vss}]
    net $y_out - [cx $rz] $y_out $xo
    net $y_outsw - [expr {$sgn * 27.0}] $y_outsw $xo
    vwire m3 $xo $y_out $y_outsw 0.3
    set y_rzb [expr {[pin_y $rz.b] - 1.0}]
    net $y_rzb $rz.b [expr {[x2 $rz.b] - 0.25}] $y_rzb $xv
    net $y_vss4 - [expr {$sgn * 30.0}] $y_vss4 $xv
    net $y_vss_sw $y_vss_sw $xv
    vwire m3 $xv $y_rzb $y_vss_sw 0.3
}
set xt [expr {-$x_top}]
net $y_vbp - [lindex $pin(M0A.box) 0] $y_vbp $xt
net $y5_vbp - -13.0 $y5_vbp $xt
vwire m3 $xt $y_vbp $y5_vbp 0.3
# VBP also along its channel track to the right edge, for the pull-up MPU1
net $y5_vbp - [expr {[x2 MB3.g] - 0.15}] $y5_vbp $x_vbp
net $y_vbpt - [lindex $pin(M10.box) 2] $y_vbpt $x_vbpt
net $y5_vbpt - 0.0 $y5_vbpt $x_vbpt
vwire m3 $x_vbpt $y_vbpt $y5_vbpt 0.3
net $y_vdd $y_vdd $x_top
net $y_vdd6 - 29.0 $y_vdd6 $x_top
net $y_vdd_sw $y_vdd_sw $x_top
vwire m3 $x_top $y_vdd $y_vdd_sw 0.3
hwire m2 $y_vdd [lindex $pin(M9.box) 0] $x_top 1.0

port_label VDD m2 -2.0 [expr {$y_vdd - 0.5}] 2.0 [expr {$y_vdd + 0.5}]
port_label VSS m2 -2.0 [expr {$y_vss4 - 0.5}] 2.0 [expr {$y_vss4 + 0.5}]
port_label INN m2 -4.5 [expr {$y_inn - 0.2}] -3.5 [expr {$y_inn + 0.2}]
port_label INP m2 3.5 [expr {$y_inp - 0.2}] 4.5 [expr {$y_inp + 0.2}]
port_label OUTP m2 -52.0 [expr {$y_out - 0.2}] -50.0 [expr {$y_out + 0.2}]
port_label OUTN m2 50.0 [expr {$y_out - 0.2}] 52.0 [expr {$y_out + 0.2}]
port_label VCMO m2 -1.0 [expr {$y_vcmo - 0.2}] 1.0 [expr {$y_vcmo + 0.2}]
port_label IB m2 [expr {$x_ib_port - 0.2}] [expr {$y5_ib - 0.2}] [expr {$x_ib_port + 1.0}] [expr {$y5_ib + 0.2}]
port_label P1 m2 -1.0 [expr {$y_p1 - 0.2}] 1.0 [expr {$y_p1 + 0.2}]
port_label P2 m2 -1.0 [expr {$y_p2 - 0.2}] 1.0 [expr {$y_p2 + 0.2}]
port_label P1B m2 -1.0 [expr {$y_p1b - 0.2}] 1.0 [expr {$y_p1b + 0.2}]
port_label P2B m2 -1.0 [expr {$y_p2b - 0.2}] 1.0 [expr {$y_p2b + 0.2}]
port_label RUN m2 [expr {[cx MPD] - 0.2}] [expr {$y_run - 0.2}] [expr {[cx MPD] + 1.0}] [expr {$y_run + 0.2}]

# inner nets named on their tracks
foreach {name layer x y} [list \
    T1 m2 -20.0 $y_t T2 m2 20.0 $y_t B1 m2 -16.0 $y_b B2 m2 16.0 $y_b \
    F1 m2 -2.0 $y_f1 F2 m2 2.0 $y_f2 TS m3 [expr {[xs Q1 0] + 0.32}] [expr {$y_t + 1.0}] TS m3 [expr {[xs Q1 10] - 0.32}] [expr {$y_t + 1.0}] \
    VBP m2 0.0 $y_vbp VBPT m2 0.0 $y_vbpt VABP m2 -5.0 $y_vabp VABN m2 -5.0 $y_vabn VCN m2 -5.0 $y_vcn \
    BR m2 0.0 $y_br VCM m2 -20.0 $y_vcm N25 m2 6.0 $y_n25 TR m2 0.0 $y5_tr FR m2 16.0 $y5_fr \
    N23 m2 [xs M24 1] $y5_n23 NCN m3 [expr {[xs MB6A 1] + 0.11}] [expr {($y_mb6a + $y_mb6b) / 2.0}] VBC m2 -10.0 $y_vbc VCTRL m2 -20.0 $y_vctrl RAT m2 -12.0 $y_rat \
    RAB m2 -12.0 $y_rab RBT m2 12.0 $y_rat RBB m2 12.0 $y_rab ZA m4 [expr {[x1 CM1A.t] + 0.65}] $y_rz ZB m4 [expr {[x2 CM1B.t] - 0.65}] $y_rz] {
    tag $name $layer $x $y
}

select top cell
file mkdir $out
gds write [file join $out ota.gds]
quit -noprompt
