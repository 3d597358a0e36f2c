crashbackups stop
drc off
set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

# Capacitance only, since Magic extracts no inductance
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
quit -noprompt
