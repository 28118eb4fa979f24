drc off
crashbackups stop
units microns
source layout/procs.tcl

# vias of neighbouring tracks never share a column
set margin 0.65

# the latch's nodes must stay light, because the precharge devices are small: trunks 0.7 um apart and
# close to the rows
set trackpitch 1.0
set trackmargin 1.8

# whether every drop of a device placed at cx would find a free column
proc fits {name type cx y align w l nf terms mirror} {
    global track
    set s [expr {$mirror ? -1 : 1}]
    set p [pitch $l]
    set ytop [expr {$align eq "top" ? $y : $y + $w}]
    set lastodd [expr {$nf % 2 ? $nf : $nf - 1}]
    foreach term $terms {
        lassign $term which net chan dx
        if {$chan eq "tie" || $which eq "short"} continue
        if {$dx eq ""} { set dx 0 }
        switch $which {
            top { set col [expr {$cx + $s * ((0 - $nf / 2.0) * $p + 0.35 + $dx)}]; set ty [expr {$ytop + 0.9}] }
            bottom { set col [expr {$cx + $s * (($lastodd - $nf / 2.0) * $p + 0.55 + $dx)}]; set ty [expr {$ytop - $w - 0.9}] }
            gate { set col [expr {$cx + $s * ((0 - $nf / 2.0) * $p - 0.6)}]; set ty [expr {$ytop + ($w < 0.16 ? 0.255 : 0.22)}] }
        }
        set tr $track($chan,$net)
        if {[clash $net $col [expr {min($ty, $tr)}] [expr {max($ty, $tr)}]] ne ""} { return 0 }
    }
    return 1
}

# two mirrored lists placed as placefit does, each pair moved by the same step, so that the rows stay mirrored
proc placepair {left right edge y align} {
    set edges [list [expr {-$edge}] $edge]
    foreach lspec $left rspec $right {
        lassign $lspec lname type w l nf lterms
        lassign $rspec rname type w l nf rterms
        set cx [expr {[lindex $edges 1] + 0.6 + $nf * [pitch $l] / 2.0 + 0.8}]
        while {![fits $lname $type [expr {-$cx}] $y $align $w $l $nf $lterms 0] ||
               ![fits $rname $type $cx $y $align $w $l $nf $rterms 1]} { set cx [expr {$cx + 0.1}] }
        mos $lname $type [expr {-$cx}] $y $align $w $l $nf $lterms 0
        mos $rname $type $cx $y $align $w $l $nf $rterms 1
        set edges [list [mleft $lname] [mright $rname]]
    }
    return $edges
}

# a list of devices placed as place does, each moved outwards in 0.1 um steps until its drops find free columns
proc placefit {names edge side y align} {
    foreach spec $names {
        lassign $spec name type w l nf terms
        set mirror [expr {$side eq "right"}]
        set step [expr {$side eq "left" ? -0.1 : 0.1}]
        set cx [expr {$side eq "left" ? [leftof $edge $nf $l] : [rightof $edge $nf $l]}]
        while {![fits $name $type $cx $y $align $w $l $nf $terms $mirror]} { set cx [expr {$cx + $step}] }
        mos $name $type $cx $y $align $w $l $nf $terms $mirror
        set edge [expr {$side eq "left" ? [mleft $name] : [mright $name]}]
    }
    return $edge
}

# trim steering cell

# rx_trim_steer holds its own wells, taps and the bitb and bit wiring; the sampler reaches its pins
# from above at the points in steerpins, in the cell's own coordinates
load rx_trim_steer -force
mos S1 pmos 0 0 top 1 0.13 1 {{top vdd tie}}
mos S4 pmos [leftof [mleft S1] 1 0.13] 0 top 1 0.13 1 {} 1
mos S3 pmos [leftof [mleft S4] 1 0.13] 0 top 1 0.13 1 {}
mos S2 nmos [pitch 0.13] -2.8 top 0.5 0.13 1 {{bottom vss tie}}

# bit: S4's gate pad faces S1's, and S2's gate is taken down on metal2
set gate1 [along S1 0 -0.6]
set gate4 [along S4 0 -0.6]
set gate2 [along S2 0 -0.6]
rect metal1 $gate4 0.14 $gate1 0.3
via 1 $gate1 0.22
rect metal2 [expr {$gate1 - 0.1}] -2.58 [expr {$gate1 + 0.1}] 0.22
rect metal2 [expr {$gate1 - 0.1}] -2.68 $gate2 -2.48
via 1 $gate2 -2.58
via 1 $gate4 0.22

# src joins the top bars of S3 and S4
rect metal2 [along S3 0 -0.1] 0.7 [along S4 0 -0.1] 1.1

# bitb from S1's drain to S3's gate on metal3, under the drops of one and zero
set gate3 [along S3 0 -0.6]
set bitb [along S1 1 0.5]
via 2 $bitb -1.9
rect metal3 [expr {$bitb - 0.15}] -2.75 [expr {$bitb + 0.15}] -1.9
rect metal3 $gate3 -2.75 [expr {$bitb + 0.15}] -2.45
rect metal3 [expr {$gate3 - 0.15}] -2.75 [expr {$gate3 + 0.15}] 0.22
via 2 $gate3 0.22
via 1 $gate3 0.22

set steerleft [expr {[mleft S3] - 0.3}]
set steerright [expr {[mright S2] + 0.3}]
rect nwell $steerleft -1.4 [expr {[mright S1] + 0.3}] 1.45
strip n [expr {$steerleft + 0.3}] [mright S1] 0.9
strip p [expr {$steerleft + 0.3}] [mright S2] -4.2
set steerpins [dict create \
    bit [list $gate4 0.22 2] \
    src [list [expr {([along S3 1 0.1] + [along S4 1 0.25]) / 2}] 0.9 2] \
    one [list [along S3 1 0.1] -1.9 2] \
    zero [list [along S4 1 0.25] -1.9 2] \
    vdd [list [along S1 0 0.35] 0.9] \
    vss [list [along S2 1 0.1] -4.2]]
array unset mosinfo

load rx_sampler -force

# rows from the top, each with the channel of trunks under it; the output stage sits above the latch in
# rows of its own, so that the output nets never run beside the latch's nodes, and its gates on regp and
# regn drop straight to ch1
set y1 0.0
set yB 1.8
set yA [expr {$yB + 2 + 2 * $trackmargin + 3 * $trackpitch + 1}]
channel chO [expr {$yA - 1}] {outp winp winn outn}
set y2 [expr {[channel ch1 -1.5 {intp regp clk regn intn}] - 2.0}]
set y3 [channel ch2 $y2 {clk auxp spare1 intp spare2 inp inn spare3 intn spare4 auxn}]
set y3b [expr {$y3 - 3.0}]
set y4 [channel ch3 [expr {$y3b - 6}] {inp auxp auxn inn}]
set y4low [expr {$y4 - 80.5}]
set y5 [channel ch4 $y4low {auxp auxn}]
set y6 [channel ch5 [expr {$y5 - 2}] {trim0 trim1 src0 src1 ibias nbias sink_p auxp auxn sink_n cascode src3 src2 trim3 trim2}]

# row A: output NMOS and inverters, sources on the substrate strip above, mirrored with the p side on the left
set rowA [placepair {
    {M13 nmos 0.5 0.13 1 {{top vss tie} {bottom winp chO} {gate regp ch1}}}
    {M17 nmos 1 0.13 1 {{top vss tie} {bottom outp chO} {gate winn chO}}}
    {M23 nmos 0.15 0.26 1 {{top vss tie} {bottom outp chO} {gate outn chO}}}
} {
    {M15 nmos 0.5 0.13 1 {{top vss tie} {bottom winn chO} {gate regn ch1}}}
    {M19 nmos 1 0.13 1 {{top vss tie} {bottom outn chO} {gate winp chO}}}
    {M21 nmos 0.15 0.26 1 {{top vss tie} {bottom outn chO} {gate outp chO}}}
} 1.3 $yA top]
strip p [lindex $rowA 0] [lindex $rowA 1] [expr {$yA + 0.9}]

# row B: output PMOS and inverters, sources on the n strip that row 1 shares
set rowB [placepair {
    {M12 pmos 1 0.13 1 {{bottom vdd tie} {top winp chO} {gate regp ch1}}}
    {M16 pmos 2 0.13 1 {{bottom vdd tie} {top outp chO} {gate regp ch1}}}
    {M22 pmos 0.3 0.26 1 {{bottom vdd tie} {top outp chO} {gate outn chO}}}
} {
    {M14 pmos 1 0.13 1 {{bottom vdd tie} {top winn chO} {gate regn ch1}}}
    {M18 pmos 2 0.13 1 {{bottom vdd tie} {top outn chO} {gate regn ch1}}}
    {M20 pmos 0.3 0.26 1 {{bottom vdd tie} {top outn chO} {gate outp chO}}}
} 1.3 $yB bottom]

# row 1: latch PMOS, mirrored
set row1 [placepair {
    {M6 pmos 1.5 0.13 1 {{top vdd tie} {bottom regp ch1} {gate regn ch1}}}
    {M8 pmos 1 0.13 1 {{top vdd tie} {bottom regp ch1} {gate clk ch1}}}
    {M10 pmos 1 0.13 1 {{top vdd tie} {bottom intp ch1} {gate clk ch1}}}
} {
    {M7 pmos 1.5 0.13 1 {{top vdd tie} {bottom regn ch1} {gate regp ch1}}}
    {M9 pmos 1 0.13 1 {{top vdd tie} {bottom regn ch1} {gate clk ch1}}}
    {M11 pmos 1 0.13 1 {{top vdd tie} {bottom intn ch1} {gate clk ch1}}}
} 1.3 $y1 top]
set nleft [expr {min([lindex $row1 0], [lindex $rowB 0])}]
set nright [expr {max([lindex $row1 1], [lindex $rowB 1])}]
rect nwell [expr {$nleft - 0.3}] -2.0 [expr {$nright + 0.3}] [expr {$yB + 2.4}]
strip n $nleft $nright 0.9

# row 2: latch NMOS on the integrating nodes, with a substrate strip under them
set row2 [placepair {
    {M4 nmos 2 0.13 1 {{top regp ch1} {bottom intp ch2} {gate regn ch1}}}
} {
    {M5 nmos 2 0.13 1 {{top regn ch1} {bottom intn ch2} {gate regp ch1}}}
} 0.3 $y2 bottom]
set row2 [list [expr {[lindex $row2 0] - 1.5}] [expr {[lindex $row2 1] + 1.5}]]
strip p [lindex $row2 0] [lindex $row2 1] [expr {$y2 - 0.9}]

# the narrow keepers get metal1 under their contacts for the minimum area
foreach {name ylow} [list M22 $yB M20 $yB M23 [expr {$yA - 0.15}] M21 [expr {$yA - 0.15}]] {
    foreach k {0 1} {
        set xk [along $name $k]
        rect metal1 [expr {$xk - 0.15}] [expr {$ylow - 0.35}] [expr {$xk + 0.15}] [expr {$ylow + 0.1}]
    }
}

# row 3: both input pairs common-centroid in one row, the auxiliary pair's halves innermost (M25) and
# outermost (M24), a dummy at each end; every source sits on one tail strap over the tail switch below, and the main
# pair's drains drop from the far end of their bars, away from their own gates' drops
set dummy {{short vss tie}}
set row3 [placepair [list \
    {M25a nmos 1 0.13 1 {{top intn ch2} {gate auxn ch2}}} \
    {M2a nmos 1 0.13 5 {{top intp ch2 1.7} {gate inp ch2}}} \
    {M3a nmos 1 0.13 5 {{top intn ch2 1.7} {gate inn ch2}}} \
    {M24a nmos 1 0.13 1 {{top intp ch2} {gate auxp ch2}}} \
    [list DL nmos 1 0.13 1 $dummy]] [list \
    {M25b nmos 1 0.13 1 {{top intn ch2} {gate auxn ch2}}} \
    {M2b nmos 1 0.13 5 {{top intp ch2 1.7} {gate inp ch2}}} \
    {M3b nmos 1 0.13 5 {{top intn ch2 1.7} {gate inn ch2}}} \
    {M24b nmos 1 0.13 1 {{top intp ch2} {gate auxp ch2}}} \
    [list DR nmos 1 0.13 1 $dummy]] 0.3 $y3 top]
strip p [lindex $row3 0] [lindex $row3 1] [expr {$y3 + 0.9}]
rect metal2 [along M24a 1 -0.1] [expr {$y3 - 2.1}] [along M24b 1 -0.1] [expr {$y3 - 1.7}]

# tail switch under the pairs, its drains on the tail strap; it sits 0.6 um right of the centre line so
# that its gate drop clears the latch's intp drop
mos M1 nmos 0.6 $y3b top 6 0.13 2 {{bottom vss tie} {gate clk ch2}}
strip p [mleft M1] [mright M1] [expr {$y3b - 6.9}]

# integrating caps over ch2 between the vss straps of rows 2 and 3, each top plate taken sideways to a
# drop onto its own track, the bottom plate down to row 3's strap
set capmid [expr {($y3 + 1.9 + $y2 - 1.9) / 2.0}]
set cx 3.0
while {[clash intp [expr {-$cx - 2.85}] $track(ch2,intp) $capmid] ne "" ||
       [clash intn [expr {$cx + 2.85}] $track(ch2,intn) $capmid] ne ""} { set cx [expr {$cx + 0.1}] }
foreach {name net s} {C1 intp -1 C2 intn 1} {
    set x [expr {$s * $cx}]
    set xv [expr {$x + $s * 2.85}]
    device $name cap_cmim $x $capmid {w 2.5 l 2.5}
    rect metal6 $x [expr {$capmid - 0.82}] $xv [expr {$capmid + 0.82}]
    via 5 $xv $capmid
    reach $net ch2 $xv $capmid 5
    rect metal5 [expr {$x - 0.45}] [expr {$y3 + 0.45}] [expr {$x + 0.45}] $capmid
    via 5 $x [expr {$y3 + 0.9}]
}

# row 4: sense resistors on the centre line, the integrating node caps beside them and the auxiliary
# gate caps outside; each cap's top plate is taken up to ch3 on TopMetal1
res R5 -1.1 $y4 0.5 74.3 {{bottom auxp ch4}}
res R6 1.1 $y4 0.5 74.3 {{bottom auxn ch4}}
res R2 -3.3 $y4 0.5 78.5 {}
res R4 3.3 $y4 0.5 78.5 {}
res R1 -5.5 $y4 0.5 78.5 {{top inp ch3}}
res R3 5.5 $y4 0.5 78.5 {{top inn ch3}}
strap [resend R2 top] [resend R4 top]
strap [resend R1 bottom] [resend R2 bottom]
strap [resend R3 bottom] [resend R4 bottom]

set capy {}
foreach {name net x side} {C3 auxp -16.5 10 C4 auxn 16.5 10} {
    set half [expr {$side / 2.0}]
    set y [expr {$y4 - 1.6 - $half}]
    device $name cap_cmim $x $y [list w $side l $side]
    rect metal6 [expr {$x - 0.82}] [expr {$y + $half - 0.3}] [expr {$x + 0.82}] [expr {$y4 + 1.72}]
    via 5 $x [expr {$y4 + 0.9}]
    reach $net ch3 $x [expr {$y4 + 0.9}] 5
    lappend capy $name $x $y $half
}

# row 5: trim bias PMOS, the diode in two halves at the ends and the binary units and the cascode's
# source between them
set row5left [placefit {
    {M28 pmos 2 2 1 {{top vdd tie} {bottom src0 ch5} {gate ibias ch5}}}
    {M29 pmos 2 2 2 {{top vdd tie} {bottom src1 ch5} {gate ibias ch5}}}
    {M27 pmos 2 2 4 {{top vdd tie} {bottom cascode ch5} {gate ibias ch5}}}
    {M26a pmos 2 2 10 {{top vdd tie} {bottom ibias ch5} {gate ibias ch5}}}
} -0.3 left $y5 top]
set row5right [placefit {
    {M30 pmos 2 2 4 {{top vdd tie} {bottom src2 ch5} {gate ibias ch5}}}
    {M31 pmos 2 2 8 {{top vdd tie} {bottom src3 ch5} {gate ibias ch5}}}
    {M26b pmos 2 2 10 {{top vdd tie} {bottom ibias ch5} {gate ibias ch5}}}
} 0.3 right $y5 top]
set row5 [list $row5left $row5right]
rect nwell [expr {$row5left - 0.3}] [expr {$y5 - 3.0}] [expr {$row5right + 0.3}] [expr {$y5 + 1.45}]
strip n $row5left $row5right [expr {$y5 + 0.9}]

# row 6: the sinks and their cascodes mirrored, the diodes of the sink and cascode bias in the middle
set y6low [expr {$y6 - 0.5}]
set row6 [list [placefit {
    {M33 nmos 0.3 2 6 {{top nbias ch5} {bottom vss tie} {gate nbias ch5}}}
    {M34 nmos 0.3 2 11 {{top sink_p ch5} {bottom vss tie} {gate nbias ch5}}}
    {M36 nmos 0.5 0.5 11 {{top auxp ch5} {bottom sink_p ch5} {gate cascode ch5}}}
} -0.3 left $y6low bottom] [placefit {
    {M32 nmos 0.5 0.5 6 {{top cascode ch5} {bottom nbias ch5} {gate cascode ch5}}}
    {M35 nmos 0.3 2 11 {{top sink_n ch5} {bottom vss tie} {gate nbias ch5}}}
    {M37 nmos 0.5 0.5 11 {{top auxn ch5} {bottom sink_n ch5} {gate cascode ch5}}}
} 0.3 right $y6low bottom]]
strip p [lindex $row6 0] [lindex $row6 1] [expr {$y6low - 0.9}]
# the narrow sinks get metal1 under their contacts for the minimum area
foreach name {M33 M34 M35} {
    lassign $mosinfo($name) x s nf p
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [along $name $k]
        rect metal1 [expr {$xk - 0.15}] [expr {$y6low - 0.35}] [expr {$xk + 0.15}] [expr {$y6low + 0.1}]
    }
}

# trim steering cells, two beyond each end of row 6, the right pair mirrored
set steerwidth [expr {$steerright - $steerleft}]
set steers {}
set xl [expr {[lindex $row6 0] - 1.5}]
set xr [expr {[lindex $row6 1] + 1.5}]
foreach {name bit src side} {x2 trim1 src1 left x1 trim0 src0 left x3 trim2 src2 right x4 trim3 src3 right} {
    if {$side eq "left"} {
        set origin [expr {$xl - $steerright}]
        set xl [expr {$xl - $steerwidth - 1.2}]
        set s 1
    } else {
        set origin [expr {$xr + $steerright}]
        set xr [expr {$xr + $steerwidth + 1.2}]
        set s -1
    }
    box 0 0 0 0
    getcell rx_trim_steer [expr {$s > 0 ? 0 : "h"}] child 0 0 parent [snap $origin]um [snap $y6]um
    identify $name
    set pins [dict create bit $bit src $src one auxp zero auxn]
    dict for {pin net} $pins {
        lassign [dict get $steerpins $pin] x y from
        reach $net ch5 [expr {$origin + $s * $x}] [expr {$y6 + $y}] $from
    }
    lappend steers $origin $s
}
set steerleft [expr {$xl + 1.2}]
set steerright [expr {$xr - 1.2}]

# the dummies' taps come before the risers, which then keep clear of them
foreach name {DL DR} {
    set tap [along $name 0 0.35]
    vsstap $tap [expr {$y3 + 0.9}]
}

# risers
riser clk [along M1 0 -0.6] {ch1 ch2}
# the risers of a pair take mirrored columns, outside the pair row and 2.1 um apart from pair to pair,
# so that no riser runs beside another net's
proc risers {first second x chans} {
    global track
    foreach net [list $first $second] {
        set ys {}
        foreach chan $chans { lappend ys $track($chan,$net) }
        set range($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    while {[clash $first [expr {-$x}] {*}$range($first)] ne "" || [clash $second $x {*}$range($second)] ne ""} {
        set x [expr {$x + 0.7}]
    }
    riser $first [expr {-$x}] $chans
    riser $second $x $chans
    return $x
}
risers intp intn [expr {[lindex $row2 1] + 0.5}] {ch1 ch2}
set x [risers inp inn [expr {max(-[lindex $row3 0], [lindex $row3 1]) + 1}] {ch2 ch3}]
risers auxp auxn [expr {$x + 2.1}] {ch2 ch3 ch4 ch5}

foreach {chan first second} {ch2 intp intn ch2 inp inn ch2 auxp auxn ch3 inp inn ch3 auxp auxn ch4 auxp auxn ch5 auxp auxn ch5 sink_p sink_n} {
    match $chan $first $second 1
}

trunks

# supplies: vdd on a metal5 spine at the left, vss on a TopMetal1 spine at the right
set xleft [expr {min([lindex $rowA 0], $nleft, $row5left, $steerleft, -30) - 3}]
set xright [expr {max([lindex $rowA 1], $nright, $row5right, $steerright, 30) + 3}]
set spine $xleft
set vspine $xright
set ybottom [expr {$y6 - 6}]
set ytop [expr {$yA + 1.9}]
rect metal5 [expr {$spine - 1.5}] $ybottom [expr {$spine + 1.5}] 1.9
rect metal6 [expr {$vspine - 1.5}] $ybottom [expr {$vspine + 1.5}] $ytop

# taps along a top bar tied to a supply strip, leaving out those that would meet a drop
proc bartaps {name y step {net vdd}} {
    global mosinfo
    lassign $mosinfo($name) x s nf p
    for {set d 0.35} {$d < max($nf * $p, 0.5)} {set d [expr {$d + $step}]} {
        set tap [along $name 0 $d]
        if {[clash $net $tap $y $y] ne ""} continue
        if {$net eq "vdd"} { vddtap $tap $y $y } else { vsstap $tap $y }
    }
}
proc sinktaps {name y step} {
    global mosinfo
    lassign $mosinfo($name) x s nf p
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    for {set d 0.1} {$d < max(($last - 1) * $p + 0.5, 0.2)} {set d [expr {$d + $step}]} {
        set tap [along $name 1 $d]
        if {[clash vss $tap $y $y] eq ""} { vsstap $tap $y }
    }
}

foreach name {M6 M8 M10 M7 M9 M11} { bartaps $name 0.9 2.2 }
rect metal5 $spine -0.1 $nright 1.9
foreach name {M28 M29 M27 M26a M30 M31 M26b} { bartaps $name [expr {$y5 + 0.9}] 2.2 }
rect metal5 $spine [expr {$y5 - 0.1}] $row5right [expr {$y5 + 1.9}]

foreach name {M13 M17 M23 M15 M19 M21} { bartaps $name [expr {$yA + 0.9}] 2.2 vss }
rect metal6 [lindex $rowA 0] [expr {$yA - 0.1}] $vspine [expr {$yA + 1.9}]
foreach x [list [expr {[lindex $row2 0] + 0.5}] [expr {[lindex $row2 1] - 0.5}]] {
    if {[clash vss $x [expr {$y2 - 0.9}] [expr {$y2 - 0.9}]] eq ""} { vsstap $x [expr {$y2 - 0.9}] }
}
rect metal6 [lindex $row2 0] [expr {$y2 - 1.9}] $vspine [expr {$y2 + 0.1}]
rect metal6 [lindex $row3 0] [expr {$y3 - 0.1}] $vspine [expr {$y3 + 1.9}]
sinktaps M1 [expr {$y3b - 6.9}] 2.2
rect metal6 [mleft M1] [expr {$y3b - 7.9}] $vspine [expr {$y3b - 5.9}]
foreach name {M33 M34 M35} { sinktaps $name [expr {$y6low - 0.9}] 2.2 }

# the steering cells' own taps
foreach {origin s} $steers {
    foreach net {vdd vss} {
        lassign [dict get $steerpins $net] x y
        set x [expr {$origin + $s * $x}]
        set y [expr {$y6 + $y}]
        vertical $net $x $y $y
        stack 2 5 $x $y
        if {$net eq "vdd"} { rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}] } else { via 5 $x $y }
    }
}
rect metal5 $spine [expr {$y6 + 0.45}] $steerright [expr {$y6 + 1.35}]
rect metal6 $steerleft [expr {$y6 - 5.2}] $vspine [expr {$y6low + 0.1}]

# cap bottom plates out to the vss spine on metal5
foreach {name x y half} $capy {
    rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$vspine + 0.45}] [expr {$y + 0.45}]
}
via 5 $vspine [expr {$y4 - 1.6 - 5}]

# ports on metal
foreach {net chan} {inp ch2 inn ch2 clk ch1 outp chO outn chO trim0 ch5 trim1 ch5 trim2 ch5 trim3 ch5 ibias ch5} {
    set x [lindex [lsort -real $span($chan,$net)] 0]
    pin $net metal3 [expr {$x - 0.15}] [expr {$track($chan,$net) - 0.1}] [expr {$x + 0.15}] [expr {$track($chan,$net) + 0.1}]
}
pin vdd metal5 [expr {$spine - 1}] -1 [expr {$spine + 1}] 1
pin vss metal6 [expr {$vspine - 1}] -1 [expr {$vspine + 1}] 1

# magic keeps only the first rectangle when the cell has no hint yet, so the list is given twice
property MASKHINTS_EXTBLOCK $extblock
property MASKHINTS_EXTBLOCK $extblock
select top cell
file mkdir build/layout
gds write build/layout/rx_sampler.gds
quit -noprompt
