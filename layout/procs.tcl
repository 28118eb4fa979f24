# geometry

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set a [snap [expr {min($x1, $x2)}]]
    set b [snap [expr {min($y1, $y2)}]]
    set c [snap [expr {max($x1, $x2)}]]
    set d [snap [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# cut of one via level at x y, with its two metals
proc via {level x y} {
    set below "metal$level"
    set above "metal[expr {$level + 1}]"
    if {$level == 5} {
        rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

# metal4 verticals are kept in a list, so that two nets never share a column
# margin is how far past its ends a vertical keeps others away; the loop's risers use 0.65, so that
# their vias never sit in one column with a via on the next track
set verticals {}
set margin 0.45
proc clash {net x lo hi} {
    global verticals margin
    foreach v $verticals {
        lassign $v n vx vlo vhi
        if {($n ne $net || abs($vx - $x) > 0.1) && abs($vx - $x) < 0.62 && $lo < $vhi + $margin && $hi > $vlo - $margin} {
            return "$n at $vx ($vlo..$vhi)"
        }
    }
    return ""
}
proc vertical {net x y1 y2} {
    global verticals
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    set other [clash $net $x $lo $hi]
    if {$other ne ""} { error "metal4 of $net at $x ($lo..$hi) meets $other" }
    lappend verticals [list $net $x $lo $hi]
    rect metal4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
}

# channels and trunks

# a channel holds one metal3 track for each net, trackpitch apart, the first track trackmargin under the
# row above and the last as far over the row below (0.6 and 2.6 um unless a block sets them)
set trackpitch 0.6
set trackmargin 2.6
proc channel {name ytop nets} {
    global track trackpitch trackmargin
    set i 0
    foreach net $nets {
        set track($name,$net) [expr {$ytop - $trackmargin - $trackpitch * $i}]
        incr i
    }
    return [expr {$ytop - $trackmargin - $trackpitch * ($i - 1) - $trackmargin}]
}

# one point of a net reaches its trunk: a metal4 drop from the terminal's metal2 or metal1
proc reach {net chan x y {from 2}} {
    global track span
    if {![info exists track($chan,$net)]} { error "$net has no track in $chan" }
    set ty $track($chan,$net)
    if {$from == 5} { via 4 $x $y } else { stack $from 4 $x $y }
    vertical $net $x $y $ty
    via 3 $x $ty
    lappend span($chan,$net) $x
}

proc trunks {} {
    global track span
    set drawn {}
    foreach key [lsort [array names span]] {
        set xs [lsort -real $span($key)]
        set ty $track($key)
        set lo [expr {[lindex $xs 0] - 0.2}]
        set hi [expr {[lindex $xs end] + 0.2}]
        set chan [lindex [split $key ,] 0]
        foreach d $drawn {
            lassign $d dkey dchan dy dlo dhi
            if {$dchan eq $chan && abs($dy - $ty) < 0.01 && $lo < $dhi + 0.5 && $hi > $dlo - 0.5} {
                error "trunk $key ($lo..$hi) meets $dkey ($dlo..$dhi) on one track"
            }
        }
        lappend drawn [list $key $chan $ty $lo $hi]
        rect metal3 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    }
}

# a net confined to one side of the cell takes the track of a net whose trunk stays in the middle
proc share {chan net other} {
    global track
    set track($chan,$net) $track($chan,$other)
}

# a riser joins the trunks of one net in several channels, in the first free column
# found outwards from x in 0.7 um steps
proc riser {net x chans {direction 1}} {
    global track span
    set ys {}
    foreach chan $chans { lappend ys $track($chan,$net) }
    set ys [lsort -real $ys]
    while {[clash $net $x [lindex $ys 0] [lindex $ys end]] ne ""} { set x [expr {$x + 0.7 * $direction}] }
    foreach chan $chans {
        lappend span($chan,$net) $x
        via 3 $x $track($chan,$net)
    }
    vertical $net $x [lindex $ys 0] [lindex $ys end]
}

# devices

proc device {name type x y params {orient 0}} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    set p [sg13g2::${type}_check $p]
    set gname ${type}_[magic::get_gencell_hash $p]
    if {[cellname list exists $gname] == 0} {
        cellname create $gname
        pushstack $gname
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
        popstack
    }
    box 0 0 0 0
    getcell $gname $orient child 0 0 parent [snap $x] [snap $y]
    identify $name
}

proc pitch {l} { return [expr {$l + 0.38}] }

# a MOS with its even diffusions on a top bar, odd ones on a bottom bar and its gate pad left of the top
# (right when mirrored); align top: yref is the diffusion's top edge, align bottom: its bottom edge
# terminals: list of {top NET CHAN dx} {bottom NET CHAN dx} {gate NET CHAN}; CHAN "tie" ties the bar
# to the strip under it, and {short NET tie} makes a dummy of every diffusion and the gate
proc mos {name type x yref align w l nf terms {mirror 0}} {
    global mosinfo
    set s [expr {$mirror ? -1 : 1}]
    set ytop [expr {$align eq "top" ? $yref : $yref + $w}]
    set p [pitch $l]
    device $name sg13_lv_$type $x [expr {$ytop + 0.095 - $w / 2.0}] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0 conn_gates 1] [expr {$mirror ? "h" : 0}]
    set mosinfo($name) [list $x $s $nf $p $ytop]
    set ylow [expr {$ytop - $w}]
    set lastodd [expr {$nf % 2 ? $nf : $nf - 1}]
    set lasteven [expr {$nf % 2 ? $nf - 1 : $nf}]

    # bars
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [along $name $k]
        if {$k % 2 == 0} {
            rect metal2 [expr {$xk - 0.1}] [expr {$ytop - 0.1}] [expr {$xk + 0.1}] [expr {$ytop + 0.7}]
        } else {
            rect metal2 [expr {$xk - 0.1}] [expr {$ylow + 0.1}] [expr {$xk + 0.1}] [expr {$ylow - 0.7}]
        }
    }
    set topend [expr {max($lasteven * $p + 0.1, 0.55)}]
    rect metal2 [along $name 0 -0.1] [expr {$ytop + 0.7}] [along $name 0 $topend] [expr {$ytop + 1.1}]
    rect metal2 [along $name 1 -0.1] [expr {$ylow - 0.7}] [along $name $lastodd 0.75] [expr {$ylow - 1.1}]

    # gate pad; under 0.16 um the kit's generator moves the poly contact 0.035 um further out
    set gy [expr {$ytop + ($w < 0.16 ? 0.255 : 0.22)}]
    set gx [along $name 0 -0.6]
    rect metal1 $gx [expr {$gy - 0.08}] [along $name 0 0.1] [expr {$gy + 0.08}]

    foreach term $terms {
        lassign $term which net chan dx
        if {$dx eq ""} { set dx 0 }
        switch $which {
            top {
                if {$chan eq "tie"} {
                    rect via1 [along $name 0] [expr {$ytop + 0.76}] [along $name 0 [expr {$topend - 0.1}]] [expr {$ytop + 1.04}]
                } else {
                    reach $net $chan [along $name 0 [expr {0.35 + $dx}]] [expr {$ytop + 0.9}]
                }
            }
            bottom {
                if {$chan eq "tie"} {
                    rect via1 [along $name 1] [expr {$ylow - 1.04}] [along $name $lastodd 0.5] [expr {$ylow - 0.76}]
                } else {
                    reach $net $chan [along $name $lastodd [expr {0.55 + $dx}]] [expr {$ylow - 0.9}]
                }
            }
            gate { reach $net $chan $gx $gy 1 }
            short {
                for {set k 1} {$k <= $nf} {incr k 2} {
                    set xk [along $name $k]
                    rect metal2 [expr {$xk - 0.1}] [expr {$ytop - 0.1}] [expr {$xk + 0.1}] [expr {$ytop + 0.7}]
                }
                rect metal2 [expr {$gx - 0.2 * $s}] [expr {$ytop + 0.7}] [along $name $nf 0.1] [expr {$ytop + 1.1}]
                via 1 $gx $gy
                rect metal2 [expr {$gx - 0.2}] $gy [expr {$gx + 0.2}] [expr {$ytop + 1.1}]
                rect via1 [along $name 0] [expr {$ytop + 0.76}] [along $name $nf] [expr {$ytop + 1.04}]
            }
        }
    }
}

# x of diffusion k of a placed MOS, plus an offset away from its gate pad
proc along {name k {offset 0}} {
    global mosinfo
    lassign $mosinfo($name) x s nf p
    return [expr {$x + $s * (($k - $nf / 2.0) * $p + $offset)}]
}

# centre of a device whose footprint starts 0.6 um left or right of x, and a placed device's edges
proc leftof {x nf l} { return [expr {$x - 0.6 - $nf * [pitch $l] / 2.0 - 0.8}] }
proc rightof {x nf l} { return [expr {$x + 0.6 + $nf * [pitch $l] / 2.0 + 0.8}] }
proc mleft {name} {
    global mosinfo
    lassign $mosinfo($name) x s nf p
    return [expr {$x - $nf * $p / 2.0 - 0.8}]
}
proc mright {name} {
    global mosinfo
    lassign $mosinfo($name) x s nf p
    return [expr {$x + $nf * $p / 2.0 + 0.8}]
}

# rppd, vertical, top contact centre at ytop + 0.9; terminals {top NET CHAN dx} {bottom NET CHAN dx}
proc res {name x ytop w l terms} {
    set half [expr {$l / 2.0 + 0.28}]
    set yc [expr {$ytop + 0.9 - $half}]
    device $name rppd $x $yc [list w $w l $l bar 0 guard 0]
    global resinfo
    set resinfo($name) [list $x $yc $half]
    # magic writes no EXTBlock for rppd, so the top cell carries it as a mask hint over body and contacts
    global extblock
    lappend extblock [snap [expr {$x - $w / 2.0 - 0.18}]] [snap [expr {$yc - $l / 2.0 - 0.61}]] \
        [snap [expr {$x + $w / 2.0 + 0.18}]] [snap [expr {$yc + $l / 2.0 + 0.61}]]
    foreach term $terms {
        lassign $term which net chan dx
        if {$dx eq ""} { set dx 0 }
        set y [expr {$which eq "top" ? $yc + $half : $yc - $half}]
        rect metal2 [expr {$x + $dx - 0.2}] [expr {$y - 0.2}] [expr {$x + $dx + 0.2}] [expr {$y + 0.2}]
        reach $net $chan [expr {$x + $dx}] $y
    }
}

# taps and wells
proc strip {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.38}] \
                            [expr {$x1 + 0.12}] [expr {$y2 - 0.38}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] \
                            [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.38}] [expr {$y2 - 0.12}] \
                            [expr {$x2 - 0.38}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]] {
        rect psc $a $b $c $d
    }
}

# supply taps: vdd to a metal5 strap, vss to a TopMetal1 strap
proc vddtap {x y strap} {
    vertical vdd $x $y $y
    stack 1 5 $x $y
    rect metal5 [expr {$x - 0.45}] $y [expr {$x + 0.45}] $strap
}
proc vsstap {x y} {
    vertical vss $x $y $y
    stack 1 5 $x $y
    via 5 $x $y
}

# a list of placed devices, each beside the last, outwards from an edge; {gap X} leaves X um, and a
# last word turn puts the gate pad on the side facing the edge
proc place {names edge side y align l0} {
    foreach spec $names {
        lassign $spec name type w l nf terms turn
        if {$name eq "gap"} {
            set edge [expr {$side eq "left" ? $edge - $type : $edge + $type}]
            continue
        }
        if {$side eq "left"} { set cx [leftof $edge $nf $l] } else { set cx [rightof $edge $nf $l] }
        mos $name $type $cx $y $align $w $l $nf $terms [expr {($side eq "right") != ($turn eq "turn")}]
        set edge [expr {$side eq "left" ? [mleft $name] : [mright $name]}]
    }
    return $edge
}

# contact of a placed resistor's end, and a metal2 strap between two ends on one level
proc resend {name which} {
    global resinfo
    lassign $resinfo($name) x yc half
    return [list $x [expr {$which eq "top" ? $yc + $half : $yc - $half}]]
}
proc strap {a b} {
    lassign $a x1 y1
    lassign $b x2 y2
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y1 - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y2 + 0.2}]
}

# the trunks of a pair are given the same ends, with a stub where one net has no reach
proc match {chan first second {mirrored 0}} {
    global span
    set xs [concat $span($chan,$first) $span($chan,$second)]
    if {$mirrored} {
        set far [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        set ends [list [expr {-$far}] $far]
    } else {
        set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach net [list $first $second] { lappend span($chan,$net) {*}$ends }
}

# ports on metal
proc pin {net layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make
}
