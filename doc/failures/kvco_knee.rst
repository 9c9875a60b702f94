=====================================
Peak Kvco at the converter's turn-on
=====================================

What failed
-----------
The sweep testbench gives a peak Kvco in the high range of 16.2 GHz/V at
ss_hv_cold, 13.5 at ss_lv_cold and 9.2 at tt, against the specification's
8 GHz/V; ff_lv_hot gives 7.8. The low range peaks at 8.8 GHz/V at
ss_hv_cold. The peak sits on the first or second 25 mV step after the
converter's turn-on (0.525 to 0.55 V at ss_lv_cold, 0.475 to 0.5 V at tt).
The runs were the sweep testbench of signoff/gusring.toml in `signoff run`,
with 32 ns steps.

Cause
-----
Two effects add. The converter's pair runs near weak inversion with little
degeneration (tail current times R1 is about 42 mV), so IIN turns on along an
exponential knee, and the ring's frequency per microamp is highest at the low
currents where that knee lies (about 0.05 GHz/uA from 12 to 20 uA at tt). The
fold's gate node also carries only tens of nA near turn-on, so IIN lags each
step. A single run at ss_lv_cold with 24, 40 and 60 ns steps gave a peak of
16.9, 14.2 and 9.0 GHz/V, so part of the figure is the lag and part is the
knee.

Fix
---
Fixed in the converter's second cut, a degenerated pair with no fold whose
turn-on follows VREF and whose top is bounded by the tail (converter and
bias bank note, section 3). The sign-off run on the extracted core gives a
peak Kvco of 6.04 GHz/V in the high range and 3.57 GHz/V in the low range
(ss_hv_cold), and at most 7.24 GHz/V at the crossings.
