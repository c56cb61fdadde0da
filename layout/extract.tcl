# flat extraction of one drawn block, capacitance only, from the GDS that its
# layout script wrote; run in build/layout with CELL set

crashbackups stop
drc off
set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o $cell.magic.spice
quit -noprompt
