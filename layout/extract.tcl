# Extraction of build/layout/csa_core.gds, capacitance only, for the finger merge.

cd build/layout
crashbackups stop
drc off
gds read csa_core.gds
load csa_core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o csa_core.magic.spice
quit -noprompt
