crashbackups stop
drc off
gds read hazir_cascade.gds
load hazir_cascade
select top cell
flatten hazir_cascade_flat
load hazir_cascade_flat

# Capacitance only, since Magic extracts no inductance
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o hazir_cascade.magic.spice
quit -noprompt
