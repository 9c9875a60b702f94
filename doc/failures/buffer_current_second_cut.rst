=========================================
Buffer current over 75 uA at 1.8 GHz
=========================================

What failed
-----------
The buffer draws 87.9 uA from VDD at 1.8 GHz at the typical corner, against
75 uA (gusring architecture, section 13), in
``signoff sim bench/out.toml buffer --corner tt``.

Cause
-----
The load of about 24 fF takes about 52 uA. The rest is inverter 3's own
drains and the crowbar current of the three inverters, whose inputs move
with edges of 100 ps or more. Inverter 3 at 0.8 and 1.6 um is as small as
the divider allows at ss_lv_cold: behind it the divider divides by two at
1.848 GHz and not at 1.914 GHz (``--at fscale=0.84`` and ``0.87`` on the
divider bench).

Fix
---
Inverters 1 and 2 and the dummy were cut from 0.5 and 1.0 um to 0.3 and
0.6 um and inverter 3 from 1.0 and 2.0 um to 0.8 and 1.6 um, which saved
13 uA and 1.2 fF of ring-node load. The remaining 13 uA is not fixed.
