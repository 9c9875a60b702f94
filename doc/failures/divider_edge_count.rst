======================================
Divider ratio from counted clock edges
======================================

1. Failure
==========

The first top-toggle search in the divider testbench counted CKOUT rising
edges between the first and the eleventh CKDIV2 rising edge and passed a
clock at exactly twenty. It gave a ratio of 1.9 at 1.622 GHz for a divider
on sg13g2_dfrbp_2 at ss_lv_hot, and stopped its search at 1.615 GHz. A ratio
below two cannot come from a divider that misses clock edges, and the same
netlist divided by two up to 1.946 GHz when judged by its periods (see
the note Divider on the larger or Q-only flip-flop). The run was ``signoff sim CONFIG divider --corner
ss_lv_hot --at ftop=1.8e9``, on a copy of bench/crossings.toml that named
the variant netlist for ckdiv2.

2. Cause
========

Where the delay from a CKOUT edge to CKDIV2 nears a whole clock period, the
CKDIV2 edges that bound the count fall on CKOUT edges. The first periods
after the reset are not yet settled, so one bounding edge falls on one side
of its clock edge and the other on the other side, and the count is off by
one.

3. Fix
======

The testbench now takes the ratio of the mean periods, ten of CKDIV2
against twenty of CKOUT, and passes a clock within 1% of two. The result no
longer depends on the phase of CKDIV2.
