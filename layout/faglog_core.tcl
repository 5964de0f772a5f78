# ----------------------------------------------------------------------------
# faglog_core.tcl  Magic layout of the filter core
# ----------------------------------------------------------------------------
# Run from the project root: make layout. Writes build/layout/faglog_core.gds.

drc off
snap internal
cellname rename (UNNAMED) faglog_core
set outdir build/layout
file mkdir $outdir

# ------------------------------------------------------------ painting in um

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# square vias of the least drawn size, centred on x y
array set VIA {via1 0.13 via2 0.14 via3 0.16 via4 0.59}

proc via {layer x y} {
    global VIA
    set h $VIA($layer)
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal 1 from ybot up to a via onto the metal 2 track at yt
proc riser {x ybot yt} {
    rect m1 [expr {$x - 0.115}] $ybot [expr {$x + 0.115}] [expr {$yt + 0.19}]
    rect m1 [expr {$x - 0.16}] [expr {$yt - 0.19}] [expr {$x + 0.16}] [expr {$yt + 0.19}]
    via via1 $x $yt
}

# ------------------------------------------------------------ unit device
# Classes: n nfet_01v8, p pfet_01v8, v nfet_05v0_nvt. The gap between units
# holds a body tap stripe, because a tap only under the row leaves the top of
# a tall unit more than 15 um from a tap (latch-up rules LU.2 and LU.3).
array set SD  {n 0.53 p 0.53 v 0.70}
array set CC  {n 0.265 p 0.265 v 0.335}
array set GAP {n 1.10 p 1.10 v 1.30}
array set DIFF  {n ndiff p pdiff v mvndiff}
array set DIFFC {n ndiffc p pdiffc v mvndiffc}
array set TAP   {n psd p nsd v mvpsd}
array set TAPC  {n psc p nsc v mvpsc}

proc unit_width {cls L} {
    global SD
    return [expr {2 * $SD($cls) + $L}]
}

# returns the x of the source, gate and drain risers
proc unit {cls x y0 W L} {
    global SD CC DIFF DIFFC
    set sd $SD($cls)
    set cc $CC($cls)
    set xr [expr {$x + 2 * $sd + $L}]
    rect $DIFF($cls) $x $y0 $xr [expr {$y0 + $W}]
    # gate and its contact above the diffusion
    rect poly [expr {$x + $sd}] [expr {$y0 - 0.13}] [expr {$x + $sd + $L}] [expr {$y0 + $W + 0.60}]
    if {$cls eq "v"} {
        rect mvnnfet [expr {$x + $sd}] $y0 [expr {$x + $sd + $L}] [expr {$y0 + $W}]
    }
    set gy1 [expr {$y0 + $W + 0.25}]
    set gy2 [expr {$y0 + $W + 0.42}]
    rect polycont [expr {$x + $sd + 0.07}] $gy1 [expr {$x + $sd + $L - 0.07}] $gy2
    rect li [expr {$x + $sd + 0.07}] [expr {$gy1 - 0.08}] [expr {$x + $sd + $L - 0.07}] [expr {$gy2 + 0.08}]
    set xg [expr {$x + $sd + $L / 2.0}]
    rect viali [expr {$xg - 0.085}] $gy1 [expr {$xg + 0.085}] $gy2
    rect m1 [expr {$xg - 0.16}] [expr {$gy1 - 0.06}] [expr {$xg + 0.16}] [expr {$gy2 + 0.06}]
    # source and drain contact columns
    set xs [expr {$x + $cc}]
    set xd [expr {$xr - $cc}]
    foreach xc [list $xs $xd] {
        rect $DIFFC($cls) [expr {$xc - 0.085}] [expr {$y0 + 0.10}] [expr {$xc + 0.085}] [expr {$y0 + $W - 0.10}]
        rect li [expr {$xc - 0.085}] [expr {$y0 + 0.02}] [expr {$xc + 0.085}] [expr {$y0 + $W - 0.02}]
        rect viali [expr {$xc - 0.085}] [expr {$y0 + 0.10}] [expr {$xc + 0.085}] [expr {$y0 + $W - 0.10}]
    }
    return [list $xs $xg $xd]
}

# ------------------------------------------------------------ rows
# A unit is {W L S G D}. Dummies have every terminal on the body net, so
# that LVS drops them as shorted devices.

proc pair {ua ub m} {
    set out {}
    if {$m == 1} { return [list $ua $ub] }
    for {set i 0} {$i < $m / 2} {incr i} {
        lappend out $ua $ub $ub $ua
    }
    return $out
}

proc dummy {W L body} { return [list [list $W $L $body $body $body]] }

# %h stands for the half, a or b
proc ab {W L S G D} {
    set a [list $W $L [string map {%h a} $S] [string map {%h a} $G] [string map {%h a} $D]]
    set b [list $W $L [string map {%h b} $S] [string map {%h b} $G] [string map {%h b} $D]]
    return [list $a $b]
}

proc pairs {W L S G D m} {
    lassign [ab $W $L $S $G $D] ua ub
    return [pair $ua $ub $m]
}

# Units of one size between two dummies. Each spec is {S G D m} for a
# device of both halves, or {S G D m shared} for one device of the core.
proc group {W L body args} {
    set out [dummy $W $L $body]
    foreach spec $args {
        lassign $spec S G D m shared
        if {$shared eq ""} {
            set out [concat $out [pairs $W $L $S $G $D $m]]
        } else {
            for {set i 0} {$i < $m} {incr i} { lappend out [list $W $L $S $G $D] }
        }
    }
    return [concat $out [dummy $W $L $body]]
}

# rows from the bottom, each {class body units}
set ROWS {}

# translinear units, nfet_01v8 16/4: compressor, expander
lappend ROWS [list n vss [group 16 4 vss {lref l%h in%h 16}]]
lappend ROWS [list n vss [group 16 4 vss {lref g3%h out%h 20}]]

# input coupling, node diodes, reference unit
lappend ROWS [list n vss [group 16 4 vss \
    {c1%h l%h n1in%hk 4} {c1%h g1%h g1%h 2} {c2%h g2%h g2%h 2} {c3%h g3%h g3%h 2} \
    {ptr vrr pt 2 shared}]]

# couplings; reference follower R2
lappend ROWS [list n vss [concat \
    [group 16 4 vss {c1%h g2%h n12%hk 2} {c2%h g1%h n21%hk 2} {c2%h g3%h n23%hk 2} {c3%h g2%h n32%hk 2}] \
    [group 20 0.5 vss {vss vrs lref 1 shared}]]]

# coefficient sinks, nfet_01v8 12/20
lappend ROWS [list n vss [group 12 20 vss {vss nc sc_s1%h 4} {vss nc sc_s2%h 2}]]
lappend ROWS [list n vss [group 12 20 vss {vss nc sc_s3%h 4} {vss nc sc_st 2 shared}]]

# lag-compensation loss at node 2, three sinks in series
lappend ROWS [list n vss [group 12 20 vss {sl1%h nc c2%h 2} {sl2%h nc sl1%h 2} {vss nc sl2%h 2}]]

# sign-inversion mirror sinks 12/12, sink cascodes 12/1.25
lappend ROWS [list n vss [concat \
    [group 12 12 vss {vss b12%h sc_nc12%h 2} {vss b12%h sc_nd12%h 2} \
                     {vss b23%h sc_nc23%h 2} {vss b23%h sc_nd23%h 2}] \
    [group 12 1.25 vss {sc_s1%h nc c1%h 4} {sc_s2%h nc c2%h 2} {sc_s3%h nc c3%h 4} \
                       {sc_st nc ptr 2 shared}]]]

# mirror self-cascode uppers 48/3
lappend ROWS [list n vss [group 48 3 vss \
    {sc_nc12%h b12%h b12%h 2} {sc_nd12%h b12%h c1%h 2} {sc_nc23%h b23%h b23%h 2} {sc_nd23%h b23%h c2%h 2}]]

# native cascodes nfet_05v0_nvt 10/0.9, gated by the half's pin, A B then B A
lassign [ab 10 0.9 n1in%hk in%h vdd] k1a k1b
lassign [ab 10 0.9 n21%hk in%h vdd] k2a k2b
lassign [ab 10 0.9 n32%hk in%h vdd] k3a k3b
lassign [ab 10 0.9 n12%hk in%h a12%h] k4a k4b
lassign [ab 10 0.9 n23%hk in%h a23%h] k5a k5b
lappend ROWS [list v vss [concat \
    [dummy 10 0.9 vss] \
    [list $k1a $k1b $k2b $k2a $k3a $k3b $k4b $k4a $k5a $k5b] \
    [dummy 10 0.9 vss]]]

# tuning sources pfet_01v8 24/20, their cascodes 24/1
lappend ROWS [list p vdd [group 24 20 vdd {vdd pt p1%hx 2} {vdd pt p2%hx 2}]]
lappend ROWS [list p vdd [concat \
    [group 24 20 vdd {vdd pt p3%hx 2} {vdd pt ptx 2 shared}] \
    [group 24 1 vdd {p1%hx pt g1%h 2} {p2%hx pt g2%h 2} {p3%hx pt g3%h 2} {ptx pt pt 2 shared}]]]

# sign-inversion mirrors pfet_01v8 10/10 under 10/0.62
lappend ROWS [list p vdd [concat \
    [group 10 10 vdd {vdd a12%h pa12%hx 2} {vdd a12%h pb12%hx 4} {vdd a23%h pa23%hx 2} {vdd a23%h pb23%hx 4}] \
    [group 10 0.62 vdd {pa12%hx a12%h a12%h 2} {pb12%hx a12%h b12%h 4} \
                       {pa23%hx a23%h a23%h 2} {pb23%hx a23%h b23%h 4}]]]

# ------------------------------------------------------------ capacitor array
# Columns 1 to 8 each hold an upper and a lower segment of 10 units. A
# node's segments sit at (c, upper) and (9 - c, lower), point-symmetric
# about the centre, so that the A and B capacitors of a node share one
# centroid. c2 of each half is C2L and C2R in parallel, four segments.
set CAP_UPPER {c2a c2b c1a c3a c3b c1b c2a c2b}
set CAP_LOWER {c2b c2a c1b c3b c3a c1a c2b c2a}
set CAP_NETS  {c1a c1b c2a c2b c3a c3b}
set CU      28.35   ;# unit side
set CP      30.35   ;# unit pitch
set NROW    20      ;# active rows
set NLOW    10      ;# rows of the lower segment

# ------------------------------------------------------------ pass 1: place
set X0 0.0
set Y0 0.0
set TRACK 0.8       ;# metal 2 track pitch, signal and shield alternating
set rowx {}         ;# per row: list of unit left x
set rowright {}
set rownets {}
set netrows [dict create]
set xmax 0.0
set ri 0
foreach row $ROWS {
    lassign $row cls body units
    set x [expr {$X0 + 0.3 + $GAP($cls)}]
    set xs {}
    set nets [list $body]
    foreach u $units {
        lassign $u W L S G D
        lappend xs $x
        set x [expr {$x + [unit_width $cls $L] + $GAP($cls)}]
        foreach n [list $S $G $D] { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    }
    set right [expr {$x + 1.0}]
    lappend rowx $xs
    lappend rowright $right
    lappend rownets $nets
    foreach n $nets { dict lappend netrows $n $ri }
    if {$right > $xmax} { set xmax $right }
    incr ri
}

# trunks for ports and for nets that leave their row
set PORTS {vdd vss ina inb la lb outa outb lref vrs nc vrr}
set trunknets {}
foreach n [concat $PORTS $CAP_NETS [dict keys $netrows]] {
    if {[lsearch -exact $trunknets $n] >= 0} { continue }
    if {[lsearch -exact $PORTS $n] >= 0 || [lsearch -exact $CAP_NETS $n] >= 0 \
            || [llength [lsort -unique [dict get $netrows $n]]] > 1} {
        lappend trunknets $n
    }
}
# vss last, beside the bottom-plate sheet
set trunknets [concat [lsearch -all -inline -not -exact $trunknets vss] vss]
set XT0 [expr {$xmax + 2.0}]
set TP 2.0          ;# trunk pitch, a shield between trunks
set trunkx [dict create]
set k 0
foreach n $trunknets {
    dict set trunkx $n [expr {$XT0 + 0.3 + $k * $TP}]
    incr k
}
set XT1 [expr {$XT0 + 0.3 + ($k - 1) * $TP + 0.3}]
set xv [dict get $trunkx vss]
# trunk spans
set tspan [dict create]
proc tgrow {n y} {
    global tspan
    if {![dict exists $tspan $n]} { dict set tspan $n [list $y $y]; return }
    lassign [dict get $tspan $n] lo hi
    if {$y < $lo} { set lo $y }
    if {$y > $hi} { set hi $y }
    dict set tspan $n [list $lo $hi]
}

# ------------------------------------------------------------ pass 2: draw rows
set y [expr {$Y0 + 1.2}]    ;# diffusion bottom of the first row
set ri 0
foreach row $ROWS {
    lassign $row cls body units
    set xs [lindex $rowx $ri]
    set right [lindex $rowright $ri]
    set nets [lindex $rownets $ri]
    set left [expr {$X0}]
    set maxW 0
    foreach u $units { if {[lindex $u 0] > $maxW} { set maxW [lindex $u 0] } }
    set y0 $y
    # tap strip and rail
    rect $TAP($cls) $left [expr {$y0 - 1.1}] $right [expr {$y0 - 0.6}]
    rect $TAPC($cls) [expr {$left + 0.2}] [expr {$y0 - 0.935}] [expr {$right - 0.2}] [expr {$y0 - 0.765}]
    rect li [expr {$left + 0.12}] [expr {$y0 - 0.935}] [expr {$right - 0.12}] [expr {$y0 - 0.765}]
    rect viali [expr {$left + 0.2}] [expr {$y0 - 0.935}] [expr {$right - 0.2}] [expr {$y0 - 0.765}]
    rect m1 [expr {$left + 0.14}] [expr {$y0 - 0.995}] [expr {$right - 0.14}] [expr {$y0 - 0.705}]
    if {$cls eq "p"} {
        rect nwell [expr {$left - 0.4}] [expr {$y0 - 1.4}] [expr {$right + 0.4}] [expr {$y0 + $maxW + 0.8}]
    }
    # tap stripes
    set stripes {}
    foreach xu $xs { lappend stripes [expr {$xu - $GAP($cls) / 2.0}] }
    set lu [lindex $units end]
    lappend stripes [expr {[lindex $xs end] + [unit_width $cls [lindex $lu 1]] + $GAP($cls) / 2.0}]
    foreach xc $stripes {
        rect $TAP($cls) [expr {$xc - 0.205}] [expr {$y0 - 0.6}] [expr {$xc + 0.205}] [expr {$y0 + $maxW}]
        rect $TAPC($cls) [expr {$xc - 0.085}] [expr {$y0 - 0.4}] [expr {$xc + 0.085}] [expr {$y0 + $maxW - 0.12}]
        rect li [expr {$xc - 0.085}] [expr {$y0 - 0.48}] [expr {$xc + 0.085}] [expr {$y0 + $maxW - 0.04}]
    }
    # one metal 2 track a net, vss shields between
    set trk [dict create]
    set t 0
    foreach n $nets { dict set trk $n [expr {2 * $t}]; incr t }
    set ych [expr {$y0 + $maxW + 1.3}]
    # units and risers
    set vias [dict create]
    set i 0
    foreach u $units {
        lassign $u W L S G D
        lassign [unit $cls [lindex $xs $i] $y0 $W $L] xs_ xg_ xd_
        foreach {xc ybot n} [list $xs_ [expr {$y0 + 0.04}] $S \
                                  $xg_ [expr {$y0 + $W + 0.19}] $G \
                                  $xd_ [expr {$y0 + 0.04}] $D] {
            riser $xc $ybot [expr {$ych + [dict get $trk $n] * $TRACK}]
            dict lappend vias $n $xc
        }
        incr i
    }
    # rail up to the body track
    set xc [expr {$right - 0.4}]
    riser $xc [expr {$y0 - 0.995}] [expr {$ych + [dict get $trk $body] * $TRACK}]
    dict lappend vias $body $xc
    # tracks out to the trunks
    dict for {n xl} $vias {
        set yt [expr {$ych + [dict get $trk $n] * $TRACK}]
        set xa [expr {[tcl::mathfunc::min {*}$xl] - 0.2}]
        set xb [expr {[tcl::mathfunc::max {*}$xl] + 0.2}]
        if {[dict exists $trunkx $n]} {
            set xt [dict get $trunkx $n]
            set xb [expr {$xt + 0.35}]
            via via2 $xt $yt
            tgrow $n $yt
        }
        rect m2 $xa [expr {$yt - 0.16}] $xb [expr {$yt + 0.16}]
    }
    for {set t 1} {$t < 2 * [llength $nets] - 1} {incr t 2} {
        set yt [expr {$ych + $t * $TRACK}]
        rect m2 $X0 [expr {$yt - 0.16}] [expr {$xv + 0.35}] [expr {$yt + 0.16}]
        via via2 $xv $yt
        tgrow vss $yt
    }
    set y [expr {$ych + (2 * [llength $nets] - 2) * $TRACK + 0.5 + 0.6 + 1.1}]
    if {$cls eq "p"} { set y [expr {$y + 1.0}] }
    incr ri
}
set YBLK $y

# ------------------------------------------------------------ capacitor array
set XC0 [expr {$XT1 + 6.0}]
set YC0 $Y0
set ncol 10
set nrow [expr {$NROW + 2}]
set XC1 [expr {$XC0 + $ncol * $CP}]
set YC1 [expr {$YC0 + $nrow * $CP}]
# bottom-plate sheet on vss
rect m3 $XC0 $YC0 $XC1 $YC1
rect m3 [expr {$xv - 0.3}] $YC0 $XC0 [expr {$YC0 + 40.0}]
tgrow vss [expr {$YC0 + 20.0}]

proc capx {c} { global XC0 CP; return [expr {$XC0 + 1.0 + $c * $CP}] }
proc capy {rr} { global YC0 CP; return [expr {$YC0 + 1.0 + $rr * $CP}] }

# units
for {set c 0} {$c < $ncol} {incr c} {
    for {set rr 0} {$rr < $nrow} {incr rr} {
        set xl [capx $c]
        set yb [capy $rr]
        rect mimcap $xl $yb [expr {$xl + $CU}] [expr {$yb + $CU}]
        set active [expr {$c >= 1 && $c <= 8 && $rr >= 1 && $rr <= $NROW}]
        if {$active} {
            set xm [expr {$xl + $CU / 2.0}]
            rect mimcc [expr {$xm - 1.0}] [expr {$yb + 0.6}] [expr {$xm + 1.0}] [expr {$yb + $CU - 0.6}]
        } else {
            # dummy top plate to the sheet beside the unit
            rect mimcc [expr {$xl + 0.5}] [expr {$yb + 0.5}] [expr {$xl + 1.5}] [expr {$yb + 1.5}]
            rect m4 [expr {$xl - 0.76}] [expr {$yb + 0.4}] [expr {$xl + 1.6}] [expr {$yb + 1.6}]
            via via3 [expr {$xl - 0.5}] [expr {$yb + 1.0}]
        }
    }
}
# segment straps on metal 4, exits on metal 5 through the dummy rows
set busy_top [expr {$YC1 + 4.0}]
set busy_bot [expr {$YC0 - 4.0}]
set BP 3.0
set exits [dict create]
for {set c 1} {$c <= 8} {incr c} {
    set xm [expr {[capx $c] + $CU / 2.0}]
    # lower segment
    set n [lindex $CAP_LOWER [expr {$c - 1}]]
    set yv [expr {[capy 0] + $CU / 2.0}]
    rect m4 [expr {$xm - 1.5}] [expr {$yv - 1.2}] [expr {$xm + 1.5}] [expr {[capy $NLOW] + $CU - 0.4}]
    via via4 $xm $yv
    dict lappend exits $n [list $xm $yv bot]
    # upper segment
    set n [lindex $CAP_UPPER [expr {$c - 1}]]
    set yv [expr {[capy [expr {$NROW + 1}]] + $CU / 2.0}]
    rect m4 [expr {$xm - 1.5}] [expr {[capy [expr {$NLOW + 1}]] + 0.4}] [expr {$xm + 1.5}] [expr {$yv + 1.2}]
    via via4 $xm $yv
    dict lappend exits $n [list $xm $yv top]
}
# metal 4 buses above and below the array, between vss shields over an
# extension of the bottom-plate sheet
set nbus [llength $CAP_NETS]
rect m3 $XC0 $YC1 $XC1 [expr {$busy_top + $nbus * $BP}]
rect m3 $XC0 [expr {$busy_bot - $nbus * $BP}] $XC1 $YC0
for {set k 0} {$k <= $nbus} {incr k} {
    foreach ys [list [expr {$busy_top + ($k - 0.5) * $BP}] [expr {$busy_bot - ($k - 0.5) * $BP}]] {
        rect m4 $XT0 [expr {$ys - 0.3}] $XC1 [expr {$ys + 0.3}]
        for {set xs [expr {$XC0 + 5.0}]} {$xs < $XC1 - 2.0} {set xs [expr {$xs + 20.0}]} {
            via via3 $xs $ys
        }
    }
}
set k 0
foreach n $CAP_NETS {
    set yt [expr {$busy_top + $k * $BP}]
    set yb [expr {$busy_bot - $k * $BP}]
    set xt [dict get $trunkx $n]
    set xe_t $xt
    set xe_b $xt
    foreach e [dict get $exits $n] {
        lassign $e xm yv side
        if {$side eq "top"} {
            rect m5 [expr {$xm - 1.2}] [expr {$yv - 1.2}] [expr {$xm + 1.2}] [expr {$yt + 1.2}]
            via via4 $xm $yt
            if {$xm > $xe_t} { set xe_t $xm }
        } else {
            rect m5 [expr {$xm - 1.2}] [expr {$yb - 1.2}] [expr {$xm + 1.2}] [expr {$yv + 1.2}]
            via via4 $xm $yb
            if {$xm > $xe_b} { set xe_b $xm }
        }
    }
    rect m4 [expr {$xt - 0.8}] [expr {$yt - 0.8}] [expr {$xe_t + 1.2}] [expr {$yt + 0.8}]
    rect m4 [expr {$xt - 0.8}] [expr {$yb - 0.8}] [expr {$xe_b + 1.2}] [expr {$yb + 0.8}]
    foreach yy [list $yt $yb] {
        via via3 $xt $yy
        tgrow $n $yy
    }
    incr k
}

# ------------------------------------------------------------ trunks and ports
set ytop [expr {max($YBLK, $YC1) + 2.0}]

# vss shields between the trunks, tied to a metal 4 strap under the field
set ystrap [expr {$busy_bot - $nbus * $BP - 2.5}]
rect m4 $XT0 [expr {$ystrap - 0.8}] [expr {$xv + 0.8}] [expr {$ystrap + 0.8}]
via via3 $xv $ystrap
tgrow vss $ystrap
dict for {n xt} $trunkx {
    if {$n eq "vss"} { continue }
    set xs [expr {$xt + $TP / 2.0}]
    rect m3 [expr {$xs - 0.2}] [expr {$ystrap - 0.5}] [expr {$xs + 0.2}] $ytop
    via via3 $xs $ystrap
}

dict for {n xt} $trunkx {
    if {![dict exists $tspan $n]} { error "net $n has a trunk and no connection" }
    lassign [dict get $tspan $n] lo hi
    set lo [expr {$lo - 0.5}]
    set hi [expr {$hi + 1.0}]
    rect m3 [expr {$xt - 0.3}] $lo [expr {$xt + 0.3}] $hi
}

# ports labelled at the top of their trunks
set idx 1
foreach n $PORTS {
    set xt [dict get $trunkx $n]
    lassign [dict get $tspan $n] lo hi
    set hi [expr {$hi + 1.0}]
    box [grid [expr {$xt - 0.3}]]um [grid [expr {$hi - 1.0}]]um [grid [expr {$xt + 0.3}]]um [grid $hi]um
    label $n c metal3
    port make $idx
    incr idx
}

select top cell
puts "faglog_core: [llength $trunknets] trunks, bounding box [box values]"
cd $outdir
save faglog_core
gds write faglog_core.gds
quit -noprompt
