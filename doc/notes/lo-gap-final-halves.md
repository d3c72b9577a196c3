# LO gap and overlap with the final halves in the mixer

With the driver as three stages and the last stage split into the mixer's final halves, bench
lo on the drawn driver and mixer gave gap_pct = 6.77 at ss_hot and 5.33 at ss_cold, and
overlap_ps = 7.9 at ff_cold. In 10 mismatch samples the overlap reached 11.0 ps at ff_cold and
the gap 6.81% at ss_cold (`signoff sim signoff/aldpole.toml lo`, uncommitted tree of branch mix).
With the driver's schematic the gap at ss_hot had been 2.79%.

Cause: the gap was set by hand through the old driver's first-stage NMOS (2.9 um,
lo-overlap-device-order.md); the new driver's is 3.5 um. A copy of the ff_cold run with that
NMOS at 2.9 um gave no overlap and a gap of 0.60%. At the slow corners today's gating NOR
drives the driver's input with a pulse that peaks at 1.51 V of 1.62 V
(layout-aldpole_lodrv-input-load.md), so the pulse narrows on its way through the chain (duty
18.3% at ss_hot).

Fix: none in this change. The phases are retimed by the clock in the divider's next
version, and the gap is set once both have landed; the four LO rows stand in signoff/pending.
