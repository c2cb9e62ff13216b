drc off
units microns
cellname create laiqor_ota
load laiqor_ota

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc edit_top {} {
    load laiqor_ota
    select top cell
    edit
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via12 {x y} { via1 $x $y; via2 $x $y }

# one cell per parameter set, placed by its origin
set generated [dict create]
proc device {name type x y orient args} {
    global generated
    set key [list $type {*}$args]
    edit_top
    if {![dict exists $generated $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        edit_top
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    set def [dict get $generated $key]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orient eq ""} {
        getcell $def child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $def $orient child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
    edit_top
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# contact the guard rings on the bottom side only, because the generator's corner contacts break mcon spacing when every side is contacted
set guarded {guard 1 topc 1 botc 1 viagt 0 viagb 100 viagl 0 viagr 0}

# source and drain stripe centers of a generated device
proc stripes {x l nf} {
    set dx [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x - $dx + 0.145 + $k * ($l + 0.29)}]
    }
    return $list
}

# gate pads joined at both ends, tab up through the uncontacted top of the ring
proc gatebar {x yc l nf wf tabx tabtop pad} {
    set dx [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
    set x1 [expr {$x - $dx + 0.31}]
    set x2 [expr {$x + $dx - 0.31}]
    set top1 [expr {$yc + $wf / 2.0 + $pad}]
    rect m1 $x1 $top1 $x2 [expr {$top1 + 0.23}]
    set bot1 [expr {$yc - $wf / 2.0 - $pad}]
    rect m1 $x1 [expr {$bot1 - 0.23}] $x2 $bot1
    rect m1 [expr {$tabx - 0.15}] $top1 [expr {$tabx + 0.15}] [expr {$tabtop + 0.16}]
    via1 $tabx $tabtop
}

# sources to the ring on a strap, drains on their own strap
proc straps {x yc l nf wf ring {ringy 0.9}} {
    set dx [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
    set ys [expr {$yc - $wf / 4.0}]
    set yd [expr {$yc + $wf / 4.0}]
    set k 0
    set drains {}
    foreach sx [stripes $x $l $nf] {
        if {$k % 2 == 0} {
            via1 $sx $ys
        } else {
            via1 $sx $yd
            lappend drains $sx
        }
        incr k
    }
    if {$ring} {
        set rx [expr {$dx + 0.54 - 0.16}]
        set ybottom [expr {$yc - $wf / 2.0 - $ringy + 0.1}]
        foreach side {-1 1} {
            set sx [expr {$x + $side * $rx}]
            via1 $sx $ys
            rect m1 [expr {$sx - 0.16}] $ybottom [expr {$sx + 0.16}] $ys
        }
        hwire m2 $ys [expr {$x - $rx}] [expr {$x + $rx}] 0.32
    }
    if {[llength $drains] > 1} {
        hwire m2 $yd [lindex $drains 0] [lindex $drains end] 0.32
    }
    return [list $ys $yd [lindex $drains 0] [lindex $drains end]]
}

# tap ring drawn by hand, metal on the sides listed
proc tapring {diff cont x1 y1 x2 y2 width sides} {
    set w $width
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                            $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 \
                            [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li $a $b $c $d
    }
    set m [expr {($w - 0.17) / 2.0}]
    rect $cont [expr {$x1 + $w}] [expr {$y1 + $m}] [expr {$x2 - $w}] [expr {$y1 + $w - $m}]
    rect $cont [expr {$x1 + $w}] [expr {$y2 - $w + $m}] [expr {$x2 - $w}] [expr {$y2 - $m}]
    rect $cont [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x1 + $w - $m}] [expr {$y2 - $m}]
    rect $cont [expr {$x2 - $w + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    foreach side $sides {
        switch $side {
            b { set r [list [expr {$x1 + $w}] $y1 [expr {$x2 - $w}] [expr {$y1 + $w}] 0.2 $m] }
            t { set r [list [expr {$x1 + $w}] [expr {$y2 - $w}] [expr {$x2 - $w}] $y2 0.2 $m] }
            l { set r [list $x1 $y1 [expr {$x1 + $w}] $y2 $m 0.2] }
            r { set r [list [expr {$x2 - $w}] $y1 $x2 $y2 $m 0.2] }
        }
        lassign $r a b c d mx my
        rect m1 $a $b $c $d
        rect viali [expr {$a + $mx}] [expr {$b + $my}] [expr {$c - $mx}] [expr {$d - $my}]
    }
}

proc tapstrip {diff cont x1 x2 y1 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set m [expr {($y2 - $y1 - 0.17) / 2.0}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y1 + $m}] [expr {$x2 - 0.2}] [expr {$y2 - $m}]
    rect m1 $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.25}] [expr {$y1 + $m}] [expr {$x2 - 0.25}] [expr {$y2 - $m}]
}

set left -40.3
set right 39.7

# rails and edge trunks
rect m1 $left 0 $right 1.2
rect m1 $left 32.0 $right 33.2
set avss_x -39.8
set avdd_x 39.5
set outn_x -38.5
set outp_x 38.2

# second stage, first-stage loads and the CMFB diode
set ynout 5.15
set ynload 4.9
set yndiode 4.3
device Moutn sky130_fd_pr__nfet_01v8_lvt -25 $ynout "" w 6.5 l 2 nf 8 {*}$guarded
device Moutp sky130_fd_pr__nfet_01v8_lvt 25 $ynout "" w 6.5 l 2 nf 8 {*}$guarded
device Mloadn sky130_fd_pr__nfet_01v8 -9.5 $ynload "" w 6 l 2 nf 2 {*}$guarded
device Mloadp sky130_fd_pr__nfet_01v8 9.5 $ynload "" w 6 l 2 nf 2 {*}$guarded
device Mcmdiode sky130_fd_pr__nfet_01v8 0 $yndiode "" w 4.8 l 2 nf 2 {*}$guarded

# output loads, tail, bias diode and CMFB control
set ypfet 37.95
device Mloadoutn sky130_fd_pr__pfet_01v8 -27.5 $ypfet "" w 8 l 1 nf 16 {*}$guarded
device Mloadoutp sky130_fd_pr__pfet_01v8 27.5 $ypfet "" w 8 l 1 nf 16 {*}$guarded
device Mbias sky130_fd_pr__pfet_01v8 -9.4 $ypfet "" w 8 l 1 nf 2 {*}$guarded
device Mtail sky130_fd_pr__pfet_01v8 0 $ypfet "" w 8 l 1 nf 10 {*}$guarded
device Mcmctrl sky130_fd_pr__pfet_01v8 10.7 $ypfet "" w 8 l 1 nf 4 {*}$guarded

# zero resistors and Miller capacitors, bottom-plate contacts outward
# the kit draws high-po resistors in fixed widths only, so the 0.35 um generator is widened to 1 um and extracts as the generic device
set yrc 21.5
device Rzn sky130_fd_pr__res_high_po_0p35 -7 $yrc "" w 1 l 14 wmax 1 viagb 100 viagt 0 viagl 0 viagr 0
device Rzp sky130_fd_pr__res_high_po_0p35 7 $yrc "" w 1 l 14 wmax 1 viagb 100 viagt 0 viagl 0 viagr 0
device Ccn sky130_fd_pr__cap_mim_m3_1 -26 $yrc h w 18 l 18
device Ccp sky130_fd_pr__cap_mim_m3_1 26 $yrc "" w 18 l 18

# input pair, common centroid D A B B A D in units of two fingers
set ypair 53.5
set units {-10 dummy -6 inp -2 inn 2 inn 6 inp 10 dummy}
set i 0
foreach {ux role} $units {
    device Mpair$i sky130_fd_pr__pfet_01v8_lvt $ux $ypair "" w 10 l 1 nf 2 guard 0 topc 1 botc 1
    incr i
}

# switch row: n devices below, p devices above, stripes joined across the gap
set yrow 64.0
set ynmos [expr {$yrow + 4.2}]
set ypmos [expr {$ynmos + 2.0}]
set gate_y [dict create rst [expr {$yrow + 1.2}] ph2 [expr {$yrow + 1.8}] ph1 [expr {$yrow + 2.4}]]
set gateb_y [dict create ph1 [expr {$ypmos + 9.2}] ph2 [expr {$ypmos + 9.8}] rst [expr {$ypmos + 10.4}]]
set yvdd [expr {$ypmos + 11.3}]
set bus_nets {outn vcm outp rpo rno ibias rpc cs rnc cmfb_ctrl}
set bus_y [dict create]
set i 0
foreach net $bus_nets {
    dict set bus_y $net [expr {$ypmos + 13.0 + 0.7 * $i}]
    incr i
}

set chain_a {
    -35 Hn hold rst -34 vcm
    -33 Hp hold rst -32 outp
    -31 TG1 tg ph1 -30 rpo
    -29 TG2 tg ph2 -28 vcm
    -27 TG4 tg ph2 -26 rno
    -25 TG3 tg ph1 -24 outn
}
set chain_b {
    -20 TG6 tg ph2 -19 rpc
    -18 TG5 tg ph1 -17 cs
    -16 TG7 tg ph1 -15 rnc
    -14 TG8 tg ph2 -13 ibias
    -12 TG9 tg rst -11 cs
}
set chain_nodes {-36 outn -21 ibias}

set names {
    Hn {Mholdoutn_nmos Mholdoutn_pmos}
    Hp {Mholdoutp_nmos Mholdoutp_pmos}
    TG1 {Mloopoutp_nmos Mloopoutp_pmos}
    TG2 {Mrefreshoutp_nmos Mrefreshoutp_pmos}
    TG4 {Mrefreshoutn_nmos Mrefreshoutn_pmos}
    TG3 {Mloopoutn_nmos Mloopoutn_pmos}
    TG6 {Mrefreshctrlp_nmos Mrefreshctrlp_pmos}
    TG5 {Mloopctrlp_nmos Mloopctrlp_pmos}
    TG7 {Mloopctrln_nmos Mloopctrln_pmos}
    TG8 {Mrefreshctrln_nmos Mrefreshctrln_pmos}
    TG9 {Mholdcmfb_nmos Mholdcmfb_pmos}
}

set switches {}
foreach {xc col kind gate xn net} [concat $chain_a $chain_b] {
    lassign [dict get $names $col] nname pname
    if {$kind eq "hold"} {
        lassign {2 8} wn wp
    } else {
        lassign {0.42 0.84} wn wp
    }
    # gate contacts face away from the gap, so the n and p stripes join across it
    device $nname sky130_fd_pr__nfet_01v8_lvt $xc [expr {$ynmos - $wn / 2.0 - 0.155}] "" w $wn l 0.15 nf 1 guard 0 topc 0 botc 1
    device $pname sky130_fd_pr__pfet_01v8_lvt $xc [expr {$ypmos + $wp / 2.0 + 0.18}] "" w $wp l 0.35 nf 1 guard 0 topc 1 botc 0
    lappend switches $xc $gate [expr {$ynmos - $wn - 0.39}] [expr {$ypmos + $wp + 0.205}]
    dict set chain_nodes $xn $net
}

set inverters {7 ph1 9.5 ph2 12 rst}

# reset pull-downs of the first-stage outputs, beside the pair
set release {Mreleasen -17 1 Mreleasep 17 -1}
foreach {name x side} $release {
    set y [expr {$side > 0 ? $ypair + 1.0 : $ypair + 2.5}]
    device $name sky130_fd_pr__nfet_01v8 $x $y "" {*}$guarded w 0.42 l 0.15 nf 1
}
foreach {xc net} $inverters {
    device Minvert${net}_nmos sky130_fd_pr__nfet_01v8 $xc [expr {$ynmos - 0.365}] "" w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    device Minvert${net}_pmos sky130_fd_pr__pfet_01v8 $xc [expr {$ypmos + 0.6}] "" w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
}

# CMFB capacitors above the bus
set ycap [expr {$ypmos + 20.8}]
set ytop [expr {$ycap + 7.7}]
set caps {
    Crefreshn -33.5 5 rno -34 rnc -33
    Crefreshp -25.5 5 rpo -27 rpc -25
    Csensen -16.5 7 outn -18 cs -16
    Csensep 10 7 outp 8.5 cs 12.5
}
foreach {name cx size topnet topx botnet botx} $caps {
    device $name sky130_fd_pr__cap_mim_m3_1 $cx [expr {$ycap + $size / 2.0 + 0.2}] "" w $size l $size
}

# CMFB control capacitor in the free corner beside the inverters
set yctrl 80.0
device Cctrl sky130_fd_pr__cap_mim_m3_1 26.6 $yctrl "" w 20 l 20

edit_top

# wiring of the nmos row
foreach {name x ydev l nf wf} [list Moutn -25 $ynout 2 8 6.5 Moutp 25 $ynout 2 8 6.5 \
                                 Mloadn -9.5 $ynload 2 2 6 Mloadp 9.5 $ynload 2 2 6 \
                                 Mcmdiode 0 $yndiode 2 2 4.8] {
    set strap($name) [straps $x $ydev $l $nf $wf 1]
}
gatebar -25 $ynout 2 8 6.5 -16.5 10.8 0.16
gatebar 25 $ynout 2 8 6.5 16.5 10.8 0.16
gatebar -9.5 $ynload 2 2 6 -9.5 10.2 0.16
gatebar 9.5 $ynload 2 2 6 9.5 10.2 0.16
gatebar 0 $yndiode 2 2 4.8 0 10.2 0.16

# loadgate line, diode drain joins it
hwire m2 10.2 -9.5 14.4
set yd [lindex $strap(Mcmdiode) 1]
hwire m2 $yd 0 1.0 0.32
vwire m2 1.0 $yd 10.2
via2 14.4 10.2

# firstn and firstp trunks
set yd [lindex $strap(Mloadn) 1]
hwire m2 $yd -13 -9.5 0.32
via2 -13 $yd
hwire m2 10.8 -16.5 -13
via2 -13 10.8
set yd [lindex $strap(Mloadp) 1]
hwire m2 $yd 9.5 13 0.32
via2 13 $yd
hwire m2 10.8 13 16.5
via2 13 10.8

# outputs of the second stage to the edge trunks
set yd [lindex $strap(Moutn) 1]
hwire m2 $yd $outn_x [lindex $strap(Moutn) 3] 0.32
via2 $outn_x $yd
set yd [lindex $strap(Moutp) 1]
hwire m2 $yd [lindex $strap(Moutp) 2] $outp_x 0.32
via2 $outp_x $yd

# zero resistors, first-stage node at the bottom head
foreach {x side trunk cap} {-7 1 -13 -16.6 7 -1 13 16.6} {
    via12 $x 13.5
    hwire m3 13.5 $trunk $x 0.4
    via12 $x 29.5
    via3 $x 29.5
    hwire m4 29.5 $cap $x 0.4
    set sx [expr {$x + $side * 0.315}]
    rect m1 [expr {$sx - 0.16}] [lindex $strap(Mloadn) 0] [expr {$sx + 0.16}] [expr {$yrc - 9.6}]
}

# Miller capacitor bottom plates to the output trunks
hwire m3 $yrc $outn_x -35.9 0.4
hwire m3 $yrc 35.9 $outp_x 0.4

# wiring of the pmos row
foreach {name x l nf wf} {Mloadoutn -27.5 1 16 8 Mloadoutp 27.5 1 16 8 Mbias -9.4 1 2 8 \
                          Mtail 0 1 10 8 Mcmctrl 10.7 1 4 8} {
    set strap($name) [straps $x $ypfet $l $nf $wf 1 0.945]
}
set ibias_y 43.6
set ctrl_y 44.4
gatebar -27.5 $ypfet 1 16 8 -27.5 $ibias_y 0.205
gatebar 27.5 $ypfet 1 16 8 27.5 $ibias_y 0.205
gatebar -9.4 $ypfet 1 2 8 -9.4 $ibias_y 0.205
gatebar 0 $ypfet 1 10 8 -3.0 $ibias_y 0.205
gatebar 10.7 $ypfet 1 4 8 10.7 $ctrl_y 0.205
hwire m2 $ibias_y -27.5 36.5
set ydp [lindex $strap(Mbias) 1]
vwire m2 -9.4 $ydp $ibias_y
hwire m2 $ctrl_y 10.7 35.5
via2 36.5 $ibias_y
via2 35.5 $ctrl_y

hwire m2 $ydp $outn_x [lindex $strap(Mloadoutn) 3] 0.32
via2 $outn_x $ydp
hwire m2 $ydp [lindex $strap(Mloadoutp) 2] $outp_x 0.32
via2 $outp_x $ydp
hwire m2 $ydp [lindex $strap(Mcmctrl) 2] 14.4 0.32
via2 14.4 $ydp
vwire m3 14.4 10.2 $ydp 0.4
via2 0 $ydp

# input pair
set ytail [expr {$ypair - 2.5}]
set yfn [expr {$ypair + 1.0}]
set yfp [expr {$ypair + 2.5}]
set ring_x 13.5
set ring_b [expr {$ypair - 7.5}]
set ring_t [expr {$ypair + 7.5}]
rect nwell -14.0 [expr {$ypair - 8.0}] 14.0 [expr {$ypair + 8.0}]
tapring nsd nsc -$ring_x $ring_b $ring_x $ring_t 0.6 {b l r}

# substrate guard ring around the pair's well, tied down both sides
set guard_x 14.75
tapring psd psc -$guard_x 44.75 $guard_x 62.25 0.55 {b}
rect m1 -17.905 44.75 17.905 45.3
rect m1 -17.905 44.75 -17.655 [expr {$yfn - 0.9}]
rect m1 17.655 44.75 17.905 [expr {$yfp - 0.9}]
set yinp [expr {$ypair + 8.5}]
set yinn [expr {$ypair + 9.3}]
foreach {ux role} $units {
    lassign [stripes $ux 1 2] s0 s1 s2
    via1 $s0 $ytail
    via1 $s2 $ytail
    rect m1 [expr {$ux - 1.125}] [expr {$ypair + 5.205}] [expr {$ux + 1.125}] [expr {$ypair + 5.435}]
    rect m1 [expr {$ux - 1.125}] [expr {$ypair - 5.435}] [expr {$ux + 1.125}] [expr {$ypair - 5.205}]
    switch $role {
        dummy {
            via1 $s1 $ytail
            rect m1 [expr {$ux - 0.15}] [expr {$ring_b + 0.3}] [expr {$ux + 0.15}] [expr {$ypair - 5.3}]
        }
        inp {
            via1 $s1 $yfn
            rect m1 [expr {$ux - 0.15}] [expr {$ypair + 5.3}] [expr {$ux + 0.15}] [expr {$yinp + 0.16}]
            via1 $ux $yinp
        }
        inn {
            via1 $s1 $yfp
            rect m1 [expr {$ux - 0.15}] [expr {$ypair + 5.3}] [expr {$ux + 0.15}] [expr {$yinn + 0.16}]
            via1 $ux $yinn
        }
    }
}
via1 -13.2 $ytail
via1 13.2 $ytail
hwire m2 $ytail -13.2 13.2 0.32
hwire m2 $yfn -13 6 0.32
via2 -13 $yfn
hwire m2 $yfp -2 13 0.32
via2 13 $yfp
hwire m2 $yinp -6 6
hwire m2 $yinn -2 4
via2 -1 $yinp
via2 1 $yinn

# release switches
foreach {name x side} $release {
    set y [expr {$side > 0 ? $yfn : $yfp}]
    set trunk [expr {13.0 * $side}]
    rect m1 [expr {$x - $side * 0.875}] [expr {$y - 0.1}] [expr {$x - $side * 0.105}] [expr {$y + 0.1}]
    rect m1 [expr {$x + $side * 0.105}] [expr {$y - 0.115}] [expr {$x + $side * 2.0}] [expr {$y + 0.115}]
    via1 [expr {$x + $side * 1.85}] $y
    hwire m2 $y [expr {$x + $side * 1.85}] $trunk 0.32
    rect m1 [expr {$x - 0.15}] [expr {$y + 0.37}] [expr {$x + 0.15}] [expr {$y + 1.9}]
    via12 $x [expr {$y + 1.75}]
    vwire m3 $x [expr {$y + 1.75}] [dict get $gate_y rst] 0.4
    via2 $x [dict get $gate_y rst]
    set rx [expr {$x - $side * 0.78}]
    rect m1 [expr {$rx - 0.125}] [expr {$y - 1.0}] [expr {$rx + 0.125}] [expr {$yrow + 0.3}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y - 0.37}]
}

# tail from the current source
vwire m3 0 $ydp [expr {$ring_b + 0.3}] 0.4
via12 0 [expr {$ring_b + 0.3}]

# first-stage trunks
vwire m3 -13 [lindex $strap(Mloadn) 1] $yfn 0.4
vwire m3 13 [lindex $strap(Mloadp) 1] $yfp 0.4

# switch row taps and well
rect nwell -37.6 [expr {$ypmos - 0.5}] 13.7 [expr {$yvdd + 0.7}]
tapstrip psd psc $left 18.6 $yrow [expr {$yrow + 0.6}]
tapstrip nsd nsc -37.3 13.4 [expr {$yvdd - 0.3}] [expr {$yvdd + 0.3}]
rect m1 13.4 [expr {$yvdd - 0.3}] $right [expr {$yvdd + 0.3}]

# gate lines
dict for {net y} $gate_y {
    hwire m2 $y $left [expr {$net eq "rst" ? 17.5 : 12.0}]
}
dict for {net y} $gateb_y {
    set xend [expr {[dict get {ph1 7.8 ph2 10.3 rst 12.8} $net]}]
    hwire m2 $y -35 $xend
}

# switch columns
foreach {xc gate npad ppad} $switches {
    foreach sx {-1 1} {
        rect m1 [expr {$xc + $sx * 0.105}] [expr {$ynmos - 0.2}] [expr {$xc + $sx * 0.435}] [expr {$ypmos + 0.2}]
    }
    set gy [dict get $gate_y $gate]
    rect m1 [expr {$xc - 0.15}] [expr {$gy - 0.16}] [expr {$xc + 0.15}] [expr {$npad + 0.23}]
    via1 $xc $gy
    set by [dict get $gateb_y $gate]
    rect m1 [expr {$xc - 0.15}] $ppad [expr {$xc + 0.15}] [expr {$by + 0.16}]
    via1 $xc $by
}
dict for {xn net} $chain_nodes {
    rect m1 [expr {$xn - 0.7}] [expr {$ynmos + 0.6}] [expr {$xn + 0.7}] [expr {$ynmos + 1.4}]
    via12 $xn [expr {$ynmos + 1.0}]
    set ly [dict get $bus_y $net]
    vwire m3 $xn [expr {$ynmos + 1.0}] $ly 0.4
    via2 $xn $ly
}

# inverters for the complementary gates
foreach {xc net} $inverters {
    set gy [dict get $gate_y $net]
    set by [dict get $gateb_y $net]
    rect m1 [expr {$xc - 0.15}] [expr {$gy - 0.16}] [expr {$xc + 0.15}] [expr {$ynmos - 0.58}]
    via12 $xc $gy
    rect m1 [expr {$xc - 0.15}] [expr {$ypmos + 1.045}] [expr {$xc + 0.15}] [expr {$ypmos + 2.06}]
    via12 $xc [expr {$ypmos + 1.9}]
    vwire m3 $xc $gy [expr {$ypmos + 1.9}] 0.4
    rect m1 [expr {$xc - 0.915}] [expr {$ynmos - 0.3}] [expr {$xc - 0.105}] [expr {$ynmos + 0.3}]
    rect m1 [expr {$xc - 0.915}] [expr {$yrow + 0.3}] [expr {$xc - 0.685}] [expr {$ynmos + 0.3}]
    rect m1 [expr {$xc - 0.915}] [expr {$ypmos - 0.3}] [expr {$xc - 0.105}] [expr {$ypmos + 0.3}]
    rect m1 [expr {$xc - 0.915}] [expr {$ypmos - 0.3}] [expr {$xc - 0.685}] $yvdd
    rect m1 [expr {$xc + 0.105}] [expr {$ynmos - 0.2}] [expr {$xc + 0.335}] [expr {$ypmos + 0.2}]
    rect m1 [expr {$xc + 0.105}] [expr {$ynmos + 0.8}] [expr {$xc + 0.915}] [expr {$ynmos + 1.2}]
    rect m1 [expr {$xc + 0.685}] [expr {$ynmos + 0.8}] [expr {$xc + 0.915}] [expr {$by + 0.16}]
    via1 [expr {$xc + 0.8}] $by
}

# bus lines
foreach {net x1 x2} {outn -38.5 -18 vcm -34 -5.8 outp -32 38.2 rpo -30 -27 rno -34 -26
                     ibias -21 12.9 rpc -25 -19 cs -17 12.5 rnc -33 -15 cmfb_ctrl -9.4 13.8} {
    hwire m2 [dict get $bus_y $net] $x1 $x2
}
set pins {cs -11.2 cmfb_ctrl -9.4 ibias -7.6 vcm -5.8}
foreach {net x} [concat {outn -38.5 outp 38.2 ibias 12.9 cmfb_ctrl 13.8} $pins] {
    via2 $x [dict get $bus_y $net]
}

# bias and CMFB control up the right side and across above the pair
set jog_ibias 63.3
set jog_ctrl 62.7
vwire m3 36.5 $ibias_y $jog_ibias 0.4
vwire m3 35.5 $ctrl_y $jog_ctrl 0.4
via2 36.5 $jog_ibias
via2 35.5 $jog_ctrl
hwire m2 $jog_ibias 12.9 36.5
hwire m2 $jog_ctrl 13.8 35.5
via2 12.9 $jog_ibias
via2 13.8 $jog_ctrl
vwire m3 12.9 $jog_ibias [dict get $bus_y ibias] 0.4
vwire m3 13.8 $jog_ctrl [dict get $bus_y cmfb_ctrl] 0.4

# capacitor plates down to the bus
set plate_bottom [expr {$ycap + 0.395}]
foreach {name cx size topnet topx botnet botx} $caps {
    set ty [dict get $bus_y $topnet]
    vwire m4 $topx $ty [expr {$plate_bottom + 0.3}] 0.4
    via3 $topx $ty
    via2 $topx $ty
    set by [dict get $bus_y $botnet]
    vwire m3 $botx $by [expr {$ycap + 0.2}] 0.4
    via2 $botx $by
}
hwire m4 $yctrl 13.8 16.3 0.4
via3 13.8 $yctrl
hwire m4 $yctrl 37.2 $avdd_x 0.4
via3 $avdd_x $yctrl

# edge trunks
vwire m3 $outn_x [lindex $strap(Moutn) 1] $ytop 0.4
vwire m3 $outp_x [lindex $strap(Moutp) 1] $ytop 0.4
vwire m3 $avss_x 0.6 [expr {$yrow + 0.3}] 0.4
via12 $avss_x 0.6
via12 $avss_x [expr {$yrow + 0.3}]
vwire m3 $avdd_x 32.6 $yvdd 0.4
via12 $avdd_x 32.6
via12 $avdd_x $yvdd

# pin risers to the top edge
foreach {net x} $pins {
    vwire m3 $x [dict get $bus_y $net] $ytop 0.4
}
vwire m3 -1 $yinp $ytop 0.4
vwire m3 1 $yinn $ytop 0.4

# ports
set ypin [expr {$ytop - 0.4}]
pin avdd 1 m1 $left 32.0 [expr {$left + 0.5}] 33.2
pin avss 2 m1 $left 0 [expr {$left + 0.5}] 1.2
pin inp 3 m3 -1.2 $ypin -0.8 $ytop
pin inn 4 m3 0.8 $ypin 1.2 $ytop
pin outp 5 m3 [expr {$outp_x - 0.2}] $ypin [expr {$outp_x + 0.2}] $ytop
pin outn 6 m3 [expr {$outn_x - 0.2}] $ypin [expr {$outn_x + 0.2}] $ytop
pin vcm 7 m3 -6.0 $ypin -5.6 $ytop
pin ibias 8 m3 -7.8 $ypin -7.4 $ytop
set i 9
foreach net {ph1 ph2} {
    set y [dict get $gate_y $net]
    pin $net $i m2 $left [expr {$y - 0.15}] [expr {$left + 0.5}] [expr {$y + 0.15}]
    incr i
}
pin cmfb_sense 11 m3 -11.4 $ypin -11.0 $ytop
pin cmfb_ctrl 12 m3 -9.6 $ypin -9.2 $ytop
set y [dict get $gate_y rst]
pin rst 13 m2 $left [expr {$y - 0.15}] [expr {$left + 0.5}] [expr {$y + 0.15}]

select top cell
puts "laiqor_ota bbox [box values]"
gds write build/layout/laiqor_ota.gds
quit -noprompt
