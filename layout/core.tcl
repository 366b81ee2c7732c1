proc draw_core_dac {} {
    # lambdas keep this file to one proc; all places in um
    set rect {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    # via with both its metals run on along y (via.5a, met2.5, via2.4a, via3.5)
    set via {{type x y} {
        upvar 1 rect rect
        set h [expr {$type eq "via1" ? 0.16 : 0.2}]
        set a [expr {$type eq "via1" ? $h : $h + 0.03}]
        set b [expr {$h + ($type eq "via1" ? 0.04 : 0.05)}]
        foreach layer [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] {
            apply $rect $layer [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
        }
        apply $rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }}
    # gencell puts the FIXED_BBOX corner on the box corner: move the cell origin to (cx, cy)
    set dev {{name type cx cy args} {
        box 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        set fb [cellname list property [instance list celldef $name] FIXED_BBOX]
        box 0 0 1um 1um
        set per [lindex [box values] 2]
        set dx [expr {$cx + [lindex $fb 0] / double($per)}]
        set dy [expr {$cy + [lindex $fb 1] / double($per)}]
        select cell $name
        move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
        move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
        select clear
    }}

    set oldsnap [snap]
    set oldunits [units]
    cellname create core_dac
    load core_dac
    snap internal
    units internal

    set H 110.5
    set Yr [expr {$H - 2}]
    set Yn [expr {$Yr - 11}]
    set W 112.5

    # rails
    apply $rect metal1 0 0 $W 2
    apply $rect metal1 0 $Yr $W $H

    # devices: pfets on top (gates down, ring tied at top), nfets below (gates up, ring tied at bottom)
    set pfet {topc 0 botc 1 viagt 100}
    set nfet {topc 1 botc 0 viagb 100}
    set xF1 2.2; set xF2 4.23; set xS 6.26; set xG 9.9; set xO 14.5; set xN1 12.9; set xN2 14.93
    # fast -> fastb -> fastp, tg control on vdd
    apply $dev fmp1 sky130_fd_pr__pfet_01v8 $xF1 [expr {$Yr-1.455}] w 1 l 0.15 nf 1 {*}$pfet
    apply $dev fmn1 sky130_fd_pr__nfet_01v8 $xF1 [expr {$Yn+0.88}] w 0.5 l 0.15 nf 1 {*}$nfet
    apply $dev fmp2 sky130_fd_pr__pfet_01v8 $xF2 [expr {$Yr-1.455}] w 1 l 0.15 nf 1 {*}$pfet
    apply $dev fmn2 sky130_fd_pr__nfet_01v8 $xF2 [expr {$Yn+0.88}] w 0.5 l 0.15 nf 1 {*}$nfet
    # pgate inverter on vdd
    apply $dev dmp1 sky130_fd_pr__pfet_01v8 $xS [expr {$Yr-2.455}] w 3 l 0.15 nf 1 {*}$pfet
    apply $dev dmn1 sky130_fd_pr__nfet_01v8 $xS [expr {$Yn+2.63}] w 4 l 0.15 nf 1 {*}$nfet
    # ngate inverter on vref, its pfet in the vref well 1.43 um from the vdd well
    set ypG [expr {$Yr-1.705}]
    set ynG [expr {$Yn+1.13}]
    apply $dev dmp3 sky130_fd_pr__pfet_01v8_lvt $xG $ypG w 0.7 l 0.35 nf 1 {*}$pfet
    apply $dev dmn3 sky130_fd_pr__nfet_01v8 $xG $ynG w 1 l 0.15 nf 1 {*}$nfet
    # output stage: pfet in the same well, two single-finger nfets
    set ypO [expr {$Yr-2.48}]
    set ynO [expr {$Yn+1.93}]
    apply $dev dmp2 sky130_fd_pr__pfet_01v8_lvt $xO $ypO w 2.25 l 0.35 nf 8 {*}$pfet
    apply $dev dmn2a sky130_fd_pr__nfet_01v8_lvt $xN1 $ynO w 2.6 l 0.15 nf 1 {*}$nfet
    apply $dev dmn2b sky130_fd_pr__nfet_01v8_lvt $xN2 $ynO w 2.6 l 0.15 nf 1 {*}$nfet
    apply $rect nwell 11.0 [expr {$ypG-1.27}] 11.2 [expr {$ypG+1.27}]

    # vdd pfet rings into the rail; vss strap down the west edge
    apply $rect metal1 1.3 [expr {$Yr-0.4}] 7.2 [expr {$Yr+0.1}]
    apply $rect metal1 0 0 1.0 [expr {$Yn+0.115}]
    # vref rings joined
    apply $rect metal1 10.7 [expr {$Yr-0.815}] 11.5 [expr {$Yr-0.585}]

    # inverter columns: p centre yp, n centre yn, strip ends and pads as the generator draws them
    foreach {x yp pb pp yn nt np} [list \
            $xF1 [expr {$Yr-1.455}] -0.32 -0.525 [expr {$Yn+0.88}] 0.095 0.255 \
            $xF2 [expr {$Yr-1.455}] -0.32 -0.525 [expr {$Yn+0.88}] 0.095 0.255 \
            $xS  [expr {$Yr-2.455}] -1.32 -1.525 [expr {$Yn+2.63}] 1.845 2.005] {
        apply $rect metal1 [expr {$x-0.145}] [expr {$yn+$np}] [expr {$x+0.145}] [expr {$yp+$pp}]
        apply $rect metal1 [expr {$x-0.335}] [expr {$yp+$pb+0.9}] [expr {$x-0.105}] [expr {$Yr-0.3}]
        apply $rect metal1 [expr {$x-0.335}] $Yn [expr {$x-0.105}] [expr {$yn+$nt-0.4}]
        apply $via via1 [expr {$x+0.22}] [expr {$yp+$pb+0.225}]
        apply $via via1 [expr {$x+0.22}] [expr {$yn+$nt-0.225}]
        apply $rect metal2 [expr {$x+0.09}] [expr {$yn+$nt-0.385}] [expr {$x+0.35}] [expr {$yp+$pb+0.385}]
    }

    # ngate column: the lvt pfet's strips sit 0.1 um further out than at l = 0.15
    apply $rect metal1 [expr {$xG-0.145}] [expr {$ynG+0.505}] [expr {$xG+0.145}] [expr {$ypG-0.375}]
    apply $rect metal1 [expr {$xG-0.435}] [expr {$ypG+0.4}] [expr {$xG-0.205}] [expr {$ypG+1.0}]
    apply $rect metal1 [expr {$xG-0.335}] $Yn [expr {$xG-0.105}] [expr {$ynG-0.3}]
    apply $via via1 [expr {$xG+0.32}] [expr {$ypG+0.18}]
    apply $via via1 [expr {$xG+0.22}] [expr {$ynG-0.155}]
    apply $rect metal2 [expr {$xG+0.06}] [expr {$ynG-0.355}] [expr {$xG+0.48}] [expr {$ypG+0.38}]
    # ngate along the top of the output nfets to their gate pads
    apply $rect metal2 [expr {$xG+0.06}] [expr {$ynO+1.26}] 11.76 [expr {$ynO+1.58}]
    apply $via via1 11.6 [expr {$ynO+1.42}]
    apply $rect metal1 11.44 [expr {$ynO+1.305}] [expr {$xN2+0.145}] [expr {$ynO+1.535}]

    # output stage: eight gates barred, vref sources up to the ring, drains on a met2 bar
    apply $rect metal1 [expr {$xO-2.395}] [expr {$ypO-1.38}] [expr {$xO+2.395}] [expr {$ypO-1.15}]
    foreach k {0 2 4 6 8} {
        set x [expr {$xO+($k-4)*0.64}]
        apply $rect metal1 [expr {$x-0.115}] [expr {$ypO+1.2}] [expr {$x+0.115}] [expr {$ypO+1.75}]
    }
    foreach k {1 3 5 7} {
        apply $via via1 [expr {$xO+($k-4)*0.64}] [expr {$ypO-0.6}]
    }
    apply $rect metal2 [expr {$xO-2.08}] [expr {$ypO-0.76}] [expr {$xO+2.08}] [expr {$ypO-0.44}]
    foreach x [list $xN1 $xN2] {
        apply $rect metal1 [expr {$x-0.335}] $Yn [expr {$x-0.105}] [expr {$ynO-1.15}]
        apply $via via1 [expr {$x+0.22}] [expr {$ynO+0.92}]
        apply $rect metal2 [expr {$x+0.06}] [expr {$ynO+0.72}] [expr {$x+0.38}] [expr {$ypO-0.44}]
    }

    # ddpm filter resistors: 30 units and a dummy at each end, one ring
    set xA 19.5
    set yA 55.145
    apply $dev rf sky130_fd_pr__res_high_po_0p35 [expr {$xA+13.605}] $yA \
        l 100 nx 32 viagl 100 viagr 100
    set xp {}
    for {set i 0} {$i < 32} {incr i} {lappend xp [expr {$xA+0.74+0.83*$i}]}
    set x1 [lindex $xp 1]
    set x25 [lindex $xp 25]
    set x30 [lindex $xp 30]
    # vss strip under the nfets, into the array ring
    apply $rect metal1 0 [expr {$Yn-0.5}] [expr {$xA+0.25}] [expr {$Yn+0.115}]
    # r_sw (units 1 to 25) and r_keep's series units (26, 27): joins alternate bottom, top
    for {set k 1} {$k < 27} {incr k} {
        set xa [expr {[lindex $xp $k]-0.125}]
        set xb [expr {[lindex $xp [expr {$k+1}]]+0.125}]
        if {$k % 2} {
            apply $rect metal1 $xa [expr {$yA-52.05}] $xb [expr {$yA-51.5}]
        } else {
            apply $rect metal1 $xa [expr {$yA+51.5}] $xb [expr {$yA+52.05}]
        }
    }
    # r_keep's parallel units 28 to 30: bottoms joined to unit 27, tops to vdac
    apply $rect metal1 [expr {[lindex $xp 27]-0.125}] [expr {$yA-52.05}] [expr {$x30+0.125}] [expr {$yA-51.5}]
    apply $rect metal1 [expr {[lindex $xp 28]-0.125}] [expr {$yA+51.5}] [expr {$x30+0.125}] [expr {$yA+52.05}]
    # dummies to the ring, ring to vss
    foreach s {1 -1} {
        apply $rect metal1 [expr {$xA-0.1}] [expr {$yA+$s*51.0}] [expr {[lindex $xp 0]+0.125}] [expr {$yA+$s*51.5}]
        apply $rect metal1 [expr {[lindex $xp 31]-0.125}] [expr {$yA+$s*51.0}] [expr {$xA+27.31}] [expr {$yA+$s*51.5}]
    }
    apply $rect metal1 [expr {$xA-0.25}] 1.5 [expr {$xA+0.25}] 3.0
    apply $rect metal1 [expr {$xA+26.96}] 1.5 [expr {$xA+27.46}] 3.0
    # dds from the output drains to the top of unit 1, and down the met3 riser at x = 18
    set yd [expr {$Yr-7.4}]
    apply $rect metal2 [expr {$xN1+0.06}] [expr {$yd-0.15}] [expr {$x1+0.13}] [expr {$yd+0.15}]
    apply $rect metal2 [expr {$x1-0.13}] [expr {$yd-0.15}] [expr {$x1+0.13}] [expr {$yA+50.66}]
    apply $via via1 $x1 [expr {$yA+50.5}]
    apply $via via2 18.0 $yd
    apply $rect metal3 17.8 5.65 18.2 [expr {$yd+0.25}]
    # vdac out of the top of unit 30
    apply $via via1 $x30 [expr {$yA+50.5}]
    apply $rect metal2 [expr {$x30-0.16}] [expr {$yA+50.34}] 48.6 [expr {$yA+50.66}]

    # transmission gate below the rows, beside the bottom of unit 25, so mid stays short
    set xTn 12.0; set yTn 3.1; set xTp 15.6; set yTp 5.0
    apply $dev tmn3 sky130_fd_pr__nfet_01v8 $xTn $yTn w 1.5 l 0.5 nf 1 topc 1 botc 0 viagb 100
    apply $dev tmp3 sky130_fd_pr__pfet_01v8_lvt $xTp $yTp w 3 l 0.5 nf 2 topc 1 botc 0 viagb 100
    # dds: nfet left strip, pfet outer strips, riser
    apply $via via1 [expr {$xTn-0.395}] [expr {$yTn-0.2}]
    apply $rect metal2 [expr {$xTn-0.555}] [expr {$yTn-0.4}] [expr {$xTn-0.235}] [expr {$yTp+1.06}]
    apply $rect metal2 [expr {$xTn-0.555}] [expr {$yTp+0.74}] 18.23 [expr {$yTp+1.06}]
    apply $via via1 [expr {$xTp-0.79}] [expr {$yTp+0.9}]
    apply $via via1 [expr {$xTp+0.79}] [expr {$yTp+0.9}]
    apply $via via2 18.0 [expr {$yTp+0.9}]
    # mid: nfet right strip, pfet middle strip, then met3 to the bottom of unit 25
    set ym [expr {$yA-50.5}]
    apply $via via1 [expr {$xTn+0.395}] [expr {$yTn+0.35}]
    apply $rect metal2 [expr {$xTn+0.235}] [expr {$yTn+0.15}] [expr {$xTn+0.555}] [expr {$ym+0.16}]
    apply $rect metal2 [expr {$xTn+0.235}] [expr {$ym-0.16}] [expr {$xTp+0.16}] [expr {$ym+0.16}]
    apply $via via1 $xTp $ym
    apply $via via2 $xTp $ym
    apply $rect metal3 [expr {$xTp-0.23}] [expr {$ym-0.2}] [expr {$x25-0.4}] [expr {$ym+0.2}]
    apply $via via2 [expr {$x25-0.6}] $ym
    apply $rect metal2 [expr {$x25-0.8}] [expr {$ym-0.16}] [expr {$x25+0.16}] [expr {$ym+0.16}]
    apply $via via1 $x25 $ym
    # gates: pfet pads barred
    apply $rect metal1 [expr {$xTp-0.625}] [expr {$yTp+1.525}] [expr {$xTp+0.625}] [expr {$yTp+1.755}]

    # tg control down the west side in met3: fastb at y = 7.6 to the pfet, fastp at y = 8.6 to the nfet
    # fast in, fastb to the second inverter
    apply $via via1 [expr {$xF1-0.55}] [expr {$Yr-6.5}]
    apply $rect metal1 [expr {$xF1-0.71}] [expr {$Yr-6.66}] [expr {$xF1+0.145}] [expr {$Yr-6.34}]
    apply $rect metal2 [expr {$xF1-0.68}] [expr {$Yr-6.66}] [expr {$xF1-0.42}] $H
    apply $rect metal2 [expr {$xF1+0.09}] [expr {$Yr-7.66}] 3.8 [expr {$Yr-7.34}]
    apply $via via1 3.64 [expr {$Yr-7.5}]
    apply $rect metal1 3.48 [expr {$Yr-7.66}] [expr {$xF2+0.145}] [expr {$Yr-7.34}]
    apply $via via2 [expr {$xF1+0.22}] [expr {$Yr-5.495}]
    apply $rect metal3 [expr {$xF1+0.02}] 7.4 [expr {$xF1+0.42}] [expr {$Yr-5.295}]
    apply $rect metal3 [expr {$xF1+0.02}] 7.4 [expr {$xTp+0.23}] 7.8
    apply $via via2 $xTp 7.6
    apply $via via1 $xTp 7.6
    apply $rect metal1 [expr {$xTp-0.16}] [expr {$yTp+1.525}] [expr {$xTp+0.16}] 7.8
    apply $via via2 [expr {$xF2+0.22}] [expr {$Yr-8.25}]
    apply $rect metal3 [expr {$xF2+0.02}] 8.4 [expr {$xF2+0.42}] [expr {$Yr-8.05}]
    apply $rect metal3 [expr {$xF2+0.02}] 8.4 [expr {$xTn+0.23}] 8.8
    apply $via via2 $xTn 8.6
    apply $via via1 $xTn 8.6
    apply $rect metal1 [expr {$xTn-0.16}] [expr {$yTn+0.755}] [expr {$xTn+0.16}] 8.8
    # stream in to both gate columns, pgate on met3 to the output pfet's gate bar
    apply $via via1 [expr {$xS-0.55}] [expr {$Yr-5.2}]
    apply $rect metal1 [expr {$xS-0.71}] [expr {$Yr-5.36}] [expr {$xG+0.145}] [expr {$Yr-5.04}]
    apply $rect metal2 [expr {$xS-0.68}] [expr {$Yr-5.36}] [expr {$xS-0.42}] $H
    set yg [expr {$ypO-1.365}]
    apply $via via2 [expr {$xS+0.22}] $yg
    apply $rect metal3 [expr {$xS+0.02}] [expr {$yg-0.2}] 12.5 [expr {$yg+0.2}]
    apply $via via2 12.3 $yg
    apply $via via1 12.3 $yg

    # vref: port, met4 down the west side to the decoupling gate and the tg's well
    apply $via via1 11.4 [expr {$Yr-0.7}]
    apply $rect metal2 11.25 [expr {$Yr-0.86}] 11.55 $H
    apply $via via2 11.4 [expr {$H-1.0}]
    apply $via via3 11.4 [expr {$H-1.0}]
    apply $rect metal3 11.1 [expr {$H-1.3}] 11.7 [expr {$H-0.7}]
    apply $rect metal4 11.2 2.6 11.6 [expr {$H-0.75}]
    apply $rect metal4 11.2 2.6 [expr {$xTp+0.25}] 3.1
    foreach v {via1 via2 via3} {apply $via $v $xTp 2.85}
    apply $rect metal3 [expr {$xTp-0.3}] 2.55 [expr {$xTp+0.3}] 3.15

    # vref decoupling: 2 pF of gate, source and drain strips down to its ring, ring to the west strap
    set xC 9.4; set yC 50.0
    apply $dev cdec sky130_fd_pr__nfet_01v8 $xC $yC w 20 l 2 nf 6 topc 1 botc 0 viagb 100
    foreach k {0 1 2 3 4 5 6} {
        set x [expr {$xC+($k-3)*2.29}]
        apply $rect metal1 [expr {$x-0.115}] [expr {$yC-10.6}] [expr {$x+0.115}] [expr {$yC-9.9}]
    }
    apply $rect metal1 0.5 [expr {$yC-10.745}] [expr {$xC-7.3}] [expr {$yC-10.515}]
    apply $rect metal1 [expr {$xC-6.705}] [expr {$yC+10.005}] [expr {$xC+6.705}] [expr {$yC+10.235}]
    apply $rect metal1 11.24 [expr {$yC+10.005}] 11.56 [expr {$yC+10.65}]
    foreach v {via1 via2 via3} {apply $via $v 11.4 [expr {$yC+10.45}]}
    apply $rect metal3 11.1 [expr {$yC+10.15}] 11.7 [expr {$yC+10.75}]

    # c_f: six mim units, right column mirrored so both bottom-plate straps face the gap
    set xL 63.0
    set xR 94.5
    foreach {n x y} [list 1 $xL 24.8 2 $xL 55.2 3 $xL 85.6 4 $xR 24.8 5 $xR 55.2 6 $xR 85.6] {
        apply $dev cf$n sky130_fd_pr__cap_mim_m3_1 $x $y w 29 l 29
        if {$n > 3} {select cell cf$n; sideways; select clear}
    }
    # bottom plates: one met3 sheet, down to the vss rail
    apply $rect metal3 [expr {$xL-15.43}] 0.1 [expr {$xR+15.43}] 100.3
    apply $rect metal2 47.8 0.1 109.7 1.95
    apply $rect via1 48.0 0.25 109.5 0.85
    apply $rect via2 48.0 1.15 109.5 1.8
    # top plates (vdac): joined down each column and over the top
    foreach x [list $xL $xR] dx {-10 -5} {
        set x1 [expr {$x+$dx}]
        apply $rect metal4 $x1 39.0 [expr {$x1+15}] 41.0
        apply $rect metal4 $x1 69.4 [expr {$x1+15}] 71.4
        apply $rect metal4 $x1 99.8 [expr {$x1+15}] 102.0
    }
    apply $rect metal4 50.5 100.8 [expr {$xR+10}] 102.0
    # vdac from the top of unit 30 to the top plates
    apply $via via2 48.4 [expr {$yA+50.5}]
    apply $rect metal3 48.2 [expr {$yA+50.3}] 49.6 [expr {$yA+50.7}]
    apply $via via3 49.4 [expr {$yA+50.5}]
    apply $rect metal4 49.2 [expr {$yA+50.1}] 52.0 [expr {$yA+50.9}]
    apply $rect metal4 50.5 100.8 52.0 [expr {$yA+50.9}]
    # vdac out to the east edge at y = 55.2, 1.34 um clear of the mim; only met2 meets the edge
    apply $rect metal4 [expr {$xR+14.5}] 54.8 111.6 55.6
    apply $via via3 111.4 55.2
    apply $rect metal3 111.2 54.8 112.2 55.6
    apply $via via2 111.95 55.2
    apply $rect metal2 111.75 55.0 $W 55.4

    # ports
    foreach {name layer x1 y1 x2 y2} [list \
            stream metal2 [expr {$xS-0.68}] [expr {$H-0.5}] [expr {$xS-0.42}] $H \
            fast metal2 [expr {$xF1-0.68}] [expr {$H-0.5}] [expr {$xF1-0.42}] $H \
            vref metal2 11.25 [expr {$H-0.5}] 11.55 $H \
            vdac metal2 [expr {$W-0.4}] 55.0 $W 55.4 \
            vdd metal1 0 $Yr $W $H \
            vss metal1 0 0 $W 2] {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make
    }
    select clear
    box 0 0 0 0
    snap $oldsnap
    units {*}$oldunits
}

proc draw_core_cmp {} {
    # units um; every device from the kit's generator, placed by its origin
    # wiring: met1 stubs from terminals to met2 tracks in channels, met3 risers across channels
    set rect {{layer x1 y1 x2 y2} {
        # snapped to the 5 nm grid
        set c {}
        foreach {f p q} {min x1 x2 min y1 y2 max x1 x2 max y1 y2} {
            lappend c [format %.3fum [expr {round([tcl::mathfunc::$f [set $p] [set $q]]*200)/200.0}]]
        }
        box {*}$c
        paint $layer
    }}
    set place {{name type ox oy args} {
        box 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        select cell $name
        set def [instance list celldef $name]
        delete
        getcell $def child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
        identify $name
    }}
    # mos with topc only; diffusion bottom-left at (xl, y0); strips and gates list the nets
    set mos {{name type xl y0 w l nf gch gates sch strips} {
        upvar 1 place place pins pins
        set p [string match *pfet* $type]
        set gtp [expr {$p ? 0.32 : 0.275}]
        set he [expr {$l/2.0}]
        if {$nf > 1 && $he < 0.0925} {set he 0.0925}
        set dx [expr {2*$he + 0.29}]
        set ox [expr {$xl + 0.145 + $nf*$dx/2.0}]
        # the gate centre sits 0.155 (n) or 0.18 (p, grid-rounded) under the generator's origin
        set oy [expr {$y0 + $w/2.0 + ($p ? 0.18 : 0.155)}]
        apply $place $name $type $ox $oy w $w l $l nf $nf guard 0 botc 0
        if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
        for {set k 0} {$k < $nf} {incr k} {
            lappend pins [list $gch [lindex $gates $k] [expr {$ox + ($k + 0.5 - $nf/2.0)*$dx}] [expr {$y0 + $w + $gtp}]]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            lappend pins [list $sch [lindex $strips $j] [expr {$ox + ($j - $nf/2.0)*$dx}] [expr {$y0 + 0.1}]]
        }
        return [expr {$xl + $nf*$dx + 0.29}]
    }}
    # row of mos: each item {name type w l nf gates strips}; returns centre x of each
    set row {{xl y0 gap gch sch items draw} {
        upvar 1 mos mos place place pins pins
        set cx {}
        foreach it $items {
            lassign $it name type w l nf gates strips
            set he [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l/2.0}]
            set wd [expr {$nf*(2*$he + 0.29) + 0.29}]
            lappend cx $name [expr {$xl + $wd/2.0}]
            if {$draw} {apply $mos $name $type $xl $y0 $w $l $nf $gch $gates $sch $strips}
            set xl [expr {$xl + $wd + $gap}]
        }
        return $cx
    }}
    # res_high_po array, bottom pad edge at yb; tops and bots list the nets per bar
    set res {{name xl yb l nx tch tops bch bots} {
        upvar 1 place place pins pins
        set ox [expr {$xl + 0.175 + ($nx - 1)*0.415}]
        set oy [expr {$yb + $l/2.0 + 2.05}]
        apply $place $name sky130_fd_pr__res_high_po_0p35 $ox $oy l $l nx $nx guard 0
        for {set k 0} {$k < $nx} {incr k} {
            # bar pitch of the generator
            set x [expr {$ox + ($k - ($nx - 1)/2.0)*0.83}]
            lappend pins [list $tch [lindex $tops $k] $x [expr {$oy + $l/2.0 + 1.0}]]
            lappend pins [list $bch [lindex $bots $k] $x [expr {$oy - $l/2.0 - 1.0}]]
        }
    }}
    # substrate or well tap strip under a row, li only, tied down at the given x
    set tap {{kind x1 x2 y0 chan net xs} {
        upvar 1 rect rect pins pins
        set y [expr {$y0 - 0.7}]
        apply $rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        apply $rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        apply $rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
        foreach x $xs {
            apply $rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            apply $rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            lappend pins [list $chan $net $x $y]
        }
    }}
    # channel: tracks from y0 by step; each group holds nets that share one track
    set chan {{name y0 step groups} {
        upvar 1 tracks tracks
        set i 0
        foreach g $groups {
            foreach n $g {set tracks($name,$n) [expr {$y0 + $i*$step}]}
            incr i
        }
    }}
    set v1 {{x y} {
        upvar 1 rect rect vias vias
        apply $rect metal1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
        apply $rect metal2 [expr {$x - 0.22}] [expr {$y - 0.15}] [expr {$x + 0.22}] [expr {$y + 0.15}]
        lappend vias [list via1 $x $y 0.13]
    }}
    set v2 {{x y} {
        upvar 1 rect rect vias vias
        apply $rect metal2 [expr {$x - 0.22}] [expr {$y - 0.15}] [expr {$x + 0.22}] [expr {$y + 0.15}]
        apply $rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lappend vias [list via2 $x $y 0.14]
    }}
    set v3 {{x y} {
        upvar 1 rect rect vias vias
        apply $rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        apply $rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        lappend vias [list via3 $x $y 0.16]
    }}
    # met3 riser at x through the listed {chan net} tracks; {rail vdd|vss} drops to a rail,
    # {top name} ends at the north edge with a port label (none for "")
    set riser {{x args} {
        upvar 1 risers risers
        lappend risers [list $x $args]
    }}

    set pins {}; set risers {}; set vias {}
    array set tracks {}

    cellname create core_cmp
    load core_cmp
    set H 164.4
    set W 101.0
    set rail 2.4

    # west column: vdiv hold cap, preamp pair, tail and bias, loads
    apply $chan lb 3.4 0.6 {vss ln1 lp1}
    apply $chan lt 82.6 0.6 {vdd outn outp vss}
    apply $chan ts 85.2 0.6 {vss tail bias}
    apply $chan tg 98.9 0.6 {bias}
    apply $chan ps 99.7 0.6 {vss tail outp outn}
    # vdac below vdiv, so the vdiv riser never crosses it; vss tracks between
    apply $chan pg 109.1 0.6 {vss vdac vss_b vdiv vss_c}

    # loads: dummy, 1a 2a 2b 1b in common centroid (ABBA), dummy
    apply $res rload 6.0 5.4 72.5 6 lt {vss vdd vdd outp outn vss} lb {vss ln1 lp1 lp1 ln1 vss}

    # tail and bias in one row: six tail fingers, the diode finger at the end
    set y0 87.8
    apply $mos mtail sky130_fd_pr__nfet_01v8_lvt 6.0 $y0 10 2 7 tg bias ts {vss tail vss tail vss tail vss bias}
    apply $tap p 5.4 23.0 $y0 ts vss {5.6 22.8}

    # input pair: fingers A B B A A B B A (A = xm1 on vdiv, B = xm2 on vdac), a dummy each end
    set y0 103.0
    apply $mos mdum1 sky130_fd_pr__nfet_01v8_lvt 6.0 $y0 5 0.5 1 pg vss ps {vss vss}
    apply $mos mpair sky130_fd_pr__nfet_01v8_lvt 7.58 $y0 5 0.5 8 pg {vdiv vdac vdac vdiv vdiv vdac vdac vdiv} \
        ps {outn tail outp tail outn tail outp tail outn}
    apply $mos mdum2 sky130_fd_pr__nfet_01v8_lvt 14.69 $y0 5 0.5 1 pg vss ps {vss vss}
    apply $tap p 5.4 16.4 $y0 ps vss {5.6 16.2}

    # vdiv hold cap, top plate to vdiv
    set mx 20.43; set my 127.2
    apply $place cdiv sky130_fd_pr__cap_mim_m3_1 $mx $my w 29 l 29
    apply $rect metal4 1.75 [expr {$my - 0.3}] [expr {$mx - 14.9}] [expr {$my + 0.3}]
    apply $v3 2.0 $my
    # bottom plate to the vss riser; other met3 keeps 1.34 um from the cap
    apply $rect metal3 [expr {$mx + 15.3}] [expr {$my - 3.0}] 36.8 [expr {$my + 3.0}]
    apply $rect metal3 36.4 111.5 36.8 $my

    # vdiv from its port to the cap and the pair's gates, vss met3 either side
    apply $riser 1.0 {top ""} {pg vss_c} {pg vss_b}
    apply $riser 2.0 {top vdiv} {pg vdiv}
    apply $riser 3.0 {top ""} {pg vss_c}

    # bias resistor, nine 150 um units in one array
    apply $chan bb 4.0 0.6 {bias {b1 b3 b5 b7}}
    apply $chan bt 160.1 0.6 {vdd {b2 b4 b6 b8}}
    apply $res rbias 37.0 5.4 150 9 bt {vdd b2 b2 b4 b4 b6 b6 b8 b8} bb {b1 b1 b3 b3 b5 b5 b7 b7 bias}

    apply $riser 23.5 {ts tail} {ps tail}
    apply $riser 24.5 {bb bias} {ts bias} {tg bias}
    apply $riser 25.5 {lt outn} {ps outn}
    apply $riser 26.5 {lt outp} {ps outp}
    apply $riser 36.6 {rail vss} {lb vss} {lt vss} {ts vss} {ps vss} {pg vss} {pg vss_b} {pg vss_c}
    apply $riser 37.4 {rail vdd} {lt vdd} {bt vdd}

    # latch column
    set lx 53.0
    set nrow {
        {k3nb sky130_fd_pr__nfet_01v8 0.42 0.15 1 l_outp {vss stack3}}
        {k3na sky130_fd_pr__nfet_01v8 0.42 0.15 1 set {stack3 set_n}}
        {k1n sky130_fd_pr__nfet_01v8 1 0.15 1 l_outn {set vss}}
        {m3 sky130_fd_pr__nfet_01v8 2 0.5 1 l_outp {l_outn left}}
        {m1 sky130_fd_pr__nfet_01v8 2 0.3 2 l_inp {left ltail left}}
        {mt sky130_fd_pr__nfet_01v8 2 0.15 1 clock {ltail vss}}
        {m2 sky130_fd_pr__nfet_01v8 2 0.3 2 l_inn {right ltail right}}
        {m4 sky130_fd_pr__nfet_01v8 2 0.5 1 l_outn {right l_outp}}
        {k2n sky130_fd_pr__nfet_01v8 1 0.15 1 l_outp {vss reset}}
        {k4na sky130_fd_pr__nfet_01v8 0.42 0.15 1 reset {reset_n stack4}}
        {k4nb sky130_fd_pr__nfet_01v8 0.42 0.15 1 l_outn {stack4 vss}}
        {l1na sky130_fd_pr__nfet_01v8 0.84 0.15 1 set_n {hold stack1}}
        {l1nb sky130_fd_pr__nfet_01v8 0.84 0.15 1 hold_b {stack1 vss}}
        {l2na sky130_fd_pr__nfet_01v8 0.84 0.15 1 reset_n {hold_b stack2}}
        {l2nb sky130_fd_pr__nfet_01v8 0.84 0.15 1 hold {stack2 vss}}
        {d1n sky130_fd_pr__nfet_01v8 0.84 0.15 1 hold_b {dec vss}}
        {d2n sky130_fd_pr__nfet_01v8 0.84 0.15 1 hold {dummy vss}}
        {g1na sky130_fd_pr__nfet_01v8 1.26 0.15 1 hold {gate_b and1}}
        {g1nb sky130_fd_pr__nfet_01v8 1.26 0.15 1 ready_in {and1 and2}}
        {g1nc sky130_fd_pr__nfet_01v8 1.26 0.15 1 por_in {and2 and3}}
        {g2n sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 gate_b {bo_n vss}}
        {r1n sky130_fd_pr__nfet_01v8 0.42 0.15 1 ready {ready_b vss}}
        {r2n sky130_fd_pr__nfet_01v8 0.42 0.15 1 ready_b {ready_in vss}}
        {p1n sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 por_n {por_b vss}}
        {p2n sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 por_b {por_in vss}}
        {s1n sky130_fd_pr__nfet_01v8 0.42 0.15 1 strobe {strobe_b vss}}
        {s2n sky130_fd_pr__nfet_01v8 1 0.15 1 strobe_b {clock vss}}
    }
    set prow {
        {k3pb sky130_fd_pr__pfet_01v8 1 0.15 1 l_outp {vdd set_n}}
        {k3pa sky130_fd_pr__pfet_01v8 1 0.15 1 set {set_n vdd}}
        {k1p sky130_fd_pr__pfet_01v8 0.42 1 1 l_outn {set vdd}}
        {m9 sky130_fd_pr__pfet_01v8 0.42 0.15 1 clock {left precharge}}
        {m7 sky130_fd_pr__pfet_01v8 0.42 0.15 1 clock {l_outn precharge}}
        {m5 sky130_fd_pr__pfet_01v8 1 0.15 1 l_outp {vdd l_outn}}
        {m11 sky130_fd_pr__pfet_01v8 0.42 10 1 vss {precharge vdd}}
        {m6 sky130_fd_pr__pfet_01v8 1 0.15 1 l_outn {l_outp vdd}}
        {m8 sky130_fd_pr__pfet_01v8 0.42 0.15 1 clock {precharge l_outp}}
        {m10 sky130_fd_pr__pfet_01v8 0.42 0.15 1 clock {precharge right}}
        {k2p sky130_fd_pr__pfet_01v8 0.42 1 1 l_outp {vdd reset}}
        {k4pa sky130_fd_pr__pfet_01v8 1 0.15 1 reset {vdd reset_n}}
        {k4pb sky130_fd_pr__pfet_01v8 1 0.15 1 l_outn {reset_n vdd}}
        {l1pa sky130_fd_pr__pfet_01v8 0.84 0.15 1 set_n {hold vdd}}
        {l1pb sky130_fd_pr__pfet_01v8 0.84 0.15 1 hold_b {vdd hold}}
        {l2pa sky130_fd_pr__pfet_01v8 0.84 0.15 1 reset_n {hold_b vdd}}
        {l2pb sky130_fd_pr__pfet_01v8 0.84 0.15 1 hold {vdd hold_b}}
        {d1p sky130_fd_pr__pfet_01v8 1.68 0.15 1 hold_b {dec vdd}}
        {d2p sky130_fd_pr__pfet_01v8 1.68 0.15 1 hold {dummy vdd}}
        {g1pa sky130_fd_pr__pfet_01v8 1 0.15 1 hold {gate_b vdd}}
        {g1pb sky130_fd_pr__pfet_01v8 1 0.15 1 ready_in {vdd gate_b}}
        {g1pc sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 por_in {gate_b vdd}}
        {g2p sky130_fd_pr__pfet_01v8 2 0.15 1 gate_b {bo_n vdd}}
        {r1p sky130_fd_pr__pfet_01v8 1 0.15 1 ready {ready_b vdd}}
        {r2p sky130_fd_pr__pfet_01v8 1 0.15 1 ready_b {ready_in stack6}}
        {p1p sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 por_n {por_b vdd}}
        {p2p sky130_fd_pr__pfet_01v8 1 0.15 1 por_b {por_in vdd}}
        {s1p sky130_fd_pr__pfet_01v8 1 0.15 1 strobe {strobe_b vdd}}
        {s2p sky130_fd_pr__pfet_01v8 2 0.15 1 strobe_b {clock vdd}}
    }
    set gap 0.6
    set yn 96.5
    set yp 114.6
    # both rows mirror about one axis: the centres of mt and m11
    set ax [dict get [apply $row $lx $yn $gap lng lns $nrow 0] mt]
    set px [expr {$lx + $ax - [dict get [apply $row $lx $yp $gap lpg lps $prow 0] m11]}]
    set nc [apply $row $lx $yn $gap lng lns $nrow 1]
    set pc [apply $row $px $yp $gap lpg lps $prow 1]
    set pend [expr {[dict get $pc s2p] + 1.0}]
    apply $tap p [expr {$lx - 0.7}] [expr {[dict get $nc s2n] + 0.8}] $yn lns vss [expr {$lx - 0.35}]
    apply $rect nwell [expr {$px - 1.2}] [expr {$yp - 1.4}] [expr {$pend + 0.4}] [expr {$yp + 2.5}]
    apply $tap n [expr {$px - 0.7}] [expr {$pend - 0.2}] $yp lps vdd [expr {$px - 0.35}]

    # latch channels: below and above each row, tracks packed by hand
    apply $chan lns [expr {$yn - 1.3}] -0.6 {
        vss {set ltail l_outp reset_n dec and2 bo_n por_in} {stack3 l_outn clock}
        {left right hold ready_b} {set_n reset hold_b gate_b ready_in strobe_b}
        {stack4 stack1 stack2 dummy por_b} {and1 and3}
    }
    # clock only a pad under l_inp and l_inn; vss tracks shield them from the rest
    # latch outputs on neighbouring tracks between two shields, so both see the same load
    apply $chan lng 101.5 0.6 {
        clock l_inp l_inn vss_s l_outn l_outp vss_t {set hold_b ready_in por_n}
        {reset reset_n por_in strobe_b} {set_n hold gate_b ready_b} {ready strobe} por_b
    }
    apply $chan lps [expr {$yp - 1.6}] -0.6 {
        vdd l_outn l_outp vdd_s {set_n reset hold dummy ready_in strobe_b}
        {set right reset_n hold_b gate_b por_in} {left dec bo_n por_b clock} {precharge ready_b stack6}
    }
    apply $chan lpg [expr {$yp + 3.0}] 0.6 {
        vss l_outp l_outn vss_t {reset_n gate_b por_b} {set set_n hold ready strobe}
        {hold_b ready_in por_in por_n} {reset ready_b strobe_b} clock
    }
    set shields {{lng vss_s 52.0 70.0} {lng vss_t 52.0 70.0} {lps vdd_s 46.4 76.0} {lpg vss 46.5 76.0} {lpg vss_t 46.5 76.0}}

    # preamp outputs to the latch inputs, one riser each: outp to inp, outn to inn
    apply $riser 44.8 {ps outn} {lng l_inn}
    apply $riser 45.6 {ps outp} {lng l_inp}

    apply $riser 46.4 {rail vdd} {lps vdd} {lps vdd_s}
    apply $riser 52.0 {rail vss} {lns vss} {lng vss_s}
    apply $riser 52.9 {lng set} {lns set} {lpg set} {lps set}
    apply $riser 54.9 {lns left} {lps left}
    apply $riser 56.6 {lng l_outn} {lns l_outn} {lpg l_outn} {lps l_outn}
    # the tail's clock comes up from below, clear of the inputs
    apply $riser 61.1 {lns clock} {lng clock}
    apply $riser 61.1 {lng vss_s} {lng vss_t} {lpg vss} {lpg vss_t}
    apply $riser 62.5 {lng set_n} {lns set_n} {lpg set_n} {lps set_n}
    apply $riser 65.6 {lng l_outp} {lns l_outp} {lpg l_outp} {lps l_outp}
    apply $riser 67.3 {lns right} {lps right}
    apply $riser 70.0 {lng reset} {lns reset} {lpg reset} {lps reset}
    apply $riser 73.3 {lng reset_n} {lns reset_n} {lpg reset_n} {lps reset_n}
    apply $riser 76.5 {lng hold_b} {lns hold_b} {lpg hold_b} {lps hold_b}
    apply $riser 77.4 {lng hold} {lns hold} {lpg hold} {lps hold}
    apply $riser 78.3 {lns dec} {lps dec} {top dec}
    apply $riser 79.6 {lns dummy} {lps dummy}
    apply $riser 83.0 {lng gate_b} {lns gate_b} {lpg gate_b} {lps gate_b} {wps gate_b}
    apply $riser 85.0 {lng ready_in} {lns ready_in} {lpg ready_in} {lps ready_in} {dns ready_in}
    apply $riser 85.9 {lns bo_n} {lps bo_n} {top bo_n}
    apply $riser 86.9 {lng ready} {lpg ready} {dng ready} {dpg ready} {top ready}
    apply $riser 87.8 {lng por_in} {lns por_in} {lpg por_in} {lps por_in}
    apply $riser 88.7 {lng ready_b} {lns ready_b} {lpg ready_b} {lps ready_b}
    apply $riser 89.8 {lng por_n} {lpg por_n} {top por_n}
    apply $riser 90.7 {lng por_b} {lns por_b} {lpg por_b} {lps por_b}
    apply $riser 92.7 {lng strobe} {lpg strobe} {top strobe}
    apply $riser 93.6 {lng strobe_b} {lns strobe_b} {lpg strobe_b} {lps strobe_b} {wng strobe_b} {wpg strobe_b}
    apply $riser 94.4 {lns clock} {lps clock} {lpg clock}
    apply $riser 98.8 {rail vdd} {lps vdd} {wps vdd}
    apply $riser 99.6 {rail vss} {lns vss} {wns vss}


    # strobe watchdog below the latch, its timing capacitor under it
    set wyn 75.9
    set wyp 84.5
    set wrow {
        {w5 sky130_fd_pr__nfet_01v8_lvt 0.42 8 1 bias {vss watch}}
        {w6n sky130_fd_pr__nfet_01v8 0.42 1 1 watch {vss dead}}
        {w7n sky130_fd_pr__nfet_01v8 0.42 0.15 1 dead {vss alive}}
        {g1nd sky130_fd_pr__nfet_01v8 1.26 0.15 1 alive {vss and3}}
        {w3na sky130_fd_pr__nfet_01v8 0.84 0.15 1 strobe_copy {recharge_b stack5}}
        {w3nb sky130_fd_pr__nfet_01v8 0.84 0.15 1 strobe_late_b {stack5 vss}}
        {w8 sky130_fd_pr__nfet_01v8 3 2 1 strobe_late_b {vss vss}}
        {w2n sky130_fd_pr__nfet_01v8 0.42 4 1 strobe_copy {strobe_late_b vss}}
        {w1n sky130_fd_pr__nfet_01v8 0.42 0.15 1 strobe_b {strobe_copy vss}}
    }
    set wprow {
        {w6p sky130_fd_pr__pfet_01v8 1 1 1 watch {vdd dead}}
        {w7p sky130_fd_pr__pfet_01v8 1 0.15 1 dead {vdd alive}}
        {g1pd sky130_fd_pr__pfet_01v8 1 0.15 1 alive {vdd gate_b}}
        {w4 sky130_fd_pr__pfet_01v8 4 0.35 1 recharge_b {watch vdd}}
        {w3pa sky130_fd_pr__pfet_01v8 0.42 0.15 1 strobe_copy {vdd recharge_b}}
        {w3pb sky130_fd_pr__pfet_01v8 0.42 0.15 1 strobe_late_b {recharge_b vdd}}
        {w2p sky130_fd_pr__pfet_01v8 0.42 0.15 1 strobe_copy {strobe_late_b vdd}}
        {w1p sky130_fd_pr__pfet_01v8 1 0.15 1 strobe_b {strobe_copy vdd}}
    }
    set wx 67.0
    set wpx 80.5
    apply $row $wx $wyn $gap wng wns $wrow 1
    set wpc [apply $row $wpx $wyp $gap wpg wps $wprow 1]
    set wpend [expr {[dict get $wpc w1p] + 1.0}]
    apply $tap p [expr {$wx - 0.7}] 93.6 $wyn wns vss [expr {$wx - 0.35}]
    apply $rect nwell [expr {$wpx - 1.2}] [expr {$wyp - 1.4}] [expr {$wpend + 0.4}] [expr {$wyp + 4.5}]
    apply $tap n [expr {$wpx - 0.7}] [expr {$wpend - 0.2}] $wyp wps vdd [expr {$wpx - 0.35}]
    apply $chan wns [expr {$wyn - 1.3}] -0.6 {vss {watch alive recharge_b strobe_copy} {dead and3 strobe_late_b} stack5}
    apply $chan wng [expr {$wyn + 4.0}] 0.6 {{bias dead strobe_copy strobe_b} {watch alive strobe_late_b}}
    apply $chan wps [expr {$wyp - 1.6}] -0.6 {vdd {watch strobe_copy} {dead gate_b strobe_late_b} {alive recharge_b}}
    apply $chan wpg [expr {$wyp + 5.0}] 0.6 {{watch recharge_b strobe_b} {dead strobe_late_b} {alive strobe_copy}}
    apply $riser 66.0 {bb bias} {wng bias}
    apply $riser 76.4 {wns watch} {wng watch} {wps watch} {wpg watch}
    apply $riser 77.2 {wns dead} {wng dead} {wps dead} {wpg dead}
    apply $riser 78.0 {wns alive} {wng alive} {wps alive} {wpg alive}
    apply $riser 80.9 {wns and3} {lns and3}
    apply $riser 84.3 {wns recharge_b} {wps recharge_b} {wpg recharge_b}
    apply $riser 86.6 {wns strobe_late_b} {wng strobe_late_b} {wps strobe_late_b} {wpg strobe_late_b}
    apply $riser 88.0 {wns strobe_copy} {wng strobe_copy} {wps strobe_copy} {wpg strobe_copy}

    # timing capacitor: top plate up to the watch riser in met4, bottom plate to the vss riser
    set mx 84.0; set my 60.0
    apply $place cw sky130_fd_pr__cap_mim_m3_1 $mx $my w 16.5 l 16.5
    apply $rect metal4 76.15 [expr {$my + 8.0}] 76.65 71.25
    apply $v3 76.4 71.0
    apply $rect metal3 76.2 70.75 76.6 [expr {$wyn - 1.7}]
    apply $rect metal3 [expr {$mx + 9.0}] [expr {$my - 3.0}] 99.8 [expr {$my + 3.0}]

    # clock-loss detector above the latch; its clock comes straight down from the north edge,
    # its bias up a riser of its own from the foot of the bias resistor
    set dyn 126.4
    set dyp 135.6
    set dnrow {
        {ca2 sky130_fd_pr__nfet_01v8_lvt 1.55 2 1 bias {vss low_timer}}
        {ca3 sky130_fd_pr__nfet_01v8 1.3 2 1 low_timer {vss vss}}
        {cb3 sky130_fd_pr__nfet_01v8 1.3 2 1 high_timer {vss vss}}
        {cb2 sky130_fd_pr__nfet_01v8_lvt 1.55 2 1 bias {high_timer vss}}
        {ct1na sky130_fd_pr__nfet_01v8 1 0.15 1 low_timer {stack1 stopped}}
        {ct1nb sky130_fd_pr__nfet_01v8 1 0.15 1 high_timer {vss stack1}}
        {cl1na sky130_fd_pr__nfet_01v8 0.42 0.15 1 stopped {lost_b vss}}
        {cl1nb sky130_fd_pr__nfet_01v8 0.42 0.15 1 lost {lost_b stack2}}
        {cl1nc sky130_fd_pr__nfet_01v8 0.42 0.15 1 ready_late {stack2 vss}}
        {cl2n sky130_fd_pr__nfet_01v8 0.84 0.15 1 lost_b {vss lost}}
        {r3n sky130_fd_pr__nfet_01v8 0.42 0.15 1 lost {vss ready_in}}
        {cr2n sky130_fd_pr__nfet_01v8 0.42 1 1 ready_b {ready_late vss}}
        {cr1n sky130_fd_pr__nfet_01v8 0.42 0.15 1 ready {vss ready_b}}
        {ci2n sky130_fd_pr__nfet_01v8 0.42 0.15 1 clk_b {clk_copy vss}}
        {ci1n sky130_fd_pr__nfet_01v8 0.42 0.15 1 clk {vss clk_b}}
    }
    set dprow {
        {ct1pa sky130_fd_pr__pfet_01v8 0.42 1 1 low_timer {vdd stopped}}
        {ct1pb sky130_fd_pr__pfet_01v8 0.42 1 1 high_timer {stopped vdd}}
        {cl1pa sky130_fd_pr__pfet_01v8 1 0.15 1 stopped {vdd stack3}}
        {cl1pb sky130_fd_pr__pfet_01v8 1 0.15 1 lost {stack3 lost_b}}
        {cl1pc sky130_fd_pr__pfet_01v8 1 0.15 1 ready_late {lost_b stack3}}
        {cl2p sky130_fd_pr__pfet_01v8 1.68 0.15 1 lost_b {lost vdd}}
        {r3p sky130_fd_pr__pfet_01v8 1 0.15 1 lost {vdd stack6}}
        {cr2p sky130_fd_pr__pfet_01v8 0.42 0.15 1 ready_b {vdd ready_late}}
        {cr1p sky130_fd_pr__pfet_01v8 0.42 1 1 ready {ready_b vdd}}
        {ca1 sky130_fd_pr__pfet_01v8 0.42 0.35 1 clk_b {vdd low_timer}}
        {cb1 sky130_fd_pr__pfet_01v8 0.42 0.35 1 clk_copy {high_timer vdd}}
        {ci2p sky130_fd_pr__pfet_01v8 1 0.15 1 clk_b {vdd clk_copy}}
        {ci1p sky130_fd_pr__pfet_01v8 1 0.15 1 clk {clk_b vdd}}
    }
    set dnx 49.2
    set dpx 57.0
    set dnc [apply $row $dnx $dyn $gap dng dns $dnrow 1]
    set dpc [apply $row $dpx $dyp $gap dpg dps $dprow 1]
    set dpend [expr {[dict get $dpc ci1p] + 1.0}]
    apply $tap p [expr {$dnx - 0.7}] [expr {[dict get $dnc ci1n] + 0.8}] $dyn dns vss [expr {$dnx - 0.35}]
    apply $rect nwell [expr {$dpx - 1.2}] [expr {$dyp - 1.4}] [expr {$dpend + 0.4}] [expr {$dyp + 2.5}]
    apply $tap n [expr {$dpx - 0.7}] [expr {$dpend - 0.2}] $dyp dps vdd [expr {$dpx - 0.35}]
    # the recharge pfets sit beside the clock stage, so its outputs stay short
    apply $chan dns [expr {$dyn - 1.3}] -0.6 {
        vss {low_timer high_timer stack1 lost_b ready_late clk_copy clk_b} {stopped stack2 lost ready_in} ready_b
    }
    apply $chan dng [expr {$dyn + 2.6}] 0.6 {{bias stopped lost ready_b ready} {low_timer lost_b clk_b clk} {high_timer ready_late}}
    apply $chan dps [expr {$dyp - 1.6}] -0.6 {
        vdd {low_timer clk_copy clk_b} {stopped lost} high_timer {stack3 stack6} {lost_b ready_late ready_b}
    }
    apply $chan dpg [expr {$dyp + 3.0}] 0.6 {{low_timer high_timer stopped ready_late ready} {lost clk_b} {lost_b ready_b clk_copy clk}}
    apply $riser 47.2 {lpg vss} {dns vss}
    apply $riser 48.0 {bb bias} {dng bias}
    apply $riser 54.4 {rail vdd} {dps vdd}
    apply $riser 56.0 {dns low_timer} {dng low_timer} {dps low_timer} {dpg low_timer}
    apply $riser 59.6 {dns high_timer} {dng high_timer} {dps high_timer} {dpg high_timer}
    apply $riser 63.2 {dns stopped} {dng stopped} {dps stopped} {dpg stopped}
    apply $riser 65.0 {dns lost_b} {dng lost_b} {dps lost_b} {dpg lost_b}
    apply $riser 68.0 {dns ready_late} {dng ready_late} {dps ready_late} {dpg ready_late}
    apply $riser 69.6 {dns lost} {dng lost} {dps lost} {dpg lost} {top lost}
    apply $riser 71.0 {dns ready_b} {dng ready_b} {dps ready_b} {dpg ready_b}
    apply $riser 74.4 {dns clk_copy} {dps clk_copy} {dpg clk_copy}
    apply $riser 75.8 {dns clk_b} {dng clk_b} {dps clk_b} {dpg clk_b}
    apply $riser 77.2 {top clk} {dpg clk} {dng clk}
    # the latch's ready gate: its series pfet sits in the detector's row
    apply $riser 91.7 {lps stack6} {dps stack6}

    # stubs, tracks, risers
    array set lo {}; array set hi {}
    set ext {{key x} {
        upvar 1 lo lo hi hi
        if {![info exists lo($key)] || $x < $lo($key)} {set lo($key) $x}
        if {![info exists hi($key)] || $x > $hi($key)} {set hi($key) $x}
    }}
    foreach p $pins {
        lassign $p c n x y
        if {![info exists tracks($c,$n)]} {error "no track $c $n"}
        set ty $tracks($c,$n)
        apply $rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        apply $v1 $x $ty
        apply $ext $c,$n $x
    }
    set labels {}
    foreach r $risers {
        lassign $r x items
        set ys {}
        foreach it $items {
            lassign $it c n
            if {$c eq "top"} {
                lappend ys $H
                if {$n ne ""} {lappend labels [list $n metal3 [expr {$x - 0.2}] [expr {$H - 0.4}] [expr {$x + 0.2}] $H]}
            } elseif {$c eq "rail"} {
                set y [expr {$n eq "vdd" ? $H - $rail/2.0 : $rail/2.0}]
                lappend ys $y
                apply $rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
                lappend vias [list via1 $x $y 0.13]
                apply $v2 $x $y
            } else {
                set y $tracks($c,$n)
                lappend ys $y
                apply $v2 $x $y
                apply $ext $c,$n $x
            }
        }
        set y1 [expr {min([tcl::mathfunc::min {*}$ys] + 0.0, $H) - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$y2 > $H} {set y2 $H}
        apply $rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
    foreach sh $shields {
        lassign $sh c n x1 x2
        apply $ext $c,$n $x1
        apply $ext $c,$n $x2
    }
    # vdac leaves at the west edge
    apply $ext pg,vdac 0.22
    set spans {}
    foreach key [lsort [array names lo]] {
        set ty $tracks($key)
        lappend spans [list $key $ty $lo($key) $hi($key)]
        apply $rect metal2 [expr {$lo($key) - 0.22}] [expr {$ty - 0.15}] [expr {$hi($key) + 0.22}] [expr {$ty + 0.15}]
    }
    # two nets on one track must not meet
    foreach a $spans {
        foreach b $spans {
            lassign $a ka ya la ha; lassign $b kb yb lb hb
            if {$ka < $kb && abs($ya - $yb) < 0.45 && $la < $hb + 0.6 && $lb < $ha + 0.6} {
                error "tracks $ka and $kb meet"
            }
        }
    }
    foreach v $vias {
        lassign $v t x y h
        apply $rect $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    # rails
    apply $rect metal1 0 0 $W $rail
    apply $rect metal1 0 [expr {$H - $rail}] $W $H
    lappend labels [list vss metal1 0 0 1 $rail] [list vdd metal1 0 [expr {$H - $rail}] 1 $H]
    lappend labels [list vdac metal2 0 [expr {$tracks(pg,vdac) - 0.15}] 0.4 [expr {$tracks(pg,vdac) + 0.15}]]
    foreach l $labels {
        lassign $l n layer x1 y1 x2 y2
        box {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
        label $n c $layer
        port make
    }
    select top cell
}

proc draw_core {} {
    set rect {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set place {{def x y} {
        box 0 0 0 0
        getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }}
    set port {{name layer x1 y1 x2 y2} {
        upvar 1 rect rect
        apply $rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }}

    draw_core_dac
    draw_core_cmp
    cellname create core
    load core
    set H 164.4

    # dac region west, comparator region east
    set xc 117.5
    apply $place core_dac 0 0
    apply $place core_cmp $xc 0

    # vss along the bottom rails
    apply $rect metal1 112.5 0 $xc 2
    # vdd from the dac rail up the gap to the comparator rail
    apply $rect metal1 112.5 108.5 117.0 110.5
    apply $rect metal1 115.0 108.5 117.0 $H
    apply $rect metal1 115.0 [expr {$H - 2.4}] $xc $H
    # vdac in the gap, met2, from the dac's east edge to the comparator's west edge
    apply $rect metal2 112.5 55.0 114.6 55.4
    apply $rect metal2 114.0 55.0 114.6 109.85
    apply $rect metal2 114.0 109.55 [expr {$xc + 0.3}] 109.85

    # second vdiv hold unit above the dac region, top plate from the vdiv riser in met4
    set mx 88.0; set my 137.0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdiv2 w 29 l 29
    select cell cdiv2
    set def [instance list celldef cdiv2]
    delete
    apply $place $def $mx $my
    set xv [expr {$xc + 2.0}]
    apply $rect metal3 [expr {$xv - 0.25}] 157.75 [expr {$xv + 0.25}] 158.25
    apply $rect via3 [expr {$xv - 0.16}] 157.84 [expr {$xv + 0.16}] 158.16
    apply $rect metal4 [expr {$mx - 0.3}] 157.7 [expr {$xv + 0.25}] 158.3
    apply $rect metal4 [expr {$mx - 0.3}] $my [expr {$mx + 0.3}] 158.3
    # bottom plate to the vss shield west of the vdiv riser
    apply $rect metal3 [expr {$mx + 15.3}] [expr {$my - 3.0}] [expr {$xc + 1.2}] [expr {$my + 3.0}]

    # ports: the dac's north pins run up to the top edge in met2
    apply $rect metal2 1.52 110.0 1.78 $H
    apply $rect metal2 5.58 110.0 5.84 $H
    apply $rect metal2 11.25 110.0 11.55 $H
    apply $port fast metal2 1.52 [expr {$H - 0.4}] 1.78 $H
    apply $port stream metal2 5.58 [expr {$H - 0.4}] 5.84 $H
    apply $port vref metal2 11.25 [expr {$H - 0.4}] 11.55 $H
    foreach {name x} {vdiv 2.0 lost 69.6 clk 77.2 dec 78.3 bo_n 85.9 ready 86.9 por_n 89.8 strobe 92.7} {
        set x [expr {$xc + $x}]
        apply $port $name metal3 [expr {$x - 0.2}] [expr {$H - 0.4}] [expr {$x + 0.2}] $H
    }
    apply $port vdac metal2 114.0 60.0 114.6 61.0
    apply $port vdd metal1 115.0 130.0 117.0 131.0
    apply $port vss metal1 113.0 0 116.0 2
    select top cell
}


draw_core
select top cell
expand
# gds before any drc or second write: a later cif pass drops the resistor implant
gds write build/layout/core.gds
quit -noprompt
