crashbackups stop
drc off
addpath build/layout
load kd1s_path
select top cell
expand
cd build/layout
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o kd1s_path.fingers.spice
quit -noprompt
