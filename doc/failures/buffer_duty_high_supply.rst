=========================================
CKOUT duty over 60% at ff, 1.32 V, 85 C
=========================================

1. Failure
==========

With the resized bias path (P0a 10/1.4 um, CS loads at 0.36 um, converter
tail at 28 units) and the present buffer, CKOUT's duty at 1.25 GHz in the
high range is 60.6% at the crossing ff_hv_hot, against the specification's
40 to 60% and the round's target of 41 to 59%. tt_hv gives 59.1%. The run
was ``signoff sim`` of the tune bench with ftarget=1.25e9 and rng=1 at the
eight crossings of bench/crossings.toml, on a copy of the project holding
that converter.

2. Cause
========

Node 2 itself is high for only about 40% of the period at that crossing,
and the buffer inverts it. With the same core, the former buffer gives
about 0.2 points more than the present one, so the rise comes from the
ring's node 2 and not from the buffer.

Every buffer trim that lowers the duty at ff also lowers it at the top
clock at ss, where the divider needs it near 47% or more. On the decks of
the same runs and of the start-up bench at VCTRL = 1.08 V, with each
variant in place of buf, the changes at ff_hv_hot and the divider at
ss_lv_cold and ss_lv_hot are given in the following table.

====================================  ===========  ========================
Variant against the present buffer    ff_hv_hot    ss at VCTRL = VDD
====================================  ===========  ========================
xp3 at 1.4 um                         -0.4 points  divides, duty 49.2, 47.6%
xp3 at 1.3 um                         -0.9 points  ratio 3
inverter 2 NMOS 0.25 um on one finger -2.3 points  no output, duty 38, 36%
inverter 2 NMOS 0.2 um on one finger  -2.6 points  no output, duty 36, 34%
====================================  ===========  ========================

3. Fix
======

Not fixed. The duty must come down at node 2 (the CS stages' pull-up
against their pull-down) or through a buffer stage whose threshold tracks
the supply, because a fixed skew in the buffer costs the divider at ss
what it gains at ff.
