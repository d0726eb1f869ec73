# Flat extraction of a drawn block

# Extract capacitance only, with every coupling, from the GDS that signoff judges
set cell $env(CELL)
crashbackups stop
drc off
gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract do aliases
extract no resistance
cd build/layout
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_magic.spice
cd ../..
quit -noprompt
