drc off
crashbackups stop
load rx_ctle -force
units microns
source layout/procs.tcl

# rows from the top, each with the channel of trunks under it
set y1 0.0
# in ch1 the inputs flank the source trunks, and the long ibias and offset0_b trunks lie four tracks
# above inp and below inn
set y2 [channel ch1 -10.0 {ibias casc_bias nbias offset3 inp src_n src_p inn
    offset0 offset1 offset2 offset0_b offset4 offset1_b offset2_b offset3_b offset4_b cal_en cal_en_b}]
set y2low [expr {$y2 - 11}]
# lp_mode lies last, away from the outp trunk, because it reaches out to both ends of row 3
set y3 [channel ch2 [expr {$y2low - 1.2}] {fold_n fold_p outn outp boost0 boost1 dac0 dac1 dac2 dac3 dac4 ibias lp_mode}]
# hold and ref cross the cell above the degeneration trunks, away from the load pair
set y4 [channel ch3 [expr {$y3 - 10}] {hold ref deg_b deg_a src_p src_n deg_c casc_bias load_p load_n}]
set y4low [expr {$y4 - 24.7}]
# in ch4 nbias lies between the fold trunks, and casc_bias and vdd three tracks above fold_n and below fold_p
# cm_gate and the nets of the loop on the right lie below vdd
set y5top [channel ch4 $y4low {casc_bias outp outn fold_n nbias fold_p nbias_low casc_diode vdd
    cm_gate run hold ref ibias rep_load rep_fold ota_switch}]
set y5 [expr {$y5top - 11}]

# row 1: tail sources ABBA, bias mirrors on the left, all gates on ibias
mos M2a pmos -29.7 $y1 top 10 0.5 20 {{top vdd tie} {bottom src_p ch1} {gate ibias ch1}}
mos M3a pmos -9.9 $y1 top 10 0.5 20 {{top vdd tie} {bottom src_n ch1} {gate ibias ch1}}
mos M3b pmos 9.9 $y1 top 10 0.5 20 {{top vdd tie} {bottom src_n ch1} {gate ibias ch1}} 1
mos M2b pmos 29.7 $y1 top 10 0.5 20 {{top vdd tie} {bottom src_p ch1} {gate ibias ch1}} 1
mos M1 pmos [leftof [mleft M2a] 2 0.5] $y1 top 10 0.5 2 {{top vdd tie} {bottom ibias ch1} {gate ibias ch1}}
mos M4 pmos [leftof [mleft M1] 4 0.5] $y1 top 10 0.5 4 {{top vdd tie} {bottom nbias ch1} {gate ibias ch1}}
mos M6 pmos [leftof [mleft M4] 1 0.5] $y1 top 10 0.5 1 {{top vdd tie} {bottom casc_bias ch1} {gate ibias ch1}}
set row1 [list [mleft M6] [mright M2b]]
rect nwell [expr {[lindex $row1 0] - 0.3}] -10.4 [expr {[lindex $row1 1] + 0.3}] 1.45
strip n [lindex $row1 0] [lindex $row1 1] 0.9

# row 2: input pair ABBA in three wells on their own sources, dummies at every well end
proc island {names x side} {
    set edge $x
    foreach spec $names {
        lassign $spec name nf terms
        if {$side eq "left"} {
            set cx [leftof $edge $nf 0.13]
        } else {
            set cx [rightof $edge $nf 0.13]
        }
        mos $name pmos $cx $::y2 top 11 0.13 $nf $terms [expr {$side eq "right"}]
        set edge [expr {$side eq "left" ? [mleft $name] : [mright $name]}]
    }
    return $edge
}
set dummy_n {{short src_n tie}}
set dummy_p {{short src_p tie}}
set cl [island [list [list M9a 5 {{top src_n tie} {top src_n ch1} {bottom fold_p ch2} {gate inn ch1}}] [list DC1 1 $dummy_n]] -0.3 left]
set cr [island [list [list M9b 5 {{top src_n tie} {top src_n ch1} {bottom fold_p ch2} {gate inn ch1}}] [list DC2 1 $dummy_n]] 0.3 right]
set ll [island [list [list DL2 1 $dummy_p] [list M8a 5 {{top src_p tie} {top src_p ch1} {bottom fold_n ch2} {gate inp ch1}}] [list DL1 1 $dummy_p]] [expr {$cl - 2.6}] left]
set rr [island [list [list DR1 1 $dummy_p] [list M8b 5 {{top src_p tie} {top src_p ch1} {bottom fold_n ch2} {gate inp ch1}}] [list DR2 1 $dummy_p]] [expr {$cr + 2.6}] right]
foreach {a b net} [list $ll [expr {$cl - 2.6}] src_p $cl $cr src_n [expr {$cr + 2.6}] $rr src_p] {
    rect nwell [expr {$a - 0.3}] [expr {$y2low - 0.4}] [expr {$b + 0.3}] [expr {$y2 + 1.4}]
    strip n $a $b [expr {$y2 + 0.9}]
}
ring [expr {$ll - 1.5}] [expr {$y2low - 1.2}] [expr {$rr + 1.5}] [expr {$y2 + 2.2}]
foreach x [list [expr {$ll - 1.25}] [expr {$rr + 1.25}]] { vsstap $x [expr {$y2 + 1.95}] }

# DAC switches mirrored about the centre line, outn on the left, outp on the right
set xl [expr {$ll - 2.5}]
set xr [expr {$rr + 2.5}]
foreach {left right bit w nf} {M52 M51 4 8 2 M47 M46 3 8 1 M42 M41 2 4 1 M37 M36 1 2 1 M32 M31 0 1 1} {
    mos $left pmos [leftof $xl $nf 0.13] $y2 top $w 0.13 $nf [list [list top dac$bit ch2] {bottom outn ch2} [list gate offset$bit ch1]]
    mos $right pmos [rightof $xr $nf 0.13] $y2 top $w 0.13 $nf [list [list top dac$bit ch2] {bottom outp ch2} [list gate offset${bit}_b ch1]] 1
    set xl [mleft $left]
    set xr [mright $right]
}

# DAC inverters on the far left
set vddtaps {}
foreach {name bit} {M53 4 M48 3 M43 2 M38 1 M33 0} {
    mos $name pmos [leftof $xl 1 0.13] $y2 top 2 0.13 1 [list {top vdd tie} [list bottom offset${bit}_b ch1] [list gate offset$bit ch1]]
    lappend vddtaps [along $name 0 0.35]
    set xl [mleft $name]
}
set pleft $xl
set xl [expr {$xl - 1.6}]
set vsstaps {}
foreach {name bit} {M54 4 M49 3 M44 2 M39 1 M34 0} {
    mos $name nmos [leftof $xl 1 0.13] $y2 top 1 0.13 1 [list {top vss tie} [list bottom offset${bit}_b ch1] [list gate offset$bit ch1]]
    lappend vsstaps [along $name 0 0.35]
    set xl [mleft $name]
}
rect nwell [expr {$pleft - 0.3}] [expr {$y2 - 8.4}] [expr {$ll - 2.2}] [expr {$y2 + 1.4}]
strip n $pleft [expr {$ll - 2.5}] [expr {$y2 + 0.9}]
strip p $xl [expr {$pleft - 1.6}] [expr {$y2 + 0.9}]
set row2left $xl

# calibration gate on the right, beside the outp switches, each device in two halves with inp and inn
# swapped so that both nets get the same bars and diffusions
mos M20a pmos [rightof $xr 1 0.13] $y2 top 10 0.13 1 {{top inp ch1} {bottom inn ch1} {gate cal_en_b ch1}}
mos M20b pmos [rightof [mright M20a] 1 0.13] $y2 top 10 0.13 1 {{top inn ch1} {bottom inp ch1} {gate cal_en_b ch1}} 1
mos M21 pmos [rightof [mright M20b] 1 0.13] $y2 top 2 0.13 1 {{top vdd tie} {bottom cal_en_b ch1} {gate cal_en ch1}}
lappend vddtaps [along M21 0 0.35]
set pright [mright M21]
rect nwell [expr {$rr + 2.2}] [expr {$y2 - 10.4}] [expr {$pright + 0.3}] [expr {$y2 + 1.4}]
strip n [expr {$rr + 2.5}] $pright [expr {$y2 + 0.9}]
mos M19a nmos [rightof [expr {$pright + 1.6}] 2 0.13] $y2 top 10 0.13 2 {{top inp ch1} {bottom inn ch1} {gate cal_en ch1}}
mos M19b nmos [rightof [mright M19a] 2 0.13] $y2 top 10 0.13 2 {{top inn ch1} {bottom inp ch1} {gate cal_en ch1}} 1
mos M22 nmos [rightof [mright M19b] 1 0.13] $y2 top 1 0.13 1 {{top vss tie} {bottom cal_en_b ch1} {gate cal_en ch1}}
lappend vsstaps [along M22 0 0.35]
strip p [expr {$pright + 1.6}] [mright M22] [expr {$y2 + 0.9}]
set row2right [mright M22]

# row 3: degeneration switches mirrored about the centre line, M24 the off copy of M14, lp_mode load switches
mos M10 pmos [leftof 0.3 4 0.13] $y3 top 10 0.13 4 {{top deg_a ch3} {bottom deg_b ch3} {gate boost0 ch2}}
mos M11 pmos [rightof -0.3 4 0.13] $y3 top 10 0.13 4 {{top deg_c ch3} {bottom deg_b ch3} {gate boost1 ch2}} 1
mos M24 pmos [leftof [mleft M10] 4 0.13] $y3 top 10 0.13 4 {{top src_p ch3} {bottom deg_a ch3}}
mos M14 pmos [rightof [mright M11] 4 0.13] $y3 top 10 0.13 4 {{top src_n ch3} {bottom deg_c ch3} {gate lp_mode ch2}} 1
# M24's gate pad down to the vdd strip
lassign $mosinfo(M24) x
rect metal1 [expr {$x - 1.02 - 0.6 - 0.1}] [expr {$y3 + 0.14}] [expr {$x - 1.02 - 0.6 + 0.1}] [expr {$y3 + 0.9}]
mos M18 pmos [leftof [mleft M24] 20 0.13] $y3 top 10 0.13 20 {{top vdd tie} {bottom load_n ch3} {gate lp_mode ch2}}
mos M17 pmos [rightof [mright M14] 20 0.13] $y3 top 10 0.13 20 {{top vdd tie} {bottom load_p ch3} {gate lp_mode ch2}} 1

# DAC sources split into two mirrored halves beside the load switches, the LSB source alone on the right
set xl [mleft M18]
set xr [mright M17]
foreach {name bit nf} {M50 4 8 M45 3 4 M40 2 2 M35 1 1} {
    set terms [list {top vdd tie} [list bottom dac$bit ch2] {gate ibias ch2}]
    mos ${name}a pmos [leftof $xl $nf 0.5] $y3 top 2.65 0.5 $nf $terms
    mos ${name}b pmos [rightof $xr $nf 0.5] $y3 top 2.65 0.5 $nf $terms 1
    set xl [mleft ${name}a]
    set xr [mright ${name}b]
}
mos M30 pmos [rightof $xr 1 0.5] $y3 top 2.65 0.5 1 {{top vdd tie} {bottom dac0 ch2} {gate ibias ch2}} 1
set row3 [list $xl [mright M30]]
rect nwell [expr {[lindex $row3 0] - 0.3}] [expr {$y3 - 10.4}] [expr {[lindex $row3 1] + 0.3}] [expr {$y3 + 1.4}]
strip n [lindex $row3 0] [lindex $row3 1] [expr {$y3 + 0.9}]

# row 4: degeneration resistors and cap on the centre line, loads mirrored; the cap's plates are
# taken up on the side of their own switch
device C1 cap_cmim 0 [expr {$y4 - 12.6}] {w 23 l 23}
rect metal5 1.55 [expr {$y4 - 0.7}] 2.45 [expr {$y4 + 1.35}]
reach src_n ch3 2 [expr {$y4 + 0.9}] 5
rect metal6 -3.12 [expr {$y4 - 1.4}] -1.48 [expr {$y4 + 1.72}]
via 5 -2.3 [expr {$y4 + 0.9}]
reach src_p ch3 -2.3 [expr {$y4 + 0.9}] 5
res R3 -14.6 $y4 2 1.3 {{top deg_a ch3 -0.8} {bottom deg_b ch3 0.8}}
res R2 -17.6 $y4 2 3.4 {{top src_p ch3 -0.8} {bottom deg_a ch3 0.8}}
res R4 14.6 $y4 2 2.8 {{top deg_c ch3 0.8} {bottom deg_b ch3 -0.8}}
res R5 17.6 $y4 2 3.4 {{top src_n ch3 0.8} {bottom deg_c ch3 -0.8}}
res R7 -25 $y4 8 11.2 {{top load_n ch3} {bottom outn ch4 1}}
res R9 -36 $y4 8 11.2 {{top load_n ch3} {bottom vdd ch4}}
res R6 25 $y4 8 11.2 {{top load_p ch3} {bottom outp ch4 -1}}
res R8 36 $y4 8 11.2 {{top load_p ch3} {bottom vdd ch4}}

# row 5: fold sinks ABBA, cascodes mirrored, the nmos side of the bias on the left
mos M15a nmos -16.5 $y5 bottom 10 0.5 10 {{top fold_n ch4} {bottom vss tie} {gate nbias ch4}}
mos M16a nmos -5.5 $y5 bottom 10 0.5 10 {{top fold_p ch4} {bottom vss tie} {gate nbias ch4}}
mos M16b nmos 5.5 $y5 bottom 10 0.5 10 {{top fold_p ch4} {bottom vss tie} {gate cm_gate ch4}} 1
mos M15b nmos 16.5 $y5 bottom 10 0.5 10 {{top fold_n ch4} {bottom vss tie} {gate cm_gate ch4}} 1
mos M12 nmos [leftof [mleft M15a] 4 0.13] $y5 bottom 11 0.13 4 {{top fold_n ch4} {bottom outn ch4} {gate casc_bias ch4}}
mos M13 nmos [rightof [mright M15b] 4 0.13] $y5 bottom 11 0.13 4 {{top fold_p ch4} {bottom outp ch4} {gate casc_bias ch4}} 1
mos M23 nmos [leftof [mleft M12] 1 0.13] $y5 bottom 4 0.13 1 {{top nbias ch4} {bottom nbias_low ch4} {gate casc_bias ch4}}
mos M5 nmos [leftof [mleft M23] 1 0.5] $y5 bottom 9.9 0.5 1 {{top nbias_low ch4} {bottom vss tie} {gate nbias ch4}}
mos M7 nmos [leftof [mleft M5] 1 0.13] $y5 bottom 1 0.13 1 {{top casc_diode ch4} {bottom vss tie} {gate casc_diode ch4}}
set row5 [list [mleft M7] [mright M13]]
strip p [lindex $row5 0] [lindex $row5 1] [expr {$y5 - 0.9}]

# common-mode loop: the reference network on the left, replica, ota and hold on the right
# left-only nets in ch3 and ch4, right-only nets in ch3 and ch4, on tracks whose trunks stay in the middle
share ch3 ref_lp deg_b
share ch3 lp_mode_b deg_a
share ch3 ref_switch src_p
share ch3 ref_diode src_n
share ch4 ref_diode outp
share ch4 lp_mode fold_n
share ch4 lp_mode_b fold_p
share ch3 rep_load deg_b
share ch3 ota_a deg_a
share ch3 ota_b src_p
share ch3 cm_gate src_n
share ch3 ota_n deg_c
share ch3 run casc_bias
share ch3 timer load_p
share ch4 rep fold_n
share ch4 ota_tail outp
share ch4 ota_a fold_p
share ch4 ota_b nbias_low
share ch4 ota_n casc_diode
share ch4 timer outn

# row 3 left: reference current, its lp_mode copy and the divider switch
set row3left [place {
    {M55 pmos 10 0.5 2 {{top vdd tie} {bottom ref ch3} {gate ibias ch2}}}
    {M57 pmos 4 0.13 1 {{top ref_lp ch3} {bottom ref ch3} {gate lp_mode_b ch3}}}
    {M56 pmos 8.95 0.5 2 {{top vdd tie} {bottom ref_lp ch3} {gate ibias ch2}}}
    {M58 pmos 2 0.13 1 {{top vdd tie} {bottom lp_mode_b ch3} {gate lp_mode ch2}}}
    {M80 pmos 10 0.13 1 {{top vdd tie} {bottom ref_switch ch3} {gate hold ch3}}}
} [lindex $row3 0] left $y3 top 0]

# row 3 right: replica lp_mode switch, ota loads, hold timer and inverters
set row3right [place {
    {M29 pmos 10 0.13 2 {{top vdd tie} {bottom rep_load ch3} {gate lp_mode ch2}}}
    {M63 pmos 6 0.7 1 {{top vdd tie} {bottom ota_a ch3} {gate ota_a ch3}}}
    {M64 pmos 6 0.7 1 {{top vdd tie} {bottom ota_b ch3} {gate ota_b ch3}}}
    {M66 pmos 4 0.7 1 {{top vdd tie} {bottom ota_n ch3} {gate ota_a ch3}}}
    {M65 pmos 4 0.7 1 {{top vdd tie} {bottom cm_gate ch3} {gate ota_b ch3}}}
    {M78 pmos 0.5 0.13 1 {{top vdd tie} {bottom ota_a ch3} {gate run ch3}}}
    {M79 pmos 0.5 0.13 1 {{top vdd tie} {bottom ota_b ch3} {gate run ch3}}}
    {M71 pmos 4 0.5 1 {{top vdd tie} {bottom timer ch3} {gate ibias ch2}}}
    {M73 pmos 2 0.13 1 {{top vdd tie} {bottom hold ch3} {gate timer ch3}}}
    {M75 pmos 2 0.13 1 {{top vdd tie} {bottom run ch3} {gate hold ch3}}}
} [lindex $row3 1] right $y3 top 0]
set row3 [list $row3left $row3right]
rect nwell [expr {$row3left - 0.3}] [expr {$y3 - 10.4}] [expr {[lindex $row3 0] + 0.3}] [expr {$y3 + 1.4}]
rect nwell [expr {[lindex $row3 0] - 0.3}] [expr {$y3 - 10.4}] [expr {$row3right + 0.3}] [expr {$y3 + 1.4}]
strip n $row3left $row3right [expr {$y3 + 0.9}]

# row 4 left: reference divider, chained end to end so that each joint is a strap
set xr -43.6
foreach {name l terms} [list \
    R20 19.6 {{top ref_diode ch3}} \
    R19 19.6 {{top ref ch3}} \
    R15 24.25 {} \
    R14 24.25 {{top ref_switch ch3}} \
    R16 22.3 {{top ref ch3}} \
    R17 22.3 {} \
    R18 22.3 {}] {
    res $name $xr $y4 1 $l $terms
    set xr [expr {$xr - 2.2}]
}
strap [resend R20 bottom] [resend R19 bottom]
strap [resend R19 top] [resend R15 top]
strap [resend R15 bottom] [resend R14 bottom]
strap [resend R16 bottom] [resend R17 bottom]
strap [resend R17 top] [resend R18 top]

# row 5 left: lp_mode inverter and reference diode
set row5left [place {
    {M60 nmos 2 0.5 1 {{top ref_diode ch4} {bottom vss tie} {gate ref_diode ch4}}}
    {M59 nmos 1 0.13 1 {{top lp_mode_b ch4} {bottom vss tie} {gate lp_mode ch4}}}
} [expr {[lindex $row5 0] - 2}] left $y5 bottom 0]

# row 5 right: replica finger under its cascode, ota, tie and the hold timer
set row5right [place {
    {M28 nmos 5 0.13 1 {{top rep_fold ch4} {bottom rep ch4} {gate casc_bias ch4}} turn}
    {M27 nmos 10 0.5 1 {{top rep_fold ch4} {bottom vss tie} {gate cm_gate ch4}}}
    {gap 1.5}
    {M62 nmos 6 2 1 {{top ota_tail ch4} {bottom ota_b ch4} {gate rep ch4}}}
    {M61 nmos 6 2 1 {{top ota_tail ch4} {bottom ota_a ch4} {gate ref ch4}}}
    {M70 nmos 1 0.13 1 {{top ota_tail ch4} {bottom ota_switch ch4} {gate run ch4}}}
    {M69 nmos 2 2.5 1 {{top ota_switch ch4} {bottom vss tie} {gate nbias ch4}}}
    {M67 nmos 3 1.5 1 {{top ota_n ch4} {bottom vss tie} {gate ota_n ch4}}}
    {M68 nmos 3 1.5 1 {{top cm_gate ch4} {bottom vss tie} {gate ota_n ch4}}}
    {M77 nmos 2 0.13 1 {{top cm_gate ch4} {bottom nbias ch4} {gate hold ch4}}}
    {M76 nmos 1 0.13 1 {{top run ch4} {bottom vss tie} {gate hold ch4}}}
    {M74 nmos 1 0.13 1 {{top hold ch4} {bottom vss tie} {gate timer ch4}}}
    {M72 nmos 0.3 20 1 {{top timer ch4} {bottom vss tie} {gate ibias ch4}}}
} [lindex $row5 1] right $y5 bottom 0]
set row5 [list $row5left $row5right]
strip p $row5left $row5right [expr {$y5 - 0.9}]
# the narrow timer discharge gets metal1 under its contacts for the minimum area
foreach k {0 1} {
    set xk [along M72 $k]
    rect metal1 [expr {$xk - 0.15}] [expr {$y5 - 0.35}] [expr {$xk + 0.15}] [expr {$y5 + 0.1}]
}

# a resistor moved right in 0.1 um steps until the drops of its terminals find free columns
proc resfree {name x ytop w l terms} {
    global track
    set half [expr {$l / 2.0 + 0.28}]
    set yc [expr {$ytop + 0.9 - $half}]
    while 1 {
        set busy 0
        foreach term $terms {
            lassign $term which net chan
            set y [expr {$which eq "top" ? $yc + $half : $yc - $half}]
            if {[clash $net $x [expr {min($y, $track($chan,$net))}] [expr {max($y, $track($chan,$net))}]] ne ""} { set busy 1 }
        }
        if {!$busy} break
        set x [expr {$x + 0.1}]
    }
    res $name $x $ytop $w $l $terms
    return $x
}

# row 4 right: replica load and its lp_mode copy, placed after row 5 so that their drops avoid its own
set xr 45.5
foreach {name terms} {
    R10 {{bottom rep ch4}}
    R11 {}
    R12 {{bottom rep_load ch4}}
    R13 {{bottom vdd ch4}}} {
    set xr [expr {[resfree $name $xr $y4 1.6 11.27 $terms] + 2.8}]
}
strap [resend R10 top] [resend R11 top]
strap [resend R11 bottom] [resend R12 bottom]
strap [resend R12 top] [resend R13 top]

# timer cap on the right of row 4, its top plate to the timer, its bottom plate to the vss spine
set c2half 6.35
set c2x [expr {$xr + $c2half}]
set margin 0.65
while {[clash timer $c2x [expr {$y4 + 0.9}] $track(ch3,timer)] ne ""} { set c2x [expr {$c2x + 0.1}] }
set margin 0.45
set c2y [expr {$y4 - 1.6 - $c2half}]
device C2 cap_cmim $c2x $c2y [list w [expr {2 * $c2half}] l [expr {2 * $c2half}]]
rect metal6 [expr {$c2x - 0.82}] [expr {$c2y + $c2half - 0.3}] [expr {$c2x + 0.82}] [expr {$y4 + 1.72}]
via 5 $c2x [expr {$y4 + 0.9}]
reach timer ch3 $c2x [expr {$y4 + 0.9}] 5

# risers: src in the well gaps of the pair, fold beside the cap, out between the loads, bias in the left column
set xcol [expr {min([lindex $row1 0], $row2left, [lindex $row5 0], -40.2) - 1.5}]
riser src_p [expr {$cl - 1.3}] {ch1 ch3} -1
riser src_n [expr {$cr + 1.3}] {ch1 ch3}
riser fold_n -12.9 {ch2 ch4} -1
riser fold_p 12.9 {ch2 ch4}
riser outn -30.6 {ch2 ch4} -1
riser outp 30.6 {ch2 ch4}
riser casc_bias $xcol {ch1 ch3 ch4} -1
riser nbias [expr {$xcol - 1}] {ch1 ch4} -1
riser ibias [expr {$xcol - 4}] {ch1 ch2} -1
riser lp_mode [expr {$row3left - 1}] {ch2 ch4} -1
riser lp_mode_b [expr {$row5left - 1}] {ch3 ch4} -1
riser ref_diode [expr {$row5left - 2}] {ch3 ch4} -1
set xriser [expr {max($row3right, $row5right) + 1}]
set margin 0.65
foreach net {cm_gate ota_a ota_b ota_n run hold ref timer rep_load} {
    riser $net $xriser {ch3 ch4}
}
riser ibias $xriser {ch2 ch4}
set margin 0.45

# bias resistor kept straight in the left column
res R1 [expr {$xcol - 2.5}] [expr {$y4 - 2}] 0.5 38 {{top casc_bias ch3} {bottom casc_diode ch4}}

# vdd: metal5 spine on the left, one strap for each pmos row
set spine [expr {$xcol - 5.5}]
set xright [expr {max([lindex $row1 1], $row2right, [lindex $row3 1], [lindex $row5 1], 40.2)}]
rect metal5 [expr {$spine - 1.5}] [expr {$y5 - 2.5}] [expr {$spine + 1.5}] 1.9
# taps along a supply bar every step, leaving out those that would meet a drop
proc bartaps {name y step} {
    global mosinfo
    lassign $mosinfo($name) x s nf p
    for {set d 0.35} {$d < $nf * $p} {set d [expr {$d + $step}]} {
        set tap [along $name 0 $d]
        if {[clash vdd $tap $y $y] eq ""} { vddtap $tap $y $y }
    }
}
foreach name {M6 M4 M1 M2a M3a M3b M2b} { bartaps $name 0.9 2.2 }
rect metal5 $spine -0.1 [lindex $row1 1] 1.9
foreach name {M18 M17 M50a M50b M45a M45b M40a M40b M35a M35b M30 M55 M56 M58 M80 M29 M63 M64 M66 M65 M78 M79 M71 M73 M75} {
    bartaps $name [expr {$y3 + 0.9}] 2.2
}
rect metal5 $spine [expr {$y3 - 0.1}] [lindex $row3 1] [expr {$y3 + 1.9}]
foreach x $vddtaps { vddtap $x [expr {$y2 + 0.9}] [expr {$y2 - 3}] }
rect metal5 $spine [expr {$y2 - 4}] $pright [expr {$y2 - 2}]
lappend span(ch4,vdd) $spine
vertical vdd $spine $track(ch4,vdd) $track(ch4,vdd)
stack 3 5 $spine $track(ch4,vdd)

# vss: TopMetal1 spine on the right, straps over the substrate strips
set vspine [expr {$xright + 3}]
rect metal6 [expr {$vspine - 1.5}] [expr {$y5 - 2.5}] [expr {$vspine + 1.5}] [expr {$y2 + 2.8}]
foreach x $vsstaps { vsstap $x [expr {$y2 + 0.9}] }
rect metal6 $row2left [expr {$y2 - 0.6}] $vspine [expr {$y2 + 2.4}]
foreach name {M15a M16a M16b M15b M5 M7 M60 M59 M27 M69 M67 M68 M76 M74 M72} {
    lassign $mosinfo($name) x s nf p
    for {set d 0.1} {$d < ($nf - 1) * $p + 0.5} {set d [expr {$d + 2.2}]} {
        set tap [along $name 1 $d]
        if {[clash vss $tap [expr {$y5 - 0.9}] [expr {$y5 - 0.9}]] eq ""} { vsstap $tap [expr {$y5 - 0.9}] }
    }
}
lassign [resend R18 bottom] x y
rect metal6 [expr {$x - 0.82}] [expr {$y5 - 2.4}] $vspine [expr {$y5 + 0.6}]
rect metal6 [expr {$x - 0.82}] [expr {$y5 - 2.4}] [expr {$x + 0.82}] [expr {$y + 0.82}]
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
stack 2 5 $x $y
via 5 $x $y

# C2's bottom plate out to the vss spine on metal5
rect metal5 [expr {$c2x + $c2half + 0.2}] [expr {$c2y - 0.45}] [expr {$vspine + 0.45}] [expr {$c2y + 0.45}]
via 5 $vspine $c2y

match ch1 inp inn
match ch1 src_p src_n 1
match ch2 fold_n fold_p 1
match ch4 fold_n fold_p 1

trunks

# ports on metal
foreach {net chan} {inp ch1 inn ch1 outp ch2 outn ch2 ibias ch1 cal_en ch1 lp_mode ch2 boost0 ch2 boost1 ch2
                    offset0 ch1 offset1 ch1 offset2 ch1 offset3 ch1 offset4 ch1} {
    set x [lindex [lsort -real $span($chan,$net)] 0]
    pin $net metal3 [expr {$x - 0.15}] [expr {$track($chan,$net) - 0.1}] [expr {$x + 0.15}] [expr {$track($chan,$net) + 0.1}]
}
pin vdd metal5 [expr {$spine - 1}] -1 [expr {$spine + 1}] 1
pin vss metal6 [expr {$vspine - 1}] [expr {$y5 - 2}] [expr {$vspine + 1}] [expr {$y5}]

property MASKHINTS_EXTBLOCK $extblock
select top cell
file mkdir build/layout
gds write build/layout/rx_ctle.gds
quit -noprompt
