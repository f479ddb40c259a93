# Magic script: magic -dnull -noconsole -rcfile KIT.magicrc layout/extract.tcl IN.gds OUT.spice
# Capacitance only. Parallel fingers are merged into one instance with m, so a
# bench evaluates each device once; the kit's mismatch scales with m*w*l, so a
# merged device keeps the statistics of its fingers taken together.
lassign [lrange $argv end-1 end] gds out
drc off
crashbackups stop
gds read $gds
load sro_core
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $out
quit -noprompt
