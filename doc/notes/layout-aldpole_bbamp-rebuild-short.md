# Second build of the drawn amplifier shorted every net

The first `make build/layout/aldpole_bbamp.gds` gave a clean cell. After a change to the
lane widths, the second build extracted to a subcircuit with the single port ib, every
device with all four terminals on ib, two CMFB capacitors, and the draw log reported 27
times "Can't place a cell on an exact copy of itself".

Cause: the script runs in build/layout, where the first build had left aldpole_bbamp.mag.
`load aldpole_bbamp` read that cell back, and the script drew the new layout over the old
one, so the shifted wires joined every net.

Fix: the script deletes aldpole_bbamp.mag before `load`, so every build starts from an empty
cell. The rebuilt cell extracts to 28 device lines and passes DRC and LVS.
