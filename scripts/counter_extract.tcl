# Flat extraction of the routed counter from the flow's final GDS, with junction areas and wire capacitance.
# Run from the counter's build folder, which holds final.gds.

gds read final.gds
if {[lsearch [cellname list allcells] counter] < 0} {
    puts "error: final.gds holds no cell named counter"
    exit 1
}
load counter

# FLATTEN
# The standard cells are flattened into the top cell, so every device and every wire sits on one level and the
# netlist carries the routed nets' capacitance next to the devices' own junctions.
flatten counter_flat
load counter_flat
select top cell

# EXTRACT
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o extracted.spice
quit -noprompt
