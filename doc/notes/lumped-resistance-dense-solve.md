# Lumped resistance of the decoupling field ran out of memory

`make build/merged/aldpole_decap.spice` with LUMPED_aldpole_decap set held 14 GB of the
machine's 23 GB in measure/resistance.py and was stopped by hand.

Cause: Magic's resistance network of vsslo in the field has about 25,000 nodes, every
finger's strip and via being nodes of its own. measure/resistance.py solved each net with a
dense conductance matrix, 5 GB a copy at that size, and the reduced matrix and its
factorisation are two more.

Fix: nets of more than 3000 free nodes are solved with a sparse factorisation (scipy), which
.ci/run now installs; smaller nets keep the dense solve, so the other cells' values are
unchanged. tests/test_resistance.py runs its known answers through both solvers and checks
them against each other on a 40 x 40 mesh.
