=============================================
vtoi: slow fold node with self-cascodes
=============================================

What failed
-----------
With every mirror made a self-cascode and the tail cascode MNC widened to
w=40 um, IIN at VCTRL 0.55 V had not settled after 100 ns at tt and
ff_lv_hot (98 ns to the 2% band), and settled in 85 ns at ss_lv_cold.

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=0.3,0.55,0.8 -j 2

Cause
-----
Two slow nodes. MNC's 20 um2 of gate sat on PGATE, which only MN4's 2 uA
charges. The fold's gate node COPY carries the top devices of MND and MNO
(40 um2 more gate) and is charged by MPB at 1 to 2 uA, so at ss_hv_cold it
rose from 0.18 V at 5 ns to 0.41 V only at 60 ns.

Fix
---
MNC is back at w=10 um, which brings the four points at VCTRL 0.55 V to 56
to 78 ns. Halving the PMOS top devices made it worse (68 to 86 ns), and
top devices of l=0.25 um on COPY settle in 52 to 70 ns but drop the top
current at ss_lv_cold to 43.5 uA (section 3.1 of the converter datasheet).
COPY is still open.
