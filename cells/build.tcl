# Build one cell in Magic: layout, GDS and LEF
set root [file normalize [file dirname [info script]]/..]
set cell $env(CELL)
source $root/tech/template.tcl
source $root/tech/draw.tcl
source $root/cells/sizing.tcl
source $root/cells/$cell/$cell.tcl

# Draw into a fresh cell
drc off
snap internal
cellname delete $cell
load $cell -silent
$cell

# Write every view
file mkdir $root/build/mag $root/build/gds $root/build/lef
cd $root/build/mag
select top cell
writeall force
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
quit -noprompt
