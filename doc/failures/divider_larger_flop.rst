=========================================
Divider on the larger or Q-only flip-flop
=========================================

1. Failure
==========

Two kit flip-flops were tried in place of sg13g2_dfrbp_1 to raise the
divider's top toggle rate at ss_lv_hot (ss, 1.08 V, 85 C) behind the
buffer. Both were slower, as given in the following table. Each figure is
the highest clock that divided by two, from a copy of the divider testbench
at ss_lv_hot run in ngspice with the routed wire loads of the divider of
that time, bisected between 1.7 and 2.4 GHz to 0.4%, with the ratio taken
from the mean periods.

=======================================  ==========
Flip-flop                                Top (GHz)
=======================================  ==========
sg13g2_dfrbp_1, Q_N to D (as routed)     1.984
sg13g2_dfrbp_2, Q_N to D                 1.946
sg13g2_dfrbpq_1, Q through sg13g2_inv_1  1.809
sg13g2_dfrbpq_1, Q through sg13g2_inv_2  1.809
=======================================  ==========

2. Cause
========

The loop is limited by the slave latch's node, which the transmission gate
from the master must swing within the clock's high phase. That node drives
the Q_N inverter, the Q inverter and the slave's keeper. The larger cell
doubles the Q_N inverter, so the node carries more gate, and the faster
Q_N edge into D does not make up for it. The Q-only cell lightens the node
but puts two more inverter delays into the loop.

3. Fix
======

Dropped. The divider keeps sg13g2_dfrbp_1, and a kit buffer sharpens the
clock at its CLK instead (see the note Divider clock buffer in the flow).
