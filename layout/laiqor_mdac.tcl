drc off
units microns
gds read build/layout/laiqor_mdac_array.gds
gds read build/layout/laiqor_ota.gds
cellname create laiqor_mdac
load laiqor_mdac
select top cell
edit

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name index layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

# the OTA sits under the array, its inputs centred on the array's axis
set xota 57.5
set yota -98.9
box values 0 0 0 0
getcell laiqor_mdac_array child 0 0 parent 0 0
box values $xota $yota $xota $yota
getcell laiqor_ota child 0 0 parent $xota $yota
select top cell
edit
proc ota {x} { global xota; expr {$xota + $x} }
proc otay {y} { global yota; expr {$yota + $y} }

# straps up to the south lines of the array, on metal4 over the metal3 lines
set ystrap -0.3
foreach {net x y} [list sump [ota -1] 9.2 sumn [ota 1] 6.4 outp [ota 38.2] 3.6 outn [ota -38.5] 2.8] {
    via3 $x $ystrap
    vwire m4 $x $ystrap $y
    via3 $x $y
}

# cmfb sense and control joined at the pin tops, labelled so that the flat extraction keeps the
# net's schematic name (the settle bench probes it)
rect m3 [ota -11.4] -0.4 [ota -9.2] 0
label cmfb c m3

# avss from the left trunk of the OTA to the west end of the shield line
set xavss [ota -39.3]
rect m3 [ota -40.0] [otay 63.9] [ota -39.1] [otay 64.5]
vwire m3 $xavss [otay 64.1] $ystrap
via3 $xavss $ystrap
vwire m4 $xavss $ystrap 5.0
hwire m3 5.0 $xavss 21.4
via3 $xavss 5.0

# vcm round the west side to the north line
set xvcm 0.0
set yvcm 1.2
vwire m3 [ota -5.8] -0.2 $yvcm
hwire m3 $yvcm $xvcm [ota -5.8]
via3 $xvcm $yvcm
vwire m4 $xvcm $yvcm 125.0
hwire m4 125.0 $xvcm 7.0
via3 7.0 125.0

# avdd round the east side, away from the summing nodes
set xavdd 116.0
set yavdd [otay 80.9]
hwire m3 $yavdd [ota 39.5] $xavdd
via3 $xavdd $yavdd
vwire m4 $xavdd $yavdd 129.0
hwire m4 129.0 $xavdd 108.0
via3 108.0 129.0

# ports
set index 1
foreach {net x y} {avdd 100 129.0 avss 20.5 5.0 vinp 100 125.8 vinn 100 126.6 outp 30 3.6 outn 30 2.8
        sump 40 9.2 sumn 40 6.4 vrefp 100 127.4 vrefn 100 128.2 vcm 100 125.0 vcmi 40 7.8} {
    pin $net $index m3 $x $y
    incr index
}
set gates {topcm 16.8 topsum 17.5 vin 107.4 vin_b 108.1 csout 99.4 csout_b 100.1 cfout 93.6 cfout_b 92.9
    dacp 109.6 dacp_b 108.9 dacz 115.4 dacz_b 116.1 dacm 123.4 dacm_b 124.1 rst 91.4 rst_b 92.1}
foreach {set x} {a 2.2 b 112.8} {
    foreach {gate y} $gates {
        pin ${set}_$gate $index m3 $x $y
        incr index
    }
}
pin otarst $index m3 2.2 117.6
pin otarst_b [incr index] m3 2.2 116.9
pin ibias [incr index] m3 [ota -7.6] -0.2
foreach {net y} {ph1 66.4 ph2 65.8 rst 65.2} {
    pin $net [incr index] m2 [ota -40.05] [otay $y]
}

select top cell
puts "laiqor_mdac bbox [box values]"
gds write build/layout/laiqor_mdac.gds
quit -noprompt
