================================
Divider clock buffer in the flow
================================

1. Failure
==========

A kit buffer between the ck pin and the flip-flop's CLK raised the top
toggle rate, but the first three runs of ``bash flow/run.sh`` with it failed
as follows.

- With the stock port buffers, the path from the flip-flop to the q port
  missed its 0.50 ns at the slow corner, with setup slack -0.0665 ns on
  sg13g2_buf_2 and -0.0637 ns on sg13g2_buf_1 as the clock buffer.
- Without a do-not-touch mark, the floorplan or global placement removed the
  clock buffer, and the routed netlist held the flip-flop alone.
- With the mark kept to the end, the global connections skipped the
  buffer's supply pins (OpenROAD warning ODB-0383).

2. Cause
========

The clock buffer adds 0.118 ns of clock delay at the slow corner ahead of
CLK to Q, and the q port's buffer added another 0.127 ns behind Q. The
flow's buffer removal takes any buffer not marked, and the global
connections leave out any cell that is.

3. Fix
======

The ports are left without buffers, so that Q drives the q pin (setup slack
0.032 ns at the slow corner). The buffer is marked do not touch before the
floorplan, and after global placement, the last step that removes buffers,
the mark is lifted and the supplies are connected, which the script checks.
sg13g2_buf_4 in place of sg13g2_buf_2 left 2.4 ps of setup slack for 1% more
toggle rate, so it was not taken.
