# Flat capacitance extraction of one drawn cell, for the simulations that take the project's own
# netlist of that cell (the `extracted` key of signoff), and of the core's two leaves, which
# scripts/strap_caps.py subtracts from the core to find the straps between them. Magic writes each
# finger of a device as a transistor of its own; scripts/fold_fingers.py then joins the fingers of
# each device.
#
#   CELL=laiqor_mdac magic -dnull -noconsole -rcfile $MAGICRC scripts/extract_flat.tcl
#
# reads build/layout/$CELL.gds and writes build/extracted/$CELL.fingers.spice. The options are
# those of an LVS netlist with every coupling capacitance kept (cthresh 0) and no resistance.
crashbackups stop
drc off
set cell $env(CELL)
set root [pwd]
file mkdir $root/build/extracted/$cell
cd $root/build/extracted/$cell
gds read $root/build/layout/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $root/build/extracted/$cell.fingers.spice
quit -noprompt
