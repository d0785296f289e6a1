# Core extraction for the benches

gds read build/layout/kuscal_array.gds
load kuscal_array
select top cell

# Extract capacitance to substrate and between nets
cd build/layout
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o kuscal_array.raw.spice
quit -noprompt
