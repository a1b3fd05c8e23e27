# calroot filter core from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag core_magic.gds]

# Device sizes, as in the schematics: kind, total width, length, fingers (um)
set sizes {
    XMXA  {nmos 5.2 10 1}
    XMXB  {nmos 5.2 10 1}
    XNH   {nmos 12 20 1}
    XNHC  {nmos 12 20 1}
    XM1A  {pmos 8.8 5 1}
    XM1B  {pmos 8.8 5 1}
    XM1H  {pmos 8.8 5 1}
    XM2A  {pmos 8.8 5 1}
    XM2B  {pmos 8.8 5 1}
    XM2H  {pmos 8.8 5 1}
    XM5   {pmos 10 1 1}
    XM3A  {pmos 8.8 5 1}
    XM3B  {pmos 8.8 5 1}
    XM3C  {pmos 8.8 5 1}
    XM3D  {pmos 8.8 5 1}
    XM4A  {pmos 8.8 5 1}
    XM4B  {pmos 8.8 5 1}
    XM4C  {pmos 8.8 5 1}
    XM4D  {pmos 8.8 5 1}
    XMPU  {pmos 42.4 2 4}
    XCF1  {cmim 25.8 25.8 1}

    XPB   {pmos 2 5 1}
    XPBC  {pmos 2 5 1}
    XNB   {nmos 1 5 1}
    XNCU  {nmos 10 1 1}
    XNCUA {nmos 10 1 1}
    XNC2  {nmos 10 1 1}
    XNC2A {nmos 10 1 1}
    XNC2B {nmos 10 1 1}
    XNC1  {nmos 10 1 1}
    XNC1B {nmos 10 1 1}
    XPCU  {pmos 10 1 1}
    XPCUO {pmos 10 1 1}
    XPC1  {pmos 10 1 1}
    XPC1O {pmos 10 1 1}
    XNUD  {nmos 15.64 20 17}
    XN2D  {nmos 15.64 20 17}
    XN1D  {nmos 15.64 20 17}
    XNUA  {nmos 11.04 20 12}
    XN2A  {nmos 11.04 20 12}
    XN1B  {nmos 22.08 20 24}
    XN2B  {nmos 22.08 20 24}
    XPUD  {pmos 13 10 2}
    XPUO  {pmos 13 10 2}
    XP1D  {pmos 26 10 4}
    XP1O  {pmos 26 10 4}

    XS1   {nmos 2 0.5 1}
    XS2   {nmos 2 0.5 1}

    XRZ1  {rppd 0.5 30 1}
    XRZ2  {rppd 0.5 30 1}
    XC1A  {cmim 57.7 57.7 1}
    XC1B  {cmim 57.7 57.7 1}
    XC2A  {cmim 57.7 57.7 1}
    XC2B  {cmim 57.7 57.7 1}
}

# Connections: MOS D G S B, rppd R1 R2 B, cap_cmim top bottom
set gm_nets {
    XMXA {D VX VSS VSS}
    XMXB {D VX VSS VSS}
    XNH  {NH NH VSS VSS}
    XNHC {IOUT NH VSS VSS}
    XM1A {IB E VDD VDD}
    XM1B {IB E VDD VDD}
    XM1H {NH E VDD VDD}
    XM2A {D D E E}
    XM2B {D D E E}
    XM2H {NH D E E}
    XM5  {VSS IB E E}
    XM3A {C C VDD VDD}
    XM3B {C C VDD VDD}
    XM3C {C C VDD VDD}
    XM3D {C C VDD VDD}
    XM4A {IOUT D C C}
    XM4B {IOUT D C C}
    XM4C {IOUT D C C}
    XM4D {IOUT D C C}
    XMPU {E E VDD VDD}
    XCF1 {IB VSS}
}

set core_nets {
    XPB   {IBC IBC VDD VDD}
    XPBC  {VCN IBC VDD VDD}
    XNB   {VCN VCN VSS VSS}
    XNCU  {IU VCN NUD VSS}
    XNUD  {NUD IU VSS VSS}
    XNUA  {NUA IU VSS VSS}
    XNCUA {PU VCN NUA VSS}
    XPCU  {PU IBC PUD VDD}
    XPUD  {PUD PU VDD VDD}
    XPUO  {PUO PU VDD VDD}
    XPCUO {V1 IBC PUO VDD}
    XNC2  {I2 VCN N2D VSS}
    XN2D  {N2D I2 VSS VSS}
    XN2A  {N2A I2 VSS VSS}
    XNC2A {V1 VCN N2A VSS}
    XN2B  {N2B I2 VSS VSS}
    XNC2B {V2 VCN N2B VSS}
    XNC1  {I1 VCN N1D VSS}
    XN1D  {N1D I1 VSS VSS}
    XN1B  {N1B I1 VSS VSS}
    XNC1B {P1 VCN N1B VSS}
    XPC1  {P1 IBC P1D VDD}
    XP1D  {P1D P1 VDD VDD}
    XP1O  {P1O P1 VDD VDD}
    XPC1O {V2 IBC P1O VDD}
    XS1   {V1 CLAMP VU VSS}
    XS2   {V2 CLAMP VU VSS}
    XRZ1  {V1 C1 VSS}
    XRZ2  {V2 C2 VSS}
    XC1A  {C1 VSS}
    XC1B  {C1 VSS}
    XC2A  {C2 VSS}
    XC2B  {C2 VSS}
    XGU   {VX VU IB IB0 IOUT IU VDD VDD VSS VSS}
    XG1   {VX V1 IB IB1 IOUT I1 VDD VDD VSS VSS}
    XG2   {VX V2 IB IB2 IOUT I2 VDD VDD VSS VSS}
}

set core_ports {VU V1 V2 IB0 IB1 IB2 IBC CLAMP VDD VSS}
set gm_ports {VX IB IOUT VDD VSS}

# Wiring grid (um)
set track_width 0.3
set track_pitch 0.8
set spine_width 0.4
set spine_pitch 1.0
set strap_width 0.3
set gap_n 1.0
set gap_p 2.0
set gap_wide 3.0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# Generated cells
set generated {}

proc finger_size {name} {
    global sizes
    lassign [dict get $sizes $name] kind width length fingers
    set finger [expr {double($width) / $fingers}]
    if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
        error "$name: finger width $finger um is not on the 10 nm grid"
    }
    return [list $kind [format %.2f $finger] $length]
}

proc device_cell {kind width length count} {
    global generated
    set key "$kind $width $length $count"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    # A second gate contact keeps the guard ring's implant clear of the gate
    # end, and our own vias replace the kit's, whose Metal1 is too tight.
    switch $kind {
        nmos - pmos {
            set cell [magic::gencell_makecell sg13g2::sg13_hv_$kind w $width l $length nf $count \
                guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
        }
        rppd {
            set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0]
        }
        cmim {
            set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length \
                wmax 75 lmax 75]
        }
    }
    dict set generated $key $cell
    return $cell
}

# A label that is not there leaves the box where it was, without an error.
proc cell_box {cell names} {
    load $cell
    select top cell
    set bbox [box values]
    set fixed [property FIXED_BBOX]
    set labels {}
    foreach name $names {
        findlabel $name
        lassign [box values] x y
        dict set labels $name [list $x $y]
    }
    return [list $bbox $fixed $labels]
}

# Nets along a group of fingers, one per diffusion stripe and one per gate.
# Neighbours share a stripe. A dummy at either end takes the body on all its
# terminals, since LVS drops only a dummy shorted on every terminal, so a
# group with dummies has to begin and end on a source at the body net.
proc chain {group nets} {
    set names [lsearch -all -inline -not -exact $group dummy]
    set body [lindex [dict get $nets [lindex $names 0]] 3]
    # source first, then drain
    foreach first {2 0} {
        set stripes [list [lindex [dict get $nets [lindex $names 0]] $first]]
        set gates {}
        foreach name $names {
            lassign [dict get $nets $name] drain gate source bulk
            set left [lindex $stripes end]
            if {$bulk ne $body} {
                error "$group: bodies differ"
            } elseif {$left eq $source} {
                lappend stripes $drain
            } elseif {$left eq $drain} {
                lappend stripes $source
            } else {
                break
            }
            lappend gates $gate
        }
        if {[llength $gates] == [llength $names]} {
            break
        }
    }
    if {[llength $gates] != [llength $names]} {
        error "$group: neighbours share no stripe"
    }
    set positions [lsearch -all -not -exact $group dummy]
    set lead [lindex $positions 0]
    set trail [expr {[llength $group] - 1 - [lindex $positions end]}]
    if {$lead + [llength $names] + $trail != [llength $group]} {
        error "$group: dummies only at the ends"
    }
    if {($lead && [lindex $stripes 0] ne $body) || ($trail && [lindex $stripes end] ne $body)} {
        error "$group: a dummy next to a stripe off the body net"
    }
    set stripes [concat [lrepeat $lead $body] $stripes [lrepeat $trail $body]]
    set gates [concat [lrepeat $lead $body] $gates [lrepeat $trail $body]]
    return [list $stripes $gates $body]
}

# One generator call at x y: the fingers of a group, or one resistor or
# capacitor. Gives its box and its terminals {net layer x y ?strap?}.
proc place_group {block group nets x y} {
    set names [lsearch -all -inline -not -exact $group dummy]
    lassign [finger_size [lindex $names 0]] kind width length
    foreach name $names {
        if {[finger_size $name] ne [list $kind $width $length]} {
            error "$group: fingers differ in size"
        }
    }
    set cell [device_cell $kind $width $length [llength $group]]
    if {$kind eq "rppd"} {
        set names {R1 R2}
    } elseif {[llength $group] > 1} {
        set names {D0 S1 G0}
    } else {
        set names {D S G}
    }
    lassign [cell_box $cell $names] bbox fixed labels
    load $block
    lassign $bbox cx0 cy0 cx1 cy1
    lassign $fixed fx0 fy0 fx1 fy1
    # rppd is turned on its side so that both heads strap upward
    set rotate [expr {$kind eq "rppd"}]

    box values 0 0 0 0
    getcell $cell
    if {$rotate} {
        clockwise 90
    }
    lassign [box values] px0 py0
    move e [snap [expr {$x - $px0}]]
    move n [snap [expr {$y - $py0}]]
    select clear

    # child point to block point
    if {$rotate} {
        set transform [list {px py} "list \[expr {\$py - $cy0 + $x}\] \[expr {$cx1 - \$px + $y}\]"]
        set width [expr {$cy1 - $cy0}]
        set height [expr {$cx1 - $cx0}]
    } else {
        set transform [list {px py} "list \[expr {\$px - $cx0 + $x}\] \[expr {\$py - $cy0 + $y}\]"]
        set width [expr {$cx1 - $cx0}]
        set height [expr {$cy1 - $cy0}]
    }
    set terminals {}

    switch $kind {
        nmos - pmos {
            # The kit labels the stripes D0 S1 D2 ... but leaves the last
            # one out, so they are found by the pitch.
            lassign [chain $group $nets] stripes gates body
            lassign [dict values $labels] first second gate
            lassign $first sx sy
            set pitch [expr {[lindex $second 0] - $sx}]
            lassign $gate gx gy
            set index 0
            foreach net $stripes {
                lassign [apply $transform [expr {$sx + $index * $pitch}] $sy] tx ty
                rect metal1 [expr {$tx - 0.15}] [expr {$ty - 0.16}] [expr {$tx + 0.15}] [expr {$ty + 0.16}]
                rect via1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
                lappend terminals [list $net metal2 $tx $ty]
                incr index
            }

            # Under 1 um the source and drain straps pass close by the gate
            # contact, so it gets a narrow via that hangs down over the gate,
            # and the lower contact a Metal1 patch to reach the minimum area.
            set index 0
            foreach net $gates {
                lassign [apply $transform [expr {$gx + $index * $pitch}] $gy] tx ty
                if {$length < 1.0} {
                    set by [expr {2 * [lindex [apply $transform $sx $sy] 1] - $ty}]
                    rect metal1 [expr {$tx - 0.23}] [expr {$by - 0.105}] [expr {$tx + 0.23}] [expr {$by + 0.105}]
                    rect metal1 [expr {$tx - 0.11}] [expr {$ty - 0.3}] [expr {$tx + 0.11}] [expr {$ty + 0.11}]
                    rect via1 [expr {$tx - 0.1}] [expr {$ty - 0.2}] [expr {$tx + 0.1}] [expr {$ty + 0.11}]
                    lappend terminals [list $net metal2 $tx [expr {$ty - 0.05}]]
                } else {
                    rect metal1 [expr {$tx - 0.23}] [expr {$ty - 0.105}] [expr {$tx + 0.23}] [expr {$ty + 0.105}]
                    rect via1 [expr {$tx - 0.18}] [expr {$ty - 0.105}] [expr {$tx + 0.18}] [expr {$ty + 0.105}]
                    lappend terminals [list $net metal2 $tx $ty]
                }
                incr index
            }

            # body through the guard ring's upper left corner
            lassign [apply $transform $fx0 $fy1] bx by
            set bx [expr {$bx - 0.05}]
            rect via1 [expr {$bx - 0.15}] [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
            lappend terminals [list $body metal2 $bx $by]
        }
        rppd {
            lassign [dict get $nets $group] first second body
            foreach {pin net} [list R1 $first R2 $second] {
                lassign [apply $transform {*}[dict get $labels $pin]] tx ty
                lappend terminals [list $net metal2 $tx $ty]
            }
            # ring corner, upper left once turned
            lassign [apply $transform $fx0 $fy0] bx by
            set bx [expr {$bx - 0.05}]
            rect via1 [expr {$bx - 0.15}] [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
            lappend terminals [list $body metal2 $bx $by]
        }
        cmim {
            lassign [dict get $nets $group] top bottom
            lassign [apply $transform $fx0 $fy1] left upper
            lassign [apply $transform $fx1 $fy1] right
            set middle [expr {($left + $right) / 2.0}]

            # bottom plate tab, Metal5 down to Metal4
            set bx [expr {$left + 2.0}]
            rect metal5 [expr {$bx - 0.5}] [expr {$upper - 0.5}] [expr {$bx + 0.5}] [expr {$upper + 2.0}]
            rect via4 [expr {$bx - 0.3}] [expr {$upper + 1.1}] [expr {$bx + 0.3}] [expr {$upper + 1.7}]
            lappend terminals [list $bottom metal4 $bx [expr {$upper + 1.4}]]

            # top plate tab, TopMetal1 over a Metal5 island down to Metal4
            rect metal6 [expr {$middle - 1.0}] [expr {$upper - 1.6}] [expr {$middle + 1.0}] [expr {$upper + 4.6}]
            rect metal5 [expr {$middle - 0.5}] [expr {$upper + 1.0}] [expr {$middle + 0.5}] [expr {$upper + 4.0}]
            rect via5 [expr {$middle - 0.5}] [expr {$upper + 3.0}] [expr {$middle + 0.5}] [expr {$upper + 4.0}]
            rect via4 [expr {$middle - 0.3}] [expr {$upper + 1.2}] [expr {$middle + 0.3}] [expr {$upper + 1.8}]
            lappend terminals [list $top metal4 $middle [expr {$upper + 1.5}]]
            set height [expr {$height + 4.8}]
        }
    }
    if {$kind in {nmos pmos} && $length < 1.0} {
        set narrow {}
        foreach terminal $terminals {
            lappend narrow [linsert $terminal end 0.2]
        }
        set terminals $narrow
    }
    return [list [list $x $y [expr {$x + $width}] [expr {$y + $height}]] $terminals]
}

# An instance of a cell made by draw_rows
proc place_block {block cell pins nets x y} {
    load $cell
    select top cell
    lassign [box values] cx0 cy0
    load $block
    box values 0 0 0 0
    getcell $cell
    lassign [box values] px0 py0 px1 py1
    move e [snap [expr {$x - $px0}]]
    move n [snap [expr {$y - $py0}]]
    select clear
    set terminals {}
    foreach pin $pins {
        lassign $pin net layer tx ty
        lappend terminals [list [dict get $nets $net] $layer [expr {$tx - $cx0 + $x}] [expr {$ty - $cy0 + $y}]]
    }
    return [list [list $x $y [expr {$x + $px1 - $px0}] [expr {$y + $py1 - $py0}]] $terminals]
}

# Every finger of the devices named, in order
proc fingers {args} {
    global sizes
    set group {}
    foreach name $args {
        lappend group {*}[lrepeat [lindex [dict get $sizes $name] 3] $name]
    }
    return $group
}

# Mirror fingers interdigitated in pairs, one letter of the pattern for two
# fingers of that device (A the first name), with a dummy at each end
proc centroid {pattern args} {
    set group {dummy}
    foreach letter [split $pattern ""] {
        set name [lindex $args [expr {[scan $letter %c] - 65}]]
        lappend group $name $name
    }
    lappend group dummy
    return $group
}

# Rows of groups, listed top down, each with one Metal3 track per net above
# it, Metal2 straps up from the terminals and a Metal4 spine on the left for
# every net that leaves its row. In a row that starts with "over" the MIM
# plates lie over the rows below, which hold nothing above Metal4.
proc draw_rows {block rows nets exported blocks} {
    global sizes track_width track_pitch spine_width spine_pitch strap_width gap_n gap_p gap_wide

    # Nets per row and spines
    set row_nets {}
    foreach row $rows {
        set used {}
        foreach group [lsearch -all -inline -not -exact $row over] {
            if {[dict exists $blocks $group]} {
                set connected [dict values [dict get $nets $group]]
            } else {
                set connected {}
                foreach name [lsearch -all -inline -not -exact $group dummy] {
                    lappend connected {*}[dict get $nets $name]
                }
            }
            foreach net $connected {
                if {$net ni $used} {lappend used $net}
            }
        }
        lappend row_nets $used
    }
    set spines {}
    foreach used $row_nets {
        foreach net $used {
            set count 0
            foreach other $row_nets {
                if {$net in $other} {incr count}
            }
            if {($count > 1 || $net in $exported) && $net ni $spines} {
                lappend spines $net
            }
        }
    }
    set left [expr {[llength $spines] * $spine_pitch + 2.0}]

    # Rows and channels
    set y 0.0
    set tracks {}
    foreach row [lreverse $rows] used [lreverse $row_nets] {
        set x $left
        set terminals {}
        set top $y
        set last ""
        set over [expr {[lindex $row 0] eq "over"}]
        foreach group [lsearch -all -inline -not -exact $row over] {
            if {[dict exists $blocks $group]} {
                set kind block
            } else {
                set kind [lindex [dict get $sizes [lindex [lsearch -all -inline -not -exact $group dummy] 0]] 0]
            }
            if {$last ne ""} {
                set gap [expr {($kind eq "pmos" || $last eq "pmos") ? $gap_p : $gap_n}]
                if {$kind in {cmim rppd block} || $last in {cmim rppd block}} {
                    set gap $gap_wide
                }
                set x [expr {$x + $gap}]
            }
            if {$kind eq "block"} {
                lassign [dict get $blocks $group] cell pins
                lassign [place_block $block $cell $pins [dict get $nets $group] $x $y] area found
            } elseif {$over && $kind eq "cmim"} {
                lassign [finger_size $group] kind width length
                lassign [cell_box [device_cell cmim $width $length 1] {}] plate
                set depth [expr {[lindex $plate 3] - [lindex $plate 1] + 1.0}]
                lassign [place_group $block $group $nets $x [expr {$y - $depth}]] area found
            } else {
                lassign [place_group $block $group $nets $x $y] area found
            }
            lappend terminals {*}$found
            set x [lindex $area 2]
            set top [expr {max($top, [lindex $area 3])}]
            set last $kind
        }

        # channel
        set base [expr {$top + 1.0}]
        set index 0
        foreach net $used {
            set track_y($net) [expr {$base + $index * $track_pitch}]
            set reach($net) [list 1e9 -1e9]
            incr index
        }
        foreach terminal $terminals {
            lassign $terminal net layer tx ty strap
            set ty0 $track_y($net)
            if {$strap eq ""} {
                set strap [expr {$layer eq "metal4" ? 0.6 : $strap_width}]
            }
            set half [expr {$strap / 2.0}]
            rect $layer [expr {$tx - $half}] [expr {$ty - 0.15}] [expr {$tx + $half}] [expr {$ty0 + $track_width / 2.0}]
            set via [expr {$layer eq "metal4" ? "via3" : "via2"}]
            rect $via [expr {$tx - $half}] [expr {$ty0 - $track_width / 2.0}] [expr {$tx + $half}] [expr {$ty0 + $track_width / 2.0}]
            lassign $reach($net) low high
            set reach($net) [list [expr {min($low, $tx - $half)}] [expr {max($high, $tx + $half)}]]
        }
        foreach net $used {
            lassign $reach($net) low high
            set ty0 $track_y($net)
            if {$net in $spines} {
                set sx [expr {([lsearch $spines $net] + 0.5) * $spine_pitch}]
                set low [expr {$sx - $spine_width / 2.0}]
                rect via3 $low [expr {$ty0 - $track_width / 2.0}] [expr {$sx + $spine_width / 2.0}] [expr {$ty0 + $track_width / 2.0}]
                dict lappend tracks $net $ty0
            }
            rect metal3 $low [expr {$ty0 - $track_width / 2.0}] $high [expr {$ty0 + $track_width / 2.0}]
            set label_at($net) [list [expr {$low + 0.6}] $ty0]
        }
        set y [expr {$base + [llength $used] * $track_pitch + 1.0}]
    }

    # spines, up to the block's top edge where exported
    set pins {}
    foreach net $spines {
        set sx [expr {([lsearch $spines $net] + 0.5) * $spine_pitch}]
        set levels [dict get $tracks $net]
        set low [expr {[tcl::mathfunc::min {*}$levels] - $track_width / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$levels] + $track_width / 2.0}]
        if {$net in $exported} {
            set high $y
            lappend pins [list $net metal4 $sx [expr {$y - 0.15}]]
        }
        rect metal4 [expr {$sx - $spine_width / 2.0}] $low [expr {$sx + $spine_width / 2.0}] $high
    }
    return [list $pins [array get label_at]]
}

# Geometric-mean cell
set gm_rows [list \
    {over XCF1} \
    [list [fingers XM3A XM3B XM3C XM3D XM1A XM1B XM1H] [fingers XMPU] XM5 [fingers XM2A XM2B XM2H] [fingers XM4A XM4B XM4C XM4D]] \
    [list [fingers XMXA XMXB] [fingers XNH XNHC]]]
load gm_cell
lassign [draw_rows gm_cell $gm_rows $gm_nets $gm_ports {}] gm_pins gm_labels
load gm_cell
foreach {net place} $gm_labels {
    if {$net in $gm_ports} {
        lassign $place lx ly
        box values [snap $lx] [snap $ly] [snap $lx] [snap $ly]
        label $net c metal3
    }
}

# Core. XPUD and XPUO have one finger pair each, so they take the middle
# of the pMOS mirror group; each node-1 pair is drawn ABBAAB over BAABBA.
set core_rows [list \
    {XGU XG1 XG2} \
    [list [centroid ABCDBA XP1D XP1O XPUD XPUO] XPB XPBC XPCU XPCUO XPC1 XPC1O XS1 XS2 XNB XNCU XNCUA XNC2 XNC2A XNC2B XNC1 XNC1B] \
    {over XRZ1 XC1A XC1B XC2A XC2B XRZ2} \
    [list [fingers XNUD]] \
    [list [centroid ABBAAB XNUA XN2A]] \
    [list [centroid BAABBA XNUA XN2A]] \
    [list [fingers XN2D]] \
    [list [centroid ABBAAB XN1B XN2B]] \
    [list [centroid BAABBA XN1B XN2B]] \
    [list [fingers XN1D]] \
    [list [centroid ABBAAB XN1B XN2B]] \
    [list [centroid BAABBA XN1B XN2B]]]
set blocks [dict create XGU [list gm_cell $gm_pins] XG1 [list gm_cell $gm_pins] XG2 [list gm_cell $gm_pins]]
load core
lassign [draw_rows core $core_rows $core_nets $core_ports $blocks] core_pins core_labels

# Ports on Metal3 in the top cell
load core
set index 1
foreach net $core_ports {
    lassign [dict get $core_labels $net] lx ly
    box values [snap $lx] [snap $ly] [snap $lx] [snap $ly]
    label $net c metal3
    port make $index
    incr index
}

gds write core_magic.gds
quit -noprompt
