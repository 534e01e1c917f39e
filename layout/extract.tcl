crashbackups stop
drc off
gds read $env(LAYOUT_GDS)
load cds_amp
select top cell
expand
flatten cds_amp_flat
load cds_amp_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $env(LAYOUT_NETLIST)
quit -noprompt
