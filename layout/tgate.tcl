source [file join [file dirname [info script]] wiring.tcl]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---------------------------------------------------------------- SIZES
# cells/tgate.spice and cells/tgate_wide.spice: total width and fingers of each device
set tgate_sizes {
    tgate      {wn 5  nfn 1 wp 10 nfp 1}
    tgate_wide {wn 20 nfn 4 wp 40 nfp 4}
}
set ln 0.15
set lp 0.35

# cells/vcmi_switch.spice: total width and fingers
set vcmi_sizes {wn 8 nfn 2}

# NMOS (A to B, gate EN) on the left, PMOS (gate ENB) on the right. NMOS fingers under 0.26 um
# get the kit's alternating gate contacts, so the NMOS gate has a bar at the top and one at
# the bottom, both run out to the left.
proc tgate {cell wn nfn wp nfp} {
    global pin ln lp out
    array unset pin
    load $cell
    set wfn [expr {double($wn) / $nfn}]
    set wfp [expr {double($wp) / $nfp}]
    set strips_n [lrange [lrepeat [expr {$nfn + 1}] A B] 0 $nfn]
    set strips_p [lrange [lrepeat [expr {$nfp + 1}] A B] 0 $nfp]
    fet mn sky130_fd_pr__nfet_01v8_lvt 0 0 $wfn $ln $nfn strips $strips_n bottom B gext {1.0 0}
    lassign $pin(mn.box) - - nright
    set xp [expr {$nright + 2.5 + [ring_half $lp $nfp]}]
    fet mp sky130_fd_pr__pfet_01v8_lvt $xp 0 $wfp $lp $nfp strips $strips_p bottom B gext {0 1.0}
    lassign $pin(mn.box) nleft
    lassign $pin(mp.box) - - pright

    # A above; B, the gates and the supplies below
    set ytop [expr {max($pin(mn.top), $pin(mp.top)) + 1.0}]
    set ylow [expr {min($pin(mn.bottom), $pin(mp.bottom)) - 1.0}]
    set xa_n [lindex $pin(mn.xs) 0]
    set xa_p [lindex $pin(mp.xs) 0]
    set xb_n [lindex $pin(mn.xs) 1]
    set xb_p [lindex $pin(mp.xs) 1]
    net $ytop mn.A $xa_n mp.A $xa_p
    net $ylow mn.B $xb_n mp.B $xb_p
    set xen [expr {$nleft - 0.6}]
    set en_pins [list mn.g $xen]
    if {[info exists pin(mn.gb)]} {lappend en_pins mn.gb $xen}
    net [expr {$ylow - 0.8}] {*}$en_pins
    set xenb [expr {$pright + 0.6}]
    net [expr {$ylow - 0.8}] mp.g $xenb
    net [expr {$ylow - 1.6}] mn.b [expr {$xb_n - 0.8}]
    net [expr {$ylow - 2.4}] mp.b [expr {$xb_p - 0.8}]

    # ports on the tracks
    port_label A m2 [expr {$xa_n - 0.2}] [expr {$ytop - 0.2}] [expr {$xa_p + 0.2}] [expr {$ytop + 0.2}]
    port_label B m2 [expr {$xb_n - 0.2}] [expr {$ylow - 0.2}] [expr {$xb_p + 0.2}] [expr {$ylow + 0.2}]
    port_label EN m2 [expr {$xen - 0.2}] [expr {$ylow - 1.0}] [expr {$xen + 0.2}] [expr {$ylow - 0.6}]
    port_label ENB m2 [expr {$xenb - 0.2}] [expr {$ylow - 1.0}] [expr {$xenb + 0.2}] [expr {$ylow - 0.6}]
    port_label VSS m2 [expr {$xb_n - 1.0}] [expr {$ylow - 1.8}] [expr {$xb_n - 0.6}] [expr {$ylow - 1.4}]
    port_label VDD m2 [expr {$xb_p - 1.0}] [expr {$ylow - 2.6}] [expr {$xb_p - 0.6}] [expr {$ylow - 2.2}]

    select top cell
    gds write [file join $out $cell.gds]
}

# The standard-Vt NMOS alone, A (its drain) on the middle strip and B on the two outer ones.
# Gate bars at the top and the bottom as in tgate, both run out to the left.
proc vcmi_switch {cell wn nfn} {
    global pin ln out
    array unset pin
    load $cell
    set wfn [expr {double($wn) / $nfn}]
    fet mn sky130_fd_pr__nfet_01v8 0 0 $wfn $ln $nfn strips {B A B} bottom B gext {1.0 0}
    lassign $pin(mn.box) nleft

    # A above; B, the gate and the substrate below
    set ytop [expr {$pin(mn.top) + 1.0}]
    set ylow [expr {$pin(mn.bottom) - 1.0}]
    set xa [xs mn 1]
    set xb [xs mn 2]
    net $ytop mn.A $xa
    net $ylow mn.B $xb
    set xen [expr {$nleft - 0.6}]
    net [expr {$ylow - 0.8}] mn.g $xen mn.gb $xen
    net [expr {$ylow - 1.6}] mn.b [expr {$xb - 0.8}]

    # ports on the tracks
    port_label A m2 [expr {$xa - 0.2}] [expr {$ytop - 0.2}] [expr {$xa + 0.2}] [expr {$ytop + 0.2}]
    port_label B m2 [expr {$xb - 0.2}] [expr {$ylow - 0.2}] [expr {$xb + 0.2}] [expr {$ylow + 0.2}]
    port_label EN m2 [expr {$xen - 0.2}] [expr {$ylow - 1.0}] [expr {$xen + 0.2}] [expr {$ylow - 0.6}]
    port_label VSS m2 [expr {$xb - 1.0}] [expr {$ylow - 1.8}] [expr {$xb - 0.6}] [expr {$ylow - 1.4}]

    select top cell
    gds write [file join $out $cell.gds]
}

file mkdir $out
foreach {cell sizes} $tgate_sizes {
    tgate $cell {*}[dict values $sizes]
}
vcmi_switch vcmi_switch {*}[dict values $vcmi_sizes]
quit -noprompt
