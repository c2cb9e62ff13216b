load laiqor_bias
select top cell
edit

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# place a generated device with its bounding box centred on (x, y)
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    load laiqor_bias
    select top cell
    edit
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
}

# routing channel: one metal3 line a net, joined by metal2 tracks
set channel {startup 30.0 degen 31.6 vbp 33.2 vbn 34.8 avdd 36.4 vcmi 38.0 avss 39.6}
set bottom 0.5
set top 57.0
foreach {net x} $channel {
    rect metal3 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
}

proc track {net x y} {
    global channel
    set xc [dict get $channel $net]
    rect metal2 $x [expr {$y - 0.15}] [expr {$xc + 0.19}] [expr {$y + 0.15}]
    via2 $xc $y
}

proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff [expr {$x1 - 0.1}] [expr {$y - 0.355}] [expr {$x2 + 0.1}] [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.235}] [expr {$x2 - 0.1}] [expr {$y - 0.065}]
    rect locali $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y + 0.065}] [expr {$x2 - 0.3}] [expr {$y + 0.235}]
    rect metal1 [expr {$x1 + 0.24}] [expr {$y + 0.035}] [expr {$x2 - 0.24}] [expr {$y + 0.265}]
}

# tap strip joined to a rail line of the channel
proc railtap {kind net x1 x2 y} {
    tap $kind $x1 $x2 $y
    set ym [expr {$y + 0.15}]
    rect metal1 [expr {$x2 - 0.3}] [expr {$y + 0.035}] 29.0 [expr {$y + 0.265}]
    via1 28.8 $ym
    track $net 28.8 $ym
}

# pmos mirror row: units of 8/1, two a device, common centroid, a dummy at each end
set prow 48.0
set porder {dummy vbn vbp ibp0 ibp1 vcmi vcmi ibp1 ibp0 vbp vbn dummy}
set ptracks {avdd -2.5 vbn -1.5 vbp -0.5 ibp0 0.5 ibp1 1.5 vcmi 2.5}
rect nwell 2.5 42.365 27.8 56.0

set index 0
foreach drain $porder {
    set x [expr {4.0 + 2.0 * $index}]
    place sky130_fd_pr__pfet_01v8 mirrorp$index $x $prow w 8 l 1 nf 1 guard 0
    set source_y [expr {$prow + [dict get $ptracks avdd]}]
    via1 [expr {$x - 0.645}] $source_y
    if {$drain eq "dummy"} {
        via1 [expr {$x + 0.645}] $source_y
        rect metal1 [expr {$x - 0.76}] [expr {$prow - 4.435}] [expr {$x + 0.76}] [expr {$prow - 4.0}]
    } else {
        via1 [expr {$x + 0.645}] [expr {$prow + [dict get $ptracks $drain]}]
    }
    incr index
}
foreach {net offset} $ptracks {
    set y [expr {$prow + $offset}]
    if {$net in {ibp0 ibp1}} {
        rect metal2 1.0 [expr {$y - 0.15}] 27.5 [expr {$y + 0.15}]
    } else {
        track $net 3.0 $y
    }
}
# gate strap to vbp
rect metal1 5.52 [expr {$prow + 4.205}] 24.48 [expr {$prow + 4.435}]
via1 24.0 [expr {$prow + 4.365}]
track vbp 24.0 [expr {$prow + 4.365}]

# nmos row: units of 4/2, diode in the centre, the four wide units round it, sinks outside
set nrow 36.0
set norder {dummy sinkzero wide wide diode wide wide sinkone dummy}
set ntracks {avss -1.55 degen -0.93 vbn -0.31 vbp 0.31 ibn0 0.93 ibn1 1.55}
set nsource {sinkzero avss wide degen diode avss sinkone avss}
set ndrain {sinkzero ibn0 wide vbp diode vbn sinkone ibn1}

set index 0
foreach unit $norder {
    set x [expr {3.0 + 3.0 * $index}]
    place sky130_fd_pr__nfet_01v8 mirrorn$index $x $nrow w 4 l 2 nf 1 guard 0
    if {$unit eq "dummy"} {
        set y [expr {$nrow + [dict get $ntracks avss]}]
        via1 [expr {$x - 1.145}] $y
        via1 [expr {$x + 1.145}] $y
        rect metal1 [expr {$x - 1.26}] [expr {$nrow - 2.39}] [expr {$x + 1.26}] [expr {$nrow - 2.0}]
    } else {
        via1 [expr {$x - 1.145}] [expr {$nrow + [dict get $ntracks [dict get $nsource $unit]]}]
        via1 [expr {$x + 1.145}] [expr {$nrow + [dict get $ntracks [dict get $ndrain $unit]]}]
    }
    incr index
}
foreach {net offset} $ntracks {
    set y [expr {$nrow + $offset}]
    if {$net in {ibn0 ibn1}} {
        rect metal2 1.0 [expr {$y - 0.15}] 27.5 [expr {$y + 0.15}]
    } else {
        track $net 1.5 $y
    }
}
# gate strap to vbn
rect metal1 5.02 [expr {$nrow + 2.16}] 24.98 [expr {$nrow + 2.39}]
rect metal1 23.84 [expr {$nrow + 2.16}] 24.16 [expr {$nrow + 2.48}]
via1 24.0 [expr {$nrow + 2.32}]
track vbn 24.0 [expr {$nrow + 2.32}]

# substrate and well ties
railtap n avdd 3.0 27.3 42.9
railtap n avdd 3.0 27.3 53.3
railtap p avss 1.5 28.5 32.9
railtap p avss 1.5 15.0 0.8

# start-up: weak pull-up, sense and kick devices
set pull_x 15.0
set pull_y 55.0
place sky130_fd_pr__pfet_01v8 startpull $pull_x $pull_y w 0.42 l 20 nf 1 guard 0 botc 0
rect metal1 [expr {$pull_x - 10.26}] 53.3 [expr {$pull_x - 10.03}] [expr {$pull_y - 0.2}]
rect metal1 [expr {$pull_x + 10.03}] 54.04 [expr {$pull_x + 10.26}] [expr {$pull_y - 0.2}]
via1 [expr {$pull_x + 10.145}] 54.2
track startup [expr {$pull_x + 10.145}] 54.2
rect metal1 [expr {$pull_x + 9.34}] [expr {$pull_y + 0.415}] [expr {$pull_x + 9.66}] [expr {$pull_y + 0.735}]
via1 [expr {$pull_x + 9.5}] [expr {$pull_y + 0.575}]
track avss [expr {$pull_x + 9.5}] [expr {$pull_y + 0.575}]

set sense_x 18.0
set sense_y 24.0
place sky130_fd_pr__nfet_01v8 startsense $sense_x $sense_y w 2 l 1 nf 1 guard 0 botc 0
via1 [expr {$sense_x - 0.645}] [expr {$sense_y - 0.5}]
track avss [expr {$sense_x - 0.645}] [expr {$sense_y - 0.5}]
via1 [expr {$sense_x + 0.645}] [expr {$sense_y + 0.5}]
track startup [expr {$sense_x + 0.645}] [expr {$sense_y + 0.5}]
rect metal1 [expr {$sense_x - 0.16}] [expr {$sense_y + 1.16}] [expr {$sense_x + 0.16}] [expr {$sense_y + 1.48}]
via1 $sense_x [expr {$sense_y + 1.32}]
track vbn $sense_x [expr {$sense_y + 1.32}]

set kick_x 18.0
set kick_y 14.0
place sky130_fd_pr__nfet_01v8 startkick $kick_x $kick_y w 1 l 1 nf 1 guard 0 botc 0
rect metal1 [expr {$kick_x - 0.76}] [expr {$kick_y - 1.46}] [expr {$kick_x - 0.53}] [expr {$kick_y - 0.4}]
via1 [expr {$kick_x - 0.645}] [expr {$kick_y - 1.3}]
track avss [expr {$kick_x - 0.645}] [expr {$kick_y - 1.3}]
via1 [expr {$kick_x + 0.645}] $kick_y
track vbp [expr {$kick_x + 0.645}] $kick_y
rect metal1 [expr {$kick_x - 0.16}] [expr {$kick_y + 0.66}] [expr {$kick_x + 0.16}] [expr {$kick_y + 0.98}]
via1 $kick_x [expr {$kick_y + 0.82}]
track startup $kick_x [expr {$kick_y + 0.82}]

# resistors: vcmi replica as six series units of 23 um, degeneration as one body beside it
set res_y 16.5
set res_x 6.0
place sky130_fd_pr__res_high_po_0p69 replica $res_x $res_y w 1.0 wmax 1.0 l 23 nx 6 snake 0 guard 0
place sky130_fd_pr__res_high_po_0p69 degeneration [expr {$res_x + 5.18}] $res_y w 1.0 wmax 1.0 l 25.5 nx 1 guard 0
# series links, alternating top and bottom
foreach {first side} {0 1 1 -1 2 1 3 -1 4 1} {
    set x1 [expr {$res_x - 3.7 + 1.48 * $first - 0.45}]
    set x2 [expr {$x1 + 1.48 + 0.9}]
    if {$side > 0} {
        rect metal1 $x1 [expr {$res_y + 11.445}] $x2 [expr {$res_y + 13.55}]
    } else {
        rect metal1 $x1 [expr {$res_y - 13.55}] $x2 [expr {$res_y - 11.445}]
    }
}
set degen_x [expr {$res_x + 5.18}]
rect metal1 [expr {$res_x + 3.25}] [expr {$res_y - 13.55}] [expr {$degen_x + 0.45}] [expr {$res_y - 12.695}]
via1 $degen_x [expr {$res_y - 14.3}]
track avss $degen_x [expr {$res_y - 14.3}]
via1 [expr {$res_x - 3.7}] [expr {$res_y - 12.0}]
track vcmi [expr {$res_x - 3.7}] [expr {$res_y - 12.0}]
via1 $degen_x [expr {$res_y + 13.7}]
track degen $degen_x [expr {$res_y + 13.7}]

# vcmi capacitors, 2 x 2, bottom plates merged on metal3 with avss
set cap_x0 57.0
set cap_x1 89.5
set cap_y0 16.0
set cap_y1 48.5
foreach {name x y} [list vcmi0 $cap_x0 $cap_y0 vcmi1 $cap_x1 $cap_y0 vcmi2 $cap_x0 $cap_y1 vcmi3 $cap_x1 $cap_y1] {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w 30 l 30
}
rect metal3 39.2 0.5 [expr {$cap_x1 + 15.93}] [expr {$cap_y1 + 15.2}]
# top plates joined on metal4 and taken to vcmi
foreach x [list $cap_x0 $cap_x1] {
    rect metal4 [expr {$x - 5.0}] [expr {$cap_y0 + 14.0}] [expr {$x + 5.0}] [expr {$cap_y1 - 14.0}]
}
rect metal4 37.6 31.65 [expr {$cap_x1 + 5.0}] 32.85
via3 38.0 32.0
via3 38.0 32.5

# vbn filter capacitor
# The cell is flipped so that the bottom-plate tab sits on the left, clear of the
# top-plate strap that runs right to the channel.
set filter_x 22.5
set filter_y 7.0
place sky130_fd_pr__cap_mim_m3_1 filter $filter_x $filter_y w 10 l 10
select cell filter
sideways
select clear
rect metal4 27.9 6.4 35.2 7.6
via3 34.8 6.75
via3 34.8 7.25
# bottom-plate tab down and across to avss
rect metal4 16.59 0.6 17.07 1.9
rect metal4 16.59 0.6 40.0 1.2
via3 39.6 0.9

# ports
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    avdd metal3 36.0 55.0 36.8 57.0 \
    avss metal3 39.2 55.0 40.0 57.0 \
    ibn0 metal2 1.0 [expr {$nrow + 0.78}] 2.0 [expr {$nrow + 1.08}] \
    ibn1 metal2 1.0 [expr {$nrow + 1.4}] 2.0 [expr {$nrow + 1.7}] \
    ibp0 metal2 1.0 [expr {$prow + 0.35}] 2.0 [expr {$prow + 0.65}] \
    ibp1 metal2 1.0 [expr {$prow + 1.35}] 2.0 [expr {$prow + 1.65}] \
    vcmi metal3 37.6 55.0 38.4 57.0] {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    incr index
}

gds write build/layout/laiqor_bias.gds
quit -noprompt
