=============================================
Buffer current, third cut held by the divider
=============================================

1. Failure
==========

The buffer was to come down from 99.8 uA to about 80 uA at 1.8 GHz, tt, in
the macro (gusring architecture, section 14.4). The cut that was kept
draws 95.4 uA. Every deeper cut either lost the divider at the top clock
at ss or took CKOUT's duty at 1.25 GHz, ff_lv_hot, past 59%.

2. Cause
========

Inside the macro, behind the extracted core, the buffer's current at
1.8 GHz, tt, splits as given in the following table (zero-volt sources
in each inverter's supply).

==============================  =========
Part                            Current
==============================  =========
inverter 3, with 24 fF and pin  71.9 uA
inverter 2                      13.8 uA
inverter 1                      7.4 uA
node 4 dummy                    6.5 uA
==============================  =========

The load alone (20 fF, the divider's clock pin and 4 fF of wire) takes
about 60 uA, so the crowbar and the internal nodes hold only about 40 uA,
and most of that is the charge of inverter 3's gates and drains.

The divider sets the floor. Behind the present buffer, the routed
divider still divides by two at VCTRL = VDD at ss_lv_cold (1.811 GHz) and
at the crossing ss_lv_hot (1.910 GHz), but only while CKOUT's duty there
stays near 47 to 54% and its edges are no slower. A weaker inverter 2 or
a smaller inverter 3 slows the edges at ss, and a weaker xp3 lowers the
duty at ss. Both stop the divider. A stronger pull-up raises the duty at
1.25 GHz at ff_lv_hot, which stood at 58.5% already, because the ring's
node 2 itself is high for only about 42% of the period there.

The variants were run on the deck of the tune bench's last point (tt,
1.8 GHz, and ff_lv_hot, 1.25 GHz, from ``signoff sim
signoff/gusring.toml tune --corner C --at ftarget=F --at rng=1``) and on
the start-up bench's deck at VCTRL = 1.08 V (ss_lv_cold from ``signoff sim
signoff/gusring.toml startup --corner ss_lv_cold --at vctrl=1.08 --at
rng=1``, and the same deck at the crossing ss_lv_hot), each with the
variant in place of buf, on the core of commit d7bbaf4. Their figures are
given in the following table, with the widths of inverters 1, 2 and 3 as
NMOS/PMOS in um and fingers as ng.

=========================================  =======  =========  =============  =============
Variant                                    Current  Duty, ff   Ratio, ss cold Ratio, ss hot
=========================================  =======  =========  =============  =============
as built, 0.3/0.6, 0.3/0.6, 0.8/1.6, ng=1  99.8     58.8       2 (50.6%)      2 (46.8%)
inverter 3 on ng=2                         97.4     59.0       2 (53.7%)      2 (50.9%)
all on ng=2                                96.0     59.1       2 (54.4%)      2 (52.1%)
all on ng=2, xp3 1.4                       94.7     57.9       2 (48.3%)      3 (44.9%)
all on ng=2, inverter 3 0.7/1.4            92.9     59.1       3              3
inverter 3 on ng=2, xp3 1.2                94.2     56.5       none           none
inverter 3 on ng=2, inverter 2 0.2/0.4     92.8     60.1       none           none
inverter 3 on ng=2, inverter 2 0.25/0.5    95.2     59.3       4 (55.3%)      2.5 (52.2%)
kept: all on ng=2, xp3 1.5                 95.4     58.6       2 (51.6%)      2 (48.8%)
=========================================  =======  =========  =============  =============

Currents are in uA at 1.8 GHz, tt, duty in percent at 1.25 GHz,
ff_lv_hot, and the ratios are CKDIV2's at VCTRL = VDD, with CKOUT's duty
there in parentheses. A split driver for inverter 3, with a separate
skewed inverter on each gate so that neither output device turns on
before the other is off, saved less than 1 uA on the buffer testbench
(``signoff sim bench/out.toml buffer --corner tt``), because the crowbar
current of inverter 3 is small beside its load, and was dropped.

3. Fix
======

Every device was put on two fingers with a shared drain, which cuts the
drain junction on each switched node, and xp3 was trimmed to 1.5 um to
hold the duty at ss near 50%. The current at 1.8 GHz, tt, fell by 5.4 uA
and the macro's power by 6.5 uW. On the divider's own testbench, whose
symmetric drive gives a different duty at ss, the divider's limit at
ss_lv_cold fell from between 1.9 and 1.95 GHz to between 1.85 and 1.9 GHz
(``signoff sim bench/out.toml divider --corner ss_lv_cold --at
ftop=1.85e9,1.9e9,1.95e9``), so the macro's start-up at VCTRL = VDD at ss is
the check that must be watched when the top clock rises. The remaining 15 uA to the plan's 80 uA
is not fixed. It needs a divider that counts at the top clock with a
softer clock edge, or a smaller clock load on CKOUT.
