# ----------------------------------------------------------------------------
# extract.tcl  merged-finger capacitance extraction of one drawn cell
# ----------------------------------------------------------------------------

set cell $::env(CELL)
set out  $::env(OUT)

load $cell
select top cell

# capacitance to substrate and between nets, no resistance. Magic 8.3.629 writes
# coupling of several pF after 'extract no all', so the options are set one by one.
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract no length
extract all

# flat netlist, parallel fingers merged into one line with m
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge conservative
if {[catch {ext2spice -o $out} message]} {
    puts stderr "extract.tcl: ext2spice failed on $cell: $message"
    exit 1
}
quit -noprompt
