# ----------------------------------------------------------------------------
# resist.tcl  unmerged resistance network of one drawn cell
# ----------------------------------------------------------------------------

set cell $::env(CELL)
set out  $::env(OUT)

# flat, so that every finger and wire of the subcells is in one network
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# every finger its own device, every net its resistor network from its label
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

ext2spice lvs
ext2spice cthresh 1000
ext2spice extresist on
if {[catch {ext2spice -o $out} message]} {
    puts stderr "resist.tcl: ext2spice failed on $cell: $message"
    exit 1
}
quit -noprompt
