=====================================
VDD power at 1.8 GHz over 500 uW
=====================================

What failed
-----------
The tune testbench at tt, high range, 1.8 GHz gives 516.5 uW from VDD,
against the specification's 500 uW. The divider's VDDD power is reported
beside it and is not part of the figure. The run was the tune testbench of
signoff/gusring.toml in `signoff run`.

Cause
-----
The core draws about 305 uA at 1.8 GHz (its ring-only testbench reached
1.8 GHz at about 31 uA of IIN), the buffer about 101 uA into 20 fF and the
divider's clock pin, and the converter 26 uA with IREF's 10 uA. The ring was
sized for 1.8 GHz at ss_lv_cold within the converter's headroom, and at tt
it costs about 170 uA per GHz. The architecture's budget of 80 uA for the
ring was not reachable with these stages (see the core's speed notes).

Fix
---
Fixed by the second cut's bias path, a lighter buffer, a VREF mirror of
ratio 2 and a drawn core with short ring wires. The sign-off run on the
extracted core and the routed divider gives 492.5 uW at tt (converter and bias bank note,
section 10, for the split), and 494.7 uW with the turn-on filter.
