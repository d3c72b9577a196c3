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

# The kit's models draw mismatch with a sigma of 1/sqrt(w l mult), and the M copies of a
# merged line share one draw. Without mult = M the draw would be that of one finger.
set handle [open $out]
set text [read $handle]
close $handle
regsub -all -line {^(X\S+ .* M=(\d+))$} $text {\1 mult=\2} text
set handle [open $out w]
puts -nonewline $handle $text
close $handle
quit -noprompt
