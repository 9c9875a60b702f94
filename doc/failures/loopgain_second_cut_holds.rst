=========================================
Loop gain: VBL and VBN still held
=========================================

What failed
-----------
With the core's own bias network and no bench capacitors, the loop-gain
testbench found no phase crossover at tt, high range (gain_vv 0, DC return
ratio 1.1e6). Holding VBL alone gave a crossover at 13.4 GHz with a gain of
0.01, and holding VBP alone found none. The runs were the loopgain bench of
signoff/gusring.toml through ``signoff sim`` at tt, rng=1, with the holds
varied in copies of the deck outside the project.

Cause
-----
VBL and VBN are left without decoupling, to keep their bandwidth at the
floor current, and the ring nodes move them through the sources' and
loads' gate-drain capacitance. Each then closes a loop through every stage
that does not pass the probe. VBP carries the inverter stages' 72 um
source gates and a 20 um2 capacitor and no longer matters.

Fix
---
The testbench holds VBL and VBN with 1 uF and leaves VBP to the core. It
then reads 6.6e4 to 2.1e5 at crossovers of 45 to 91 MHz at the four
corners in both ranges (vco_core, section 10).
