=======================
Buffer supply current
=======================

1. Failure
==========

The first buffer tapered by two at each stage (inverter 2 at 1.0 um and
2.0 um, inverter 3 at 2.0 um and 4.0 um with two fingers), with a full copy of
inverter 2 on the dummy. It drew 140 uA from VDD at 1.8 GHz at the typical
corner, against the 95 uA of the power budget (gusring architecture,
section 5), in ``signoff sim bench/out.toml buffer --corner tt``.

2. Cause
========

The 20 fF load with the divider's clock pin and wire takes about 52 uA at
1.8 GHz. The taper of two put about 16 fF more of gates and drains on the
switched nodes than the edges needed. The dummy's copy of inverter 2 switched
its own drains and drew crowbar current for no purpose.

3. Fix
======

Inverter 2 was cut to the size of inverter 1 and inverter 3 to 1.0 um and
2.0 um, and the dummy's load became a pair of MOS gates of inverter 2's size.
The current fell to 101 uA with the edges near 100 ps, and the charge drawn
from node 2 and node 4 stayed equal. The remaining 6 uA over the budget is
listed in the output path's datasheet.
