===============================================
Turn-on chain at half its current for power
===============================================

1. Failure
==========

With 30 tail units and the buffer's skewed first inverter, the tune
testbench gave 500.71 uW at 1.8 GHz at tt on the extracted core, over the
specification's 500 uW:

    signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.8e9 --at rng=1

To buy the power back, MP2 was halved to 10 uA (w=4 um, ng=1), with RP2
and RREF doubled (l=40 um and l=70 um), so that VREF and the 0.2 V of
source degeneration stayed as they were. The tune testbench then gave
488.58 uW, 12.1 uW less.

2. Cause
========

RREF's node drives CF through SW during the precharge, so doubling RREF
doubles its time constant. The converter's start-up testbench at four
corners showed the result:

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot -j 4

The figures are given in the following table, against the same run with
the chain at 20 uA at ss_lv_cold.

===========  ============  ===============  ==========  =================
Corner       IIN settles   IIN at 60 ns,    VREFF less  Chain
             (ns)          off final (%)    VREF (mV)
===========  ============  ===============  ==========  =================
tt           62.4          2.67             0.04        10 uA
ss_lv_cold   37.0          1.19             -8.27       10 uA
ss_hv_cold   71.6          3.49             -1.34       10 uA
ff_lv_hot    50.7          0.88             0.64        10 uA
ss_lv_cold   35.2          1.05             -0.58       20 uA
===========  ============  ===============  ==========  =================

IIN is still 2.7 to 3.5% away from its final value at 60 ns, where the
tune testbench starts its power window, and VREFF ends 8 mV low at
ss_lv_cold, which relaxes over RF CF (about 1.3 us) during every macro
transient. This is the failure of the quarter-current chain (failure note
on the turn-on chain at a quarter with a replica) at half its size.

3. Fix
======

Not kept. The chain stays at 20 uA, and the power was bought back in the
bank's N branch instead (failure note on the model's phase noise, lever
table).
