source [file join [file dirname [info script]] wiring.tcl]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---------------------------------------------------------------- SIZES
# W and L (um) of every device, as cells/ota.spice gives them
array set size {
    MB1 {16 0.5}   MB2 {16 0.5}   MB3 {32 2}     MB4 {8 0.5}    MB5 {16 2}
    MB6 {1.5 2}    MB8 {16 2}     M23 {8 0.5}    M24 {16 0.5}   M25 {8 0.5}
    M26 {16 0.5}   M0 {224 2}     M1 {64 0.35}   M2 {64 0.35}   M11 {48 0.5}
    M12 {68 0.5}   M15 {32 0.35}  M19 {56 0.5}   M20 {56 0.5}   M9 {112 2}
    M27 {48 0.5}   M28 {48 0.5}   MR1 {32 2}     M29 {16 0.5}   M30 {16 0.5}
    MR3 {16 0.35}  MR4 {16 0.5}   MCB {192 2}    MB10 {16 0.5}  MCT {192 2}
    MCD {16 0.5}   SN {1 0.15}    SP {2 0.35}
}
# MIM capacitors (square, side in um) and the nulling resistor's length
array set plate {
    CM1 15.7  CM2 15.7  CNM 4.85  CC 9.85  CV 38.6  CR 6.9
}
set rz_length 3

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt

# ---------------------------------------------------------------- PLACEMENT PROCS
# dev: one device from its size entry, at most target um a finger
proc dev {name key model x y target args} {
    global size
    lassign $size($key) width length
    lassign [fingers $width $target] w nf
    fet $name $model $x $y $w $length $nf {*}$args
}

# pair: two mates mirrored about x = 0, A on the left; strip and gate labels of B are mirrored
proc pair {nameA nameB key model x y target args} {
    global size
    lassign $size($key) width length
    lassign [fingers $width $target] w nf
    set options [dict merge [dict create strips {} gates {}] $args]
    fet $nameA $model [expr {-$x}] $y $w $length $nf {*}$options
    foreach field {strips gates} {
        dict set options $field [lreverse [dict get $options $field]]
    }
    if {[dict get $options strips] eq {} && $nf % 2 == 1} {
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$i % 2 ? "d" : "s"}]}
        dict set options strips $strips
    }
    fet $nameB $model $x $y $w $length $nf {*}$options
}

proc half_of {key target} {
    global size
    lassign $size($key) width length
    lassign [fingers $width $target] w nf
    return [ring_half $length $nf]
}

load ota

# ---------------------------------------------------------------- CORE
# Rows from the top: top sources and tail (PMOS, L = 2), input quad with the class-AB control
# and output PMOS, NMOS cascodes with the class-AB control and output NMOS, sinks. Mates are
# mirrored about x = 0.
set gap 2.5
lassign $size(M0) width length
set size(M0H) [list [expr {$width / 2.0}] $length]

# top sources and tail
set y_c1 40.0
set h [half_of M0H 16]
set x_m0 [expr {$gap / 2.0 + $h}]
set sd7 {s d s d s d s d}
pair M0A M0B M0H $pfet $x_m0 $y_c1 16 strips $sd7 bottom d
set x_m9 [expr {$x_m0 + $h + $gap + [half_of M9 16]}]
pair M9 M10 M9 $pfet $x_m9 $y_c1 16 strips $sd7 bottom d

# input quad: two rows, a dummy at each end; M1 left above and right below, each device eight
# fingers a row with its sources outermost
lassign $size(M1) width length
lassign [fingers [expr {$width / 16.0}] 16] w_in
set gates_top [concat TS [lrepeat 8 G1] [lrepeat 8 G2] TS]
set gates_bottom [concat TS [lrepeat 8 G2] [lrepeat 8 G1] TS]
foreach row {top bottom} sides {{1 2} {2 1}} {
    set strips_$row [list TS]
    foreach side $sides {
        foreach k {0 1 2 3 4 5 6 7} {lappend strips_$row [expr {$k % 2 ? "D$side" : "TS"}]}
    }
    lappend strips_$row TS TS
}
set h_quad [ring_half $length 18]
set hy_quad [expr {$w_in / 2.0 + 0.83}]
set hy_8 [expr {4.0 + 0.83}]
set y_col [expr {$y_c1 - 8.83 - 6.0 - 2 * $hy_8 - 1.25}]
set y_q1 [expr {$y_col + $hy_quad + 0.5}]
set y_q2 [expr {$y_col - $hy_quad - 0.5}]
fet Q1 $pfet 0 $y_q1 $w_in $length 18 strips $strips_top gates $gates_top bottom TS
fet Q2 $pfet 0 $y_q2 $w_in $length 18 strips $strips_bottom gates $gates_bottom bottom TS
lassign $pin(Q1.box) x1 - x2 y2
lassign $pin(Q2.box) - y1
rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]

# output PMOS over the class-AB control PMOS (wells on T1, T2), beside the quad
set x_col [expr {$h_quad + $gap + [half_of M19 8]}]
set y_27 [expr {$y_col + $hy_8 + 1.25}]
set y_19 [expr {$y_col - $hy_8 - 1.25}]
pair M27A M27B M27 $pfet $x_col $y_27 8 bottom d
pair M19A M19B M19 $pfet $x_col $y_19 8 strips $sd7 bottom d

# NMOS cascodes, class-AB control and output NMOS
set y_c3 [expr {$y_19 - $hy_8 - 8.0 - 4.785}]
set x [expr {$gap / 2.0 + [half_of M15 8]}]
pair M15 M16 M15 $nfet $x $y_c3 8
set x [expr {$x + [half_of M15 8] + $gap + [half_of M20 8]}]
pair M20A M20B M20 $nfet $x $y_c3 8
set x [expr {$x + [half_of M20 8] + $gap + [half_of M28 8]}]
pair M28A M28B M28 $nfet $x $y_c3 8

# sinks
set y_c4 [expr {$y_c3 - 9.57 - 8.0}]
set x [expr {$gap / 2.0 + [half_of M11 8]}]
pair M11A M11B M11 $nfet $x $y_c4 8
set x [expr {$x + [half_of M11 8] + $gap + [half_of M12 8]}]
pair M12A M12B M12 $nfet $x $y_c4 8

# Miller capacitors and nulling resistors outside the core, the negative Miller pair beside
# the column; each pair mirrored
set x_cm 36.0
set y_cm1 [expr {$y_c1 - 8.83 - 3.0 - $plate(CM1) / 2.0 - 0.2}]
set y_cm2 [expr {$y_cm1 - $plate(CM1) / 2.0 - 3.0 - $plate(CM2) / 2.0}]
cap CM1A -$x_cm $y_cm1 $plate(CM1) $plate(CM1)
cap CM1B $x_cm $y_cm1 $plate(CM1) $plate(CM1) 1
cap CM2A -$x_cm $y_cm2 $plate(CM2) $plate(CM2)
cap CM2B $x_cm $y_cm2 $plate(CM2) $plate(CM2) 1
set x_rz [expr {$x_cm + $plate(CM1) / 2.0 + 4.0}]
set y_rz [expr {($y_cm1 + $y_cm2) / 2.0}]
res RZA -$x_rz $y_rz $rz_length
res RZB $x_rz $y_rz $rz_length
set x_cnm [expr {$x_col + [half_of M19 8] + 2.5 + 1.74 + $plate(CNM) / 2.0}]
cap CNMA -$x_cnm $y_col $plate(CNM) $plate(CNM)
cap CNMB $x_cnm $y_col $plate(CNM) $plate(CNM) 1

# ---------------------------------------------------------------- CORE WIRING
# Tracks are m2 and risers m3. Each side is drawn from the left side's offsets (at), mirrored.
set y_vdd [expr {$pin(M0A.top) + 2.0}]
set y_vbp [expr {$y_vdd + 1.4}]
set y_inn [expr {$pin(M27A.top) + 1.0}]
set y_inp [expr {$y_inn + 0.9}]
set y_t [expr {$y_inn + 2.4}]
set y_vabp [expr {$pin(M19A.bottom) - 0.85}]
set y_f1 [expr {$y_vabp - 0.9}]
set y_f2 [expr {$y_vabp - 1.8}]
set y_b [expr {$y_vabp - 2.7}]
set y_out [expr {$y_vabp - 3.6}]
set y_vcn [expr {$pin(M15.bottom) - 1.0}]
set y_vabn [expr {$y_vcn - 0.9}]
set y_fl [expr {$y_vcn - 1.8}]
set y_vss3 [expr {$y_vcn - 3.2}]
set y_vss4 [expr {$pin(M12A.bottom) - 1.5}]
set y_br [expr {$y_vss4 - 1.3}]
set y_vcm [expr {$y_br - 0.9}]

proc at {offset} {
    global sgn
    return [expr {$sgn * $offset}]
}

foreach side {A B} sgn {-1 1} top {M9 M10} tail {M0A M0B} out_p {M27A M27B} ctl_p {M19A M19B} \
        casc {M15 M16} ctl_n {M20A M20B} out_n {M28A M28B} sink {M11A M11B} cmfb {M12A M12B} \
        cm1 {CM1A CM1B} cm2 {CM2A CM2B} cnm {CNMA CNMB} rz {RZA RZB} own {D1 D2} gate {G2 G1} \
        y_in [list $y_inn $y_inp] y_f [list $y_f1 $y_f2] {

    # top sources and tail: VDD above, VBP on the gates, bodies on the sources
    foreach device [list $tail $top] {
        lassign [lrange $pin($device.s) 2 3] x1 x2
        foreach x [list [expr {$x1 + 0.8}] [expr {$x2 - 0.8}]] {
            net $y_vdd $device.s $x
            tie_body $device.s $device.bt [expr {$x + ($x < [cx $device] ? 0.6 : -0.6)}]
        }
        net $y_vbp $device.g [cx $device]
    }

    # output PMOS source straight up to the tail's VDD bar; bodies on the sources
    spine [at 11.2] $out_p.s $tail.s
    tie_body $out_p.s $out_p.bt [at 13.5]
    tie_body $ctl_p.s $ctl_p.bt [at 14.6]

    # T1: top source, class-AB control (source and well), output PMOS gate, Miller bottom plate
    spine [at 12.0] $out_p.g $ctl_p.s $ctl_n.d $y_t
    net $y_t $top.d [at 22.0] $y_t [at 12.0] - [plate_bottom $cm1 $y_t]

    # tail to the sources of both quad rows; quad bodies on the sources
    spine [at 5.3] $tail.d Q1.TS Q2.TS
    tie_body Q1.TS Q1.b [at 4.0]
    tie_body Q2.TS Q2.b [at 4.0]

    # fold node: drains in both quad rows, cascode source, both sinks
    spine [at 3.2] Q1.$own $casc.s $sink.d
    net $y_f Q2.$own [at -2.4] $y_f [at 3.2]
    net $y_fl $cmfb.d [at 12.5] $y_fl [at 3.2]

    # input: gates in both quad rows, the port track, the negative Miller capacitor's top plate
    set y_cap [expr {[lindex $pin($cnm.box) 3] + 1.6}]
    net $y_in Q1.$gate [at -1.6] Q2.$gate [at 0.8] $y_cap [at 21.5]
    plate_top $cnm [at 21.5] $y_cap y

    # B1: class-AB control, cascode drain, output NMOS gate, Miller and negative Miller plates
    set y_cnm [expr {[lindex $pin($cnm.box) 1] + 0.3}]
    net $y_b $ctl_p.d [at 14.0] $casc.d [at 4.4] $ctl_n.s [at 8.5] $out_n.g [at 19.5] \
        $y_cnm [at 23.5] - [plate_bottom $cm2 $y_b]

    # output: output PMOS and NMOS drains, nulling resistor
    set x_rz [cx $rz]
    net $y_out $out_p.d [at 13.0] $out_n.d [at 17.5] $rz.s $x_rz

    # ZA: Miller top plates joined in m4 between the capacitors, to the nulling resistor
    set x_za [at 43.0]
    set y_gap [expr {([lindex $pin($cm1.box) 1] + [lindex $pin($cm2.box) 3]) / 2.0}]
    vwire m4 $x_za [pin_y $cm1.t] [pin_y $cm2.t] 0.6
    hwire m4 $y_gap $x_za $x_rz 0.6
    vwire m4 $x_rz $y_gap [pin_y $rz.n] 0.6
    drop $rz.n $x_rz
    via3 $x_rz [pin_y $rz.n]
    rect m3 [expr {$x_rz - 0.3}] [expr {[pin_y $rz.n] - 0.3}] [expr {$x_rz + 0.3}] [expr {[pin_y $rz.n] + 0.3}]

    # NMOS bodies and output NMOS source to the VSS track below the row
    tie_body $out_n.s $out_n.b [at 21.0]
    net $y_vss3 $casc.b [at 4.3] $ctl_n.b [at 13.5] $out_n.b [at 20.0] $y_vss3 [at 5.5] $y_vss3 [at 11.0]
    spine [at 5.5] $y_vss3 $sink.s $sink.b $y_vss4
    spine [at 11.0] $y_vss3 $cmfb.s $cmfb.b $y_vss4
}

# rails across the top row: VDD, and VBP on the gates
lassign $pin(M9.box) x_left
lassign $pin(M10.box) - - x_right
hwire m2 $y_vdd $x_left $x_right 1.0
hwire m2 $y_vbp $x_left $x_right 0.4

# shared tracks: VABP (class-AB PMOS gates), VABN, VCN, BR, VCM, each with a lane down to the bias
net $y_vabp M19A.gb -10.0 M19B.gb 10.0 $y_vabp 0.0
net $y_vabn M20A.gb -11.0 M20B.gb 11.0 $y_vabn 8.4
net $y_vcn M15.gb -2.2 M16.gb 2.2 $y_vcn -8.4
net $y_vss4 $y_vss4 -11.0 $y_vss4 -5.5 $y_vss4 5.5 $y_vss4 11.0
net $y_br M11A.gb -2.5 M11B.gb 2.5
net $y_vcm M12A.gb -15.5 M12B.gb 15.5

if {[info exists env(LAYOUT_PINS)]} {
    set f [open $env(LAYOUT_PINS) w]
    foreach key [lsort [array names pin]] {puts $f "$key $pin($key)"}
    close $f
}

select top cell
file mkdir $out
gds write [file join $out ota.gds]
quit -noprompt
