# vco cell extracted from its GDS with its capacitance, flat, for simulation
file mkdir build/layout/extract
cd build/layout/extract
gds read ../vco.gds
load vco
port makeall
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o vco_magic.spice vco
quit -noprompt
