# Droop bench: power-up ringing through the package

The first droop bench ramped the pin to the supply in 1 ns, as bench lo does. Through 1 nH
on each pin and 264 pF of ideal field at ff_cold, the die supply rang up to 3.1 V between 2
and 4 ns and down to 1.35 V between 4 and 6 ns, with the clock already running.

Cause: a 1 ns ramp is shorter than the package loop's period of about 4.6 ns with the
field, so it drives the loop like a step.

Fix: the pin ramps over 5 ns and the steady-state window starts at 25 ns.
