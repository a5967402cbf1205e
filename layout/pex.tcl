# Flat extraction of a drawn cell, every finger a device
# Run from the project root: magic ... layout/pex.tcl with CELL set in the
# environment. Writes build/pex/CELL/CELL_raw.spice for merge_fingers.tcl.

set cell $env(CELL)
set work build/pex/$cell
file mkdir $work

# read the drawn cell
gds read build/gds/$cell.gds
load $cell
select top cell

# extract with every coupling capacitance kept
extract path $work
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -p $work -o $work/${cell}_raw.spice $cell
quit -noprompt
