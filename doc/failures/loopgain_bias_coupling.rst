=================================================
Loop gain: the bias nodes close a second loop
=================================================

What failed
-----------
The first loop-gain testbench put a Tian probe in the wire from node 5 to
CS1's gate and left VBP and VBN free. At tt in the high range, at Vctrl
0.3 V, the return ratio at the probe was 4.5e5 at DC with a pole near
13 kHz, and its phase never turned further than about -150 degrees between
1 Hz and 100 GHz, so no phase crossover was found although the macro
oscillates in every transient. The run was the loopgain testbench of
signoff/gusring.toml at tt, rng=1.

Cause
-----
VBP is the P0a diode node, which carries only a few microamps at the floor
and has a mirror gain of about 75 to the ring's PMOS devices. The ring nodes
reach it through the sources' and loads' gate-drain capacitance, and the
supply resistance reaches it through the diode, so VBP follows the probe
node by a factor near 1.2 from 30 kHz to 300 MHz and by 3 at DC. Every
stage then sees the ring signal a second time through its source, which
closes loops that do not pass the probe. A 1 pF capacitor on VBP and VBN
did not change this below 300 MHz. The same probe on a ring of five kit
inverters gave an ordinary crossover near 230 MHz.

Fix
---
The testbench holds VBP and VBN with 1 uF bench capacitors, so that the
figure is the ring's own loop gain at its DC point: 2e4 to 8e4 at the
crossover, 70 to 220 MHz, at the four corners. The coupling of the ring
into VBP is a property of the core and is left open: it was not shown to
harm the transients, but a decoupling capacitor or a larger P0a current
would reduce it, at a cost in settling time or power.
