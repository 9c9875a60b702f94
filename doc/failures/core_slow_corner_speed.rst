===========================================
vco_core: speed limit at ss_lv_cold
===========================================

What failed
-----------
The second sizing reaches 1.36 GHz at the 100 uA top in the high range at
ss_lv_cold, against 1.85 to 1.90 GHz, with VSG of P0a at 0.716 V. At tt
it reaches 1.8 GHz at about 94 uA while the core draws about 360 uA,
against about 260 uA. The runs were
``signoff sim bench/core.toml ring --corner ss_lv_cold --at rng=1`` and
``signoff sim bench/core.toml ring --corner tt --at rng=1``.

Cause
-----
At ss_lv_cold with VSG held to 0.72 V, a PMOS source carries only about
11.5 uA per um of width whatever its length between 0.13 and 0.25 um,
while each um of drain adds about 0.6 fF. The common-source rise is
therefore slow per unit of node capacitance, and the rest of the ring must
run faster than plain inverters to make up for it. Exploratory runs outside
the project set bounds on this. A five-stage ring of plain inverters with
the same wire loads and the buffer's fixed input on nodes 2 and 4 runs at
1.29 GHz at ss_lv_cold with 0.5 um and 1 um devices, 1.73 GHz at twice that
size and 2.29 GHz at four times. With the hybrid stages biased at VSG 0.72 V,
a random search over 100 sizings topped out at 1.50 GHz. Stages about three
times wider than the ones chosen gave 1.51 to 1.58 GHz, and one of them drew
over 600 uA in the ring and the N branch at 1.8 GHz at tt. No sizing of this stage mix reaches 1.8 GHz at ss_lv_cold within the
VSG limit, and the fastest ones cost about twice the power budget at tt.

Short NMOS devices lose most of their current at -40 C and low gate drive
in this kit (a 0.13 um device carries about a quarter of what a 0.25 um device does at 0.6 V).
The first cut's 0.25 um inverter NMOS sources and 0.13 um pair were slowed
by this.

Fix
---
The sizes were chosen for speed per unit current instead. The loads are
5.2 um by 0.18 um, the inverter sources are wide because their drains sit
on internal nodes, the NMOS sources are 0.5 um long, P0a was cut to 8 um by
0.25 um so that IIN tops out at 100 uA, and the stage pitch was cut to
4 um. This gives 25% more frequency at ss_lv_cold than the first cut did
at twice the IIN, and about 1.5 times the frequency per uA of core current
at tt. The remaining miss needs a change of plan, such as more VSG headroom
for P0a at ss_lv_cold or a ring with fewer current-limited edges.
