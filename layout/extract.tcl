# Extract one drawn cell ($CELL), flat, with its wiring capacitance to every net and no wire
# resistance, for the modulator's benches: build/layout/CELL_flat.spice, one device per finger as
# Magic finds them. layout/merge_fingers.py then joins each device's fingers into one instance.
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cell $env(CELL)
crashbackups stop
drc off
gds read [file join $out $cell.gds]
load $cell
# one flat copy, so that coupling between nets of different subcells is found as in one cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract path $out
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p $out -o [file join $out ${cell}_flat.spice]
quit -noprompt
