load laiqor_mdac_array
select top cell
edit
drc off

# unit grid, ten columns by six rows with the dummy ring outside
set x0 8.0
set y0 30.0
set pitchx 11.0
set pitchy 9.5
set xmid [expr {$x0 + 4.5 * $pitchx}]
set xwest [expr {$x0 - 6.0}]
set mirror 0

proc colx {c} { global x0 pitchx; expr {$x0 + $c * $pitchx} }
proc rowy {r} { global y0 pitchy; expr {$y0 + $r * $pitchy} }

# set B is drawn by the same code, mirrored about xmid
proc mx {x} {
    global mirror xmid
    if {$mirror} { return [expr {2.0 * $xmid - $x}] }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [format %.3fum $a] [format %.3fum $y1] [format %.3fum $b] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.23
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal4 $x $y 0.75
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

proc hline {layer xa xb y half} {
    rect $layer $xa [expr {$y - $half}] $xb [expr {$y + $half}]
}

proc vline {layer x ya yb half} {
    rect $layer [expr {$x - $half}] $ya [expr {$x + $half}] $yb
}

proc tag {net layer x y} {
    set a [mx $x]
    box [format %.3fum [expr {$a - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$a + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
}

proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    load laiqor_mdac_array
    select top cell
    edit
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round([mx $x] * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    global mirror
    if {$mirror && [string match *cap_mim* $device]} { sideways }
    select clear
}

proc unit {name x y} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w 7.76 l 7.76
}

proc tap {kind xa xb y} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    hline $diff $xa $xb $y 0.25
    hline locali [expr {$xa + 0.22}] [expr {$xb - 0.22}] $y 0.085
    hline $cont [expr {$xa + 0.3}] [expr {$xb - 0.3}] $y 0.085
    hline metal1 [expr {$xa + 0.3}] [expr {$xb - 0.3}] $y 0.145
    hline mcon [expr {$xa + 0.45}] [expr {$xb - 0.45}] $y 0.085
}

# levels
set ytopn [expr {[rowy 0] - 5.2}]
set ytopp [expr {$ytopn - 3.2}]
set yswitch [expr {[rowy 0] - 16.4}]
set ychannel [expr {[rowy 5] + 5.6}]
set ybank [expr {[rowy 5] + 11.0}]
set rowpitch 8.0
set ytop [expr {$ybank + 4 * $rowpitch}]
set ynorth [expr {$ytop + 4.5}]

# bottom-plate nets: channel line, array track offset, bank column
set channel {bs_p 0 bf_p 1 bf_n 2 bs_n 3}
set track {S 3.48 F 4.08}
set buscolumn {1 bs_p 2 bf_p 3 bf_n 4 bs_n}
set pattern {1 {p S F F S} 2 {n F S S F} 3 {n S F F S} 4 {p F S S F}}

# source spines west of the bank, joined on the north lines
set spine {vcm 0 vinp 1 vinn 2 vrefp 3 vrefn 4 outp 5 outn 6}
set north {vcm 0 vinp 1 vinn 2 vrefp 3 vrefn 4 avdd 5}
proc spinex {net} { global spine x0; expr {$x0 + 4.4 - 0.9 * [dict get $spine $net]} }
proc northy {net} { global north ynorth; expr {$ynorth + 0.8 * [dict get $north $net]} }
proc channely {net} { global channel ychannel; expr {$ychannel + [dict get $channel $net]} }

# south lines toward the OTA
# The avss lines keep outp and outn off the summing nodes, and vcmi runs between sump and
# sumn so that both see the same neighbours.
set south {avss -3.0 sump -4.4 vcmi -5.8 sumn -7.2 shield -8.6 outp -10.0 outn -10.8}
proc southy {net} { global south yswitch; expr {$yswitch + [dict get $south $net]} }

# bank cells: row, column, switch, bottom-plate net, gate side, source offset, bus column
set cells {
    0 1 rst   bs_p  1  0.6 1
    0 2 rst   bf_p  1  0.6 2
    0 3 rst   bf_n  1  0.6 3
    0 4 rst   bs_n  1  0.6 4
    1 1 csout bs_p  1  0.6 1
    1 2 cfout bf_p -1  0.6 2
    1 3 cfout bf_n -1  1.4 3
    1 4 csout bs_n  1  1.4 4
    2 1 vin   bs_p  1  0.6 1
    2 2 vin   bf_p  1  0.6 2
    2 3 vin   bf_n  1  1.4 3
    2 4 vin   bs_n  1  1.4 4
    3 1 dacz  bs_p  1  0.6 1
    3 2 dacp  bs_p -1  1.4 1
    3 3 dacp  bs_n -1 -1.4 4
    3 4 dacz  bs_n  1  0.6 4
    4 1 dacm  bs_p  1  0.6 1
    4 4 dacm  bs_n  1  1.4 4
}
set sources {rst {vcm vcm} csout {outp outn} cfout {outp outn} vin {vinp vinn}
    dacz {vcm vcm} dacp {vrefp vrefn} dacm {vrefn vrefp}}
set sizes {rst {2 2} dacz {4 6}}

# transmission gate, nfet beside pfet
proc gate_pair {xc yb wn nf ys side gny gpy drainx} {
    set xn [expr {$xc - 3.9}]
    set ysrc [expr {$yb + $ys}]
    set ydrn [expr {$yb - 0.6}]
    via1 [expr {$xn - 0.22}] $ysrc
    via1 [expr {$xn + 0.22}] $ydrn
    set last 0
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$xc + ($k - $nf / 2.0) * 0.64}]
        if {$k % 2 == 0} {
            via1 $xs $ysrc
            set last $xs
        } else {
            via1 $xs $ydrn
        }
    }
    hline metal2 [expr {$xn - 0.9}] [expr {$last + 0.16}] $ysrc 0.16
    via2 [expr {$xn - 0.67}] $ysrc
    set lastdrain [expr {$xc + ($nf / 2.0 - ($nf % 2 ? 0 : 1)) * 0.64}]
    hline metal2 [expr {min($xn + 0.06, $drainx)}] [expr {max($lastdrain + 0.16, $drainx)}] $ydrn 0.16

    # Both gate pads are widened, the unused one only to meet the metal1 minimum area.
    set xa [expr {$xc + (0.5 - $nf / 2.0) * 0.64 - 0.155}]
    set xb [expr {$xc + ($nf / 2.0 - 0.5) * 0.64 + 0.155}]
    foreach s {1 -1} {
        rect metal1 [expr {$xn - 0.16}] [expr {$yb + $s * ($wn / 2.0 + 0.16)}] \
            [expr {$xn + 0.16}] [expr {$yb + $s * ($wn / 2.0 + 0.7)}]
        rect metal1 $xa [expr {$yb + $s * 2.205}] $xb [expr {$yb + $s * 2.75}]
    }
    set s $side
    set yvia [expr {$yb + $s * ($wn / 2.0 + 0.48)}]
    via1 $xn $yvia
    vline metal2 $xn $yvia $gny 0.16
    via2 $xn $gny

    set yvia [expr {$yb + $s * 2.48}]
    via1 $xc $yvia
    vline metal2 $xc $yvia $gpy 0.16
    via2 $xc $gpy
}

foreach set {a b} flip {0 1} {
    set mirror $flip

    # active units, Cs and Cf of both sides in common centroid
    foreach {j cols} $pattern {
        set side [lindex $cols 0]
        set xc [colx $j]
        for {set i 1} {$i <= 4} {incr i} {
            set kind [lindex $cols $i]
            set yc [rowy $i]
            set role [expr {$kind eq "S" ? "cs" : "cf"}]
            unit ${set}_${role}_${side}_${j}${i} $xc $yc
            via4 [expr {$xc - 0.73}] $yc
            via2 [expr {$xc + [dict get $track $kind]}] $yc
        }
        foreach kind {S F} {
            set net b[string tolower $kind]_$side
            vline metal2 [expr {$xc + [dict get $track $kind]}] [expr {[rowy 1] - 0.23}] \
                [expr {[channely $net] + 0.23}] 0.2
            via2 [expr {$xc + [dict get $track $kind]}] [channely $net]
        }
        set yend [expr {$side eq "p" ? $ytopp : $ytopn}]
        rect metal5 [expr {$xc - 1.53}] [expr {[rowy 4] + 0.8}] [expr {$xc + 0.07}] [expr {$yend - 0.8}]
    }

    # dummy ring, both plates on avss
    set ring {}
    for {set c 0} {$c <= 4} {incr c} { lappend ring $c 0 $c 5 }
    for {set r 1} {$r <= 4} {incr r} { lappend ring 0 $r }
    foreach {c r} $ring {
        set xc [colx $c]
        set yc [rowy $r]
        unit ${set}_dummy_${c}${r} $xc $yc
        rect metal4 [expr {$xc + 2.9}] [expr {$yc - 3.6}] [expr {$xc + 4.4}] [expr {$yc + 3.6}]
    }
    for {set c 0} {$c < 5} {incr c} {
        foreach r {0 5} {
            rect metal3 [expr {[colx $c] + 4.5}] [expr {[rowy $r] - 3.0}] \
                [expr {[colx [expr {$c + 1}]] - 4.5}] [expr {[rowy $r] + 3.0}]
        }
    }
    for {set r 0} {$r < 5} {incr r} {
        rect metal3 [expr {[colx 0] - 3.0}] [expr {[rowy $r] + 4.0}] \
            [expr {[colx 0] + 3.0}] [expr {[rowy [expr {$r + 1}]] - 4.0}]
    }

    # bottom-plate channel lines
    foreach net {bs_p bf_p bf_n bs_n} {
        set xs {}
        foreach {j cols} $pattern {
            if {[string index $net end] eq [lindex $cols 0]} {
                lappend xs [expr {[colx $j] + [dict get $track [string toupper [string index $net 1]]]}]
            }
        }
        foreach {j bus} $buscolumn {
            if {$bus eq $net} { lappend xs [expr {[colx $j] + 2.73}] }
        }
        set xs [lsort -real $xs]
        hline metal3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] [channely $net] 0.25
    }

    # summing-side plates joined on metal5, brought down on metal4
    # The n join runs on to a spacing from the p straps and is 0.5 um wider, over the dummy row, to
    # make up for the longer p straps, and both joins sit clear of the substrate tap. The supply
    # rejection depends on the two summing nodes having the same load to avss.
    set xtn [expr {([colx 2] + [colx 3]) / 2.0 - 0.73}]
    set xtp [expr {$x0 + 17.0}]
    rect metal5 [expr {[colx 1] + 1.67}] [expr {$ytopn - 0.8}] [expr {[colx 4] - 3.13}] [expr {$ytopn + 1.3}]
    rect metal5 [expr {[colx 1] - 1.53}] [expr {$ytopp - 0.8}] [expr {[colx 4] + 0.07}] [expr {$ytopp + 0.8}]
    via4 $xtn $ytopn
    via4 $xtp $ytopp
    foreach x [list $xtn $xtp] ytap [list $ytopn $ytopp] sum {sumn sump} name {n p} {
        vline metal4 $x [expr {$yswitch + 0.6}] $ytap 0.3
        via3 $x [expr {$yswitch + 0.6}]
        via2 $x [expr {$yswitch + 0.6}]

        # top-plate switches to vcmi and to the summing node
        place sky130_fd_pr__nfet_01v8 ${set}_topcm_$name [expr {$x - 0.6}] $yswitch w 4 l 0.15 nf 1 guard 0
        place sky130_fd_pr__nfet_01v8 ${set}_topsum_$name [expr {$x + 0.6}] $yswitch w 4 l 0.15 nf 1 guard 0
        via1 [expr {$x - 0.38}] [expr {$yswitch + 0.6}]
        via1 [expr {$x + 0.38}] [expr {$yswitch + 0.6}]
        hline metal2 [expr {$x - 0.54}] [expr {$x + 0.54}] [expr {$yswitch + 0.6}] 0.16
        foreach dx {-0.82 0.82} net [list vcmi $sum] {
            via1 [expr {$x + $dx}] [expr {$yswitch - 0.6}]
            vline metal2 [expr {$x + $dx}] [expr {$yswitch - 0.6}] [southy $net] 0.16
            via2 [expr {$x + $dx}] [southy $net]
        }
        foreach dx {-0.6 0.6} yg {3.2 3.9} {
            set xg [expr {$x + $dx}]
            rect metal1 [expr {$xg - 0.16}] [expr {$yswitch + 2.16}] [expr {$xg + 0.16}] [expr {$yswitch + 2.7}]
            rect metal1 [expr {$xg - 0.16}] [expr {$yswitch - 2.7}] [expr {$xg + 0.16}] [expr {$yswitch - 2.16}]
            via1 $xg [expr {$yswitch + 2.48}]
            vline metal2 $xg [expr {$yswitch + 2.48}] [expr {$yswitch + $yg}] 0.16
            via2 $xg [expr {$yswitch + $yg}]
        }
    }
    # The topcm line runs on past the n switch, so that both metal4 drops cross it.
    hline metal3 $xwest [expr {$xtn + 0.8}] [expr {$yswitch + 3.2}] 0.2
    hline metal3 $xwest [expr {$xtn + 0.8}] [expr {$yswitch + 3.9}] 0.2
    tag ${set}_topcm metal3 [expr {$xwest + 0.2}] [expr {$yswitch + 3.2}]
    tag ${set}_topsum metal3 [expr {$xwest + 0.2}] [expr {$yswitch + 3.9}]

    # switch bank above the channel, a bus for each bottom-plate net
    set lines {}
    set bustop {}
    foreach {row j switch bus side ys busj} $cells {
        set yb [expr {$ybank + $row * $rowpitch}]
        set xc [colx $j]
        set xn [expr {$xc - 3.9}]
        set src [lindex [dict get $sources $switch] [string match *_n $bus]]
        lassign {4 5} wn nf
        if {[dict exists $sizes $switch]} { lassign [dict get $sizes $switch] wn nf }
        set drainx [expr {[colx $busj] + ($busj < $j ? 2.5 : 2.96)}]
        set gny [expr {$yb + $side * 2.9}]
        set gpy [expr {$yb + $side * 3.6}]
        place sky130_fd_pr__nfet_01v8_lvt ${set}_n${switch}_$bus $xn $yb w $wn l 0.15 nf 1 guard 0
        place sky130_fd_pr__pfet_01v8_lvt ${set}_p${switch}_$bus $xc $yb w 4 l 0.35 nf $nf guard 0
        gate_pair $xc $yb $wn $nf $ys $side $gny $gpy $drainx
        dict lappend lines "$src [expr {$yb + $ys}]" [expr {$xn - 0.67}]
        dict lappend lines "${set}_$switch $gny" $xn
        dict lappend lines "${set}_${switch}_b $gpy" $xc
        dict set bustop $busj [expr {$yb - 0.44}]
    }

    # output reset gate between outp and outn, set A only
    if {$set eq "a"} {
        set xc [colx 2]
        set xn [expr {$xc - 3.9}]
        set yb [expr {$ybank + 4 * $rowpitch}]
        place sky130_fd_pr__nfet_01v8_lvt nreset_out $xn $yb w 4 l 0.15 nf 1 guard 0
        place sky130_fd_pr__pfet_01v8_lvt preset_out $xc $yb w 4 l 0.35 nf 5 guard 0
        gate_pair $xc $yb 4 5 -1.4 -1 [expr {$yb - 2.9}] [expr {$yb - 3.6}] [expr {$xc + 2.96}]
        via2 [expr {$xc + 2.73}] [expr {$yb - 0.6}]
        dict lappend lines "outp [expr {$yb - 1.4}]" [expr {$xn - 0.67}]
        dict lappend lines "outn [expr {$yb - 0.6}]" [expr {$xc + 2.73}]
        dict lappend lines "otarst [expr {$yb - 2.9}]" $xn
        dict lappend lines "otarst_b [expr {$yb - 3.6}]" $xc
    }

    # row lines, sources to the spines and gates to the west edge
    set spans {}
    dict for {key xs} $lines {
        lassign $key net y
        set xend [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine $net]} {
            set xs0 [spinex $net]
            hline metal3 [expr {$xs0 - 0.2}] [expr {$xend + 0.2}] $y 0.2
            via2 $xs0 $y
            dict lappend spans $net $y
        } else {
            hline metal3 $xwest [expr {$xend + 0.2}] $y 0.2
            tag $net metal3 [expr {$xwest + 0.2}] $y
        }
    }
    dict for {net ys} $spans {
        if {[dict exists $north $net]} {
            lappend ys [northy $net]
        } else {
            lappend ys [southy $net]
            via2 [spinex $net] [southy $net]
        }
        vline metal2 [spinex $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.23}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.23}] 0.23
        if {[dict exists $north $net]} { via2 [spinex $net] [northy $net] }
    }

    # column buses down to the channel, wells and taps
    foreach {j bus} $buscolumn {
        set xc [colx $j]
        rect metal2 [expr {$xc + 2.5}] [expr {[channely $bus] - 0.23}] \
            [expr {$xc + 2.96}] [dict get $bustop $j]
        via2 [expr {$xc + 2.73}] [channely $bus]
        rect nwell [expr {$xc - 2.6}] [expr {$ybank - 2.8}] [expr {$xc + 2.6}] [expr {$ytop + 4.95}]
        tap n [expr {$xc - 1.5}] [expr {$xc + 1.5}] [expr {$ytop + 4.4}]
    }

    # well and substrate taps between bank rows, within the latch-up distance
    for {set k 0} {$k < 4} {incr k} {
        set yb [expr {$ybank + $k * $rowpitch}]
        foreach {j bus} $buscolumn {
            set xc [colx $j]
            tap n [expr {$xc - 1.5}] [expr {$xc + 1.5}] [expr {$yb + 3.55}]
            tap p [expr {$xc - 5.2}] [expr {$xc - 2.95}] [expr {$yb + 4.45}]
        }
    }

    # dummies to avss, above and below the array
    set xtab [expr {[colx 0] - 4.0}]
    set yptap [expr {$ybank - 3.35}]
    rect metal3 [expr {$xtab - 0.5}] [expr {[rowy 5] + 3.9}] [expr {$xtab + 0.5}] [expr {[rowy 5] + 5.6}]
    via2 $xtab [expr {[rowy 5] + 5.3}]
    vline metal2 $xtab [expr {[rowy 5] + 5.3}] $yptap 0.23
    via1 $xtab $yptap
    set ysouthtap [expr {$yswitch + 5.6}]
    rect metal3 [expr {$xtab - 0.5}] [expr {$ysouthtap - 0.2}] [expr {$xtab + 0.5}] [expr {[rowy 0] - 3.9}]
    via2 $xtab $ysouthtap
    via1 $xtab $ysouthtap
}
set mirror 0

# substrate taps and supply lines across the whole cell
tap p [expr {$xtab - 0.4}] [expr {2.0 * $xmid - $xtab + 0.4}] $yptap
tap p [expr {$xtab - 0.4}] [expr {2.0 * $xmid - $xtab + 0.4}] $ysouthtap
hline metal1 [expr {[colx 1] - 1.2}] [expr {[colx 8] + 5.75}] [expr {$ytop + 4.4}] 0.145
for {set k 0} {$k < 4} {incr k} {
    set yb [expr {$ybank + $k * $rowpitch}]
    hline metal1 [expr {[colx 1] - 1.2}] [expr {[colx 8] + 5.75}] [expr {$yb + 3.55}] 0.145
    hline metal1 [expr {[colx 1] - 5.4}] [expr {[colx 8] + 2.95}] [expr {$yb + 4.45}] 0.145
}
vline metal1 [expr {[colx 8] + 5.6}] [expr {$ybank + 3.4}] [expr {$ytop + 4.6}] 0.15
vline metal1 [expr {[colx 1] - 5.25}] [expr {$yptap - 0.2}] [expr {$ybank + 3 * $rowpitch + 4.6}] 0.15
via1 $xmid [expr {$ytop + 4.4}]
vline metal2 $xmid [expr {$ytop + 4.4}] [northy avdd] 0.23
via2 $xmid [northy avdd]
foreach {net index} $north {
    hline metal3 [expr {[spinex outn] - 0.3}] [expr {2.0 * $xmid - [spinex outn] + 0.3}] [northy $net] 0.2
    tag $net metal3 $xmid [northy $net]
}
tag avss metal1 $xmid $yptap
tag avss metal3 $xmid [southy avss]

# south lines, summing-node reset pair and ports toward the OTA
foreach {net dy} $south {
    set xa [expr {$x0 + 17.0 - 1.1}]
    if {$net in {outp outn}} { set xa [expr {[spinex outn] - 0.3}] }
    if {$net in {avss shield}} { set xa [expr {$x0 + 13.2}] }
    hline metal3 $xa [expr {2.0 * $xmid - $xa}] [southy $net] 0.2
    if {$net ni {avss shield}} { tag $net metal3 $xmid [southy $net] }
}
foreach mirror {0 1} {
    set x [expr {$x0 + 13.5}]
    via1 $x $ysouthtap
    vline metal2 $x [southy shield] $ysouthtap 0.23
    via2 $x [southy avss]
    via2 $x [southy shield]
}
set mirror 0
place sky130_fd_pr__nfet_01v8 reset_sump [expr {$xmid - 0.6}] $yswitch w 4 l 0.15 nf 1 guard 0
place sky130_fd_pr__nfet_01v8 reset_sumn [expr {$xmid + 0.6}] $yswitch w 4 l 0.15 nf 1 guard 0
via1 [expr {$xmid - 0.38}] [expr {$yswitch + 0.6}]
via1 [expr {$xmid + 0.38}] [expr {$yswitch + 0.6}]
hline metal2 [expr {$xmid - 0.54}] [expr {$xmid + 0.54}] [expr {$yswitch + 0.6}] 0.16
vline metal2 $xmid [expr {$yswitch + 0.6}] [southy vcmi] 0.16
via2 $xmid [southy vcmi]
foreach dx {-0.82 0.82} net {sump sumn} {
    via1 [expr {$xmid + $dx}] [expr {$yswitch - 0.6}]
    vline metal2 [expr {$xmid + $dx}] [expr {$yswitch - 0.6}] [southy $net] 0.16
    via2 [expr {$xmid + $dx}] [southy $net]
}
foreach dx {-0.6 0.6} {
    set xg [expr {$xmid + $dx}]
    rect metal1 [expr {$xg - 0.16}] [expr {$yswitch + 2.16}] [expr {$xg + 0.16}] [expr {$yswitch + 2.7}]
    rect metal1 [expr {$xg - 0.16}] [expr {$yswitch - 2.7}] [expr {$xg + 0.16}] [expr {$yswitch - 2.16}]
    via1 $xg [expr {$yswitch + 2.48}]
    vline metal2 $xg [expr {$yswitch + 2.48}] [expr {$yswitch + 4.6}] 0.16
    via2 $xg [expr {$yswitch + 4.6}]
}

# otarst reaches both the summing-node pair and the output gate
# The line runs on to the east edge only so that both sets see the same coupling.
set xreset [expr {$xwest + 0.7}]
hline metal3 $xwest [expr {2.0 * $xmid - $xwest}] [expr {$yswitch + 4.6}] 0.2
via2 $xreset [expr {$yswitch + 4.6}]
vline metal2 $xreset [expr {$yswitch + 4.6}] [expr {$ybank + 4 * $rowpitch - 2.9}] 0.16
via2 $xreset [expr {$ybank + 4 * $rowpitch - 2.9}]

gds write build/layout/laiqor_mdac_array.gds
quit -noprompt
