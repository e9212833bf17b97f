anp_up12_x1
===========

anp_up12_x1 is the 1.2 V to 3.3 V up-converter, the first slice that drives
from the core side toward the pad. An lv inverter on VDD makes in_b, the
complement of A. Two hv NMOS pull-downs, driven by A and in_b, pull the nodes n1
and n2 of a cross-coupled hv PMOS pair on VDDIO, and an hv inverter on VDDIO
drives Y from n1, so Y = A. Three weak hv NMOS that the latch nodes gate hold
the low latch node and in_b at VSS, so that no node that drives a gate is
left undriven while A dwells between levels or while VDD is off. The schematic
is ``cells/anp_up12_x1/anp_up12_x1.cdl``.

Ports
-----

=======  =========  ======  ==========================================================
Port     Direction  Edge    Description
=======  =========  ======  ==========================================================
A        input      top     Core-side input, 0 to VDD, at the x of the kit's p2c
Y        output     bottom  Output toward the pad, 0 to VDDIO, on the chain track
VDDIO    supply     strap   3.3 V nominal, 3.0 to 3.6 V
VDD      supply     strap   1.2 V nominal, 1.08 to 1.32 V
VSS      supply     strap   Ground
=======  =========  ======  ==========================================================

A and Y share the chain track (x = 39.975 um). A runs from the top edge down to
the routing channel and Y from the channel to the bottom edge.

Circuit
-------

NMOS bulks are on VSS. XMP2 to XMP4 share an NWell on VDDIO, and XMP1 has an
NWell of its own on VDD.

========  ============  =====  =====  ======  ======  ======  ==  ===============================
Instance  Device        Drain  Gate   Source  W (um)  L (um)  ng  Role
========  ============  =====  =====  ======  ======  ======  ==  ===============================
XMP1      sg13_lv_pmos  in_b   A      VDD     4.0     0.13    1   input inverter
XMN1      sg13_lv_nmos  in_b   A      VSS     1.0     0.13    1   input inverter
XMN2      sg13_hv_nmos  n1     A      VSS     5.0     0.6     2   pull-down of n1
XMN3      sg13_hv_nmos  n2     in_b   VSS     5.0     0.6     2   pull-down of n2
XMP2      sg13_hv_pmos  n1     n2     VDDIO   0.4     0.7     1   cross-coupled load of n1
XMP3      sg13_hv_pmos  n2     n1     VDDIO   0.4     0.7     1   cross-coupled load of n2
XMN5      sg13_hv_nmos  n1     n2     VSS     0.3     0.6     1   hold of n1
XMN6      sg13_hv_nmos  n2     n1     VSS     0.3     0.6     1   hold of n2
XMN7      sg13_hv_nmos  in_b   n2     VSS     0.3     1.0     1   hold of in_b
XMP4      sg13_hv_pmos  Y      n1     VDDIO   2.0     0.5     1   output inverter
XMN4      sg13_hv_nmos  Y      n1     VSS     1.0     0.6     1   output inverter
========  ============  =====  =====  ======  ======  ======  ==  ===============================

W is the width of all fingers of a device together.

When A rises, XMN2 pulls n1 down against XMP2, which stays fully on because
XMN6 holds n2 low until n1 falls. Once n1 is below the threshold of XMP3, n2
is pulled up, XMP2 and XMN6 turn off, XMN5 turns on, and Y rises. When A
falls, XMP1 lifts in_b against XMN7, XMN3 pulls n2 down against XMP3, which
XMN5 keeps fully on until n2 falls, XMP2 then pulls n1 up, and Y falls. The
gates of the pull-downs swing only to VDD, so at VDD 1.08 V and VDDIO 3.6 V
each pull-down must overcome a load whose gate-source voltage is 3.6 V.

XMN5 and XMN6 turn the latch into two cross-coupled inverters, so each latch
node is driven in either state. XMN7 holds in_b, the gate of the off
pull-down XMN3, while A is high. In each held state the holding devices of the
low nodes (n1 and in_b with A high, n2 with A low) are on with no voltage
across them, and the others are off with VDDIO or VDD across them, so none of
them carries a static current. Every holding
device returns to VSS. None returns to an input or to VDD, so none helps the
latch flip, unlike the assist devices of anp_up12dd_x1.

No lv gate sees a VDDIO-domain net. Every hv device with a terminal on n1, n2
or Y is at least 0.6 um long (NMOS) or 0.5 um (PMOS), the lengths for which the
SG13G2 Process Specification allows 3.3 V on the gate (sections 2.4, HV-NMOS,
and 2.5, HV-PMOS). The pull-downs carry 0.6 um because their drains are on n1
and n2, although their gates swing only to VDD. The kit's sg13g2_LevelUp draws
the same devices at 0.45 um.

Sizing
------

The contention at VDD 1.08 V and VDDIO 3.6 V sets the ratio of pull-down to
load. ``benches/up12_contention.sp`` prints the current of one micron of each
device at mos_sf, the slow NMOS and fast PMOS, with both drains at half of
VDDIO:

=======  ===========================  ====================================
Temp     Pull-down (L 0.6 um, Vgs     Load (L 0.7 um, Vsg 3.6 V),
         1.08 V), uA per um           uA per um
=======  ===========================  ====================================
-40 C    27.6                         184.8
125 C    18.2                         124.7
=======  ===========================  ====================================

.. code-block:: sh

   cd build/bench/up12_contention && PDK=ihp-sg13g2 ngspice -b ../../../benches/up12_contention.sp

The pull-down at 0.8 of its 5 um gives 4 um, or 73 uA at 125 C and 110 uA at
-40 C, and the 0.4 um load 50 uA and 74 uA. The pull-down therefore wins by a
factor of about 1.5 at both temperatures, and the difference is what
discharges n1. The load is kept at 0.4 um and lengthened to 0.7 um rather than
narrowed, because it also sets the falling edge, where XMP2 alone pulls n1 up
through the threshold of the output inverter.

The sizes were then chosen by transient runs of a schematic of the cell like
the review deck ``benches/review/up12_edges.sp`` (pull-downs at 0.8 of width,
20 fF on Y, 100 ps input edges), at ten points: tt, 27 C, and ss, sf and fs at
VDD 1.08 V with VDDIO 3.0 and 3.6 V at -40 and 125 C, plus ss, 125 C at VDD
1.32 V and ff, -40 C, at 1.32 and 3.6 V. The script that varied the sizes
was not kept. The slowest edge of each sizing was:

==============================  ===============  ===============  =====================
Pull-downs / loads / output     Slowest rise     Slowest fall     tt, 27 C rise / fall
(W/L um, output N and P W um)
==============================  ===============  ===============  =====================
2/0.6, 0.3/1, 2 and 4           3.74 ns          3.39 ns          1.24 / 1.67 ns
4/0.6, 0.5/1, 1 and 2           2.16 ns          2.13 ns          0.70 / 1.15 ns
4/0.6, 0.3/0.7, 1 and 2         1.49 ns          1.81 ns          0.63 / 1.04 ns
5/0.6, 0.4/0.7, 1 and 2         1.61 ns          1.70 ns          0.60 / 0.98 ns
5/0.6, 0.4/0.7, 2 and 2         1.85 ns          1.61 ns          0.70 / 0.92 ns
==============================  ===============  ===============  =====================

The first line is the sizing of the review deck. The fourth was drawn. Its
loads stay clear of the 0.3 um minimum width, and a larger output inverter
loads n1 more than it speeds the fall of Y.

These sizes were chosen for the plain latch, before the holding devices, with
the input PMOS at 2 um.

Holding devices
---------------

A plain cross-coupled latch leaves a node undriven in two cases. While A
dwells between the threshold of the input inverter and the flip of the latch,
in_b has turned XMN3 off but n1 is still high, so XMP3 is off too and n2 is
driven by neither. The falling in_b couples n2 below ground through the
gate-drain capacitance of XMN3, and at -40 C leakage takes far longer than
the 0.4 ms hold of the stress bench to bring it back. When VDD falls with A
following it, both pull-downs turn off, and the lv inverter's output floats
once its own supply is gone. The falling gates then couple the low latch node
(A low) or in_b (A high) below ground while the opposite node is at VDDIO.

The holding devices were sized with ``benches/up12_holders.py``, which writes
a schematic netlist of each candidate from the template
``benches/up12_holders.sp`` and runs the project's own benches on it: the
switching margin at the 12 points of the comparison bench (the two CI corners
and every process at -40 and 125 C with VDD 1.08 V and VDDIO 3.6 V), the
static bench at the same points, the device stress bench at the CI corners and
at every process at -40 C, VDD 1.08 V and VDDIO 3.6 V, and the VDD-off bench
from both states at the CI corners, sf at -40 C with VDD 1.32 V and VDDIO
3.0 V (the worst corner of the plain cell's ``up12_vddoff_hv``), and sf at
125 C with VDD 1.08 V and VDDIO 3.6 V (where the plain cell loses its high
state). The stress, static and VDD-off benches integrate with Gear, so that a
held node does not ring from one time point to the next. The least node is
the lowest voltage of n1, n2 or in_b over every sample of every stress run,
edges included. ``python3 benches/up12_holders.py`` at 2d4ed52 printed:

=========================  ===========  ===============  ===============  ================  ===========  ==========
Candidate                  tt rise /    Slowest rise     Slowest fall     Least node        VDD off,     Stress
                           fall (ns)    (ns)             (ns)             (mV)              hv over      runs
                                                                                            VDDIO (V)    failed
=========================  ===========  ===============  ===============  ================  ===========  ==========
plain, inverter 2u        0.526 /      1.190 (ss,       1.534 (slow)     -317 (n2, sf,     0.187        5 of 7
                           0.897        125 C)                            -40 C)
plain, inverter 4u        0.526 /      1.189 (ss,       1.502 (slow)     -320 (n2, ss,     0.190        5 of 7
                           0.876        125 C)                            -40 C)
held, inverter 2u         0.536 /      1.249 (ss,       1.817 (ss,       -29 (n2, tt,      0            0
                           0.990        125 C)           125 C)           27 C)
held, inverter 4u         0.536 /      1.249 (ss,       1.675 (ss,       -40 (n1, tt,      0            0
                           0.954        125 C)           125 C)           27 C)
held, latch 0.3/1.0        0.553 /      1.289 (ss,       1.770 (ss,       -66 (n1, tt,      0            0
                           1.005        125 C)           125 C)           27 C)
held, latch 0.6/0.6        0.559 /      1.359 (ss,       1.860 (ss,       -34 (n1, tt,      0            0
                           1.017        125 C)           125 C)           27 C)
held, in_b 0.3/2.0         0.537 /      1.254 (ss,       1.742 (ss,       -38 (n2, tt,      0            0
                           0.975        125 C)           125 C)           27 C)
latch held, in_b not       0.535 /      1.239 (ss,       1.560 (slow)     -38 (n2, tt,      0.127        0
                           0.913        125 C)                            27 C)
=========================  ===========  ===============  ===============  ================  ===========  ==========

The labels are those of the deck. Unless its label says otherwise, a held
candidate has latch holders of 0.3/0.6 um, an in_b holder of 0.3/1.0 um and
the input PMOS (the inverter) at 4 um. The slowest edges are those
of the margin bench, with the pull-downs at 0.8 of their width and 20 fF on
Y, and the slow point is ss, 125 C, 1.08/3.0 V. Every candidate draws at most
0.46 nA from VDDIO and 43 nA from VDD in the static runs (ff, 125 C), and at
most 0.20 nA from VDDIO 20 ms after VDD falls, except the plain latch, which
loses its high state at sf, 125 C and draws 64.9 uA. The stress bench fails
on the plain latch at every -40 C point, because n2 is still moving at the end
of a hold.

With holders the latch nodes dip below ground only for the nanosecond of an
input edge: the -40 mV of the drawn candidate is n1 at the flip on a falling
step of A at tt, 27 C, and over the -40 C runs the least node is -23 mV (ff).
Every candidate with all three holders gives 0 in the stress and VDD-off hv
figures at every point. Without the in_b holder, in_b is still coupled
0.127 V below ground as VDD falls from A high. The holders cost the falling
edge most, because XMP1 must lift in_b against XMN7 and XMN3 must pull n2
down against the fully on XMP3 until n1 falls. The 4 um input PMOS takes back
part of it: the slowest fall is 1.675 ns against 1.817 ns with the 2 um PMOS,
9 % more than the plain latch's 1.534 ns, and the typical fall costs 6 %.
Longer latch holders are slower on both edges and dip further at the flip.
Wider ones are slower on both edges (1.359 and 1.860 ns) for a dip of 14 mV
instead of 23 mV at -40 C. A longer in_b holder is slower on the fall. The
candidate drawn is the fourth. Its cost in VDD leakage is that of the wider
PMOS, 43 nA against 23 nA at ff, 125 C.

Node drivers
~~~~~~~~~~~~

The drivers of the nodes that drive a gate or hold a state are:

=======  ==================  ==================  ==================================  ==================================
Node     A low               A high              A between the inverter threshold    VDD off, A following it
                                                 and the flip
=======  ==================  ==================  ==================================  ==================================
in_b     XMP1                XMN1 and XMN7       XMP1 and XMN1, and XMN7 while n2    XMN7 from A high; from A low XMP1
                                                 is high                             and XMN1 leak it to 0 V with both
                                                                                     rails at 0 V
n1       XMP2                XMN2 and XMN5       XMP2 (A rising) or XMN5 (A          XMN5 from A high, XMP2 from A low
                                                 falling) until the latch flips
n2       XMN3 and XMN6       XMP3                XMN6 (A rising) or XMP3 (A          XMP3 from A high, XMN6 from A low
                                                 falling) until the latch flips
Y        XMN4                XMP4                XMN4 or XMP4                        XMN4 or XMP4, as n1 is held
=======  ==================  ==================  ==================================  ==================================

The device stress bench steps A in tenths of VDD at every corner, so a node
left undriven shows there as a stress miss (``doc/stress.rst``), and the
VDD-off bench counts every dip from the start of the fall.

Layout
------

The slice is 80 um by 60 um, the budget of a converter slice. Four guard rings
hold the devices:

===========  ====================  ======  =========  ==========
Ring         Devices               Oxide   Tied to    Row
===========  ====================  ======  =========  ==========
p+           XMN1                  thin    VSS        bottom
p+           XMN2 to XMN7          thick   VSS        bottom
n+ in NWell  XMP1                  thin    VDD        top
n+ in NWell  XMP2 to XMP4          thick   VDDIO      top
===========  ====================  ======  =========  ==========

The rings lie within a box of 24.86 by 15.62 um (388.3 um²) at the lower left
of the slice, as ``python3 benches/levelup_compare.py`` printed it from the
plan at 2d4ed52, and the rest is routing channel and free space. The plain
latch took 20.50 by 14.10 um. The slice QA deck (``doc/slice_qa.rst``) passes
on it, and ``tests/test_qa.py`` counts its 11 hv and 2 lv gates and its four
rings.

Switching margin
----------------

The bench ``up12_margin`` (``python3 -m anpitch margin --signoff
anp_up12_x1``, code in ``anpitch/benches/margin.py``) runs on the netlist that sign-off
extracts. It copies the subcircuit into its deck with every hv NMOS whose gate
is on a VDD-domain net and whose drain or source is on a VDDIO-domain net
scaled to 0.8 of its width (w, ad and as, with pd and ps as drawn). The domains
are those of the recipe, so these are the four fingers of XMN2 and XMN3. The
supplies are ideal, Y drives 20 fF, and A starts low from the operating point,
rises at 20 ns with a 0.1 ns edge, is held 30 ns and falls again.

=======  ==================================================================
Figure   Definition
=======  ==================================================================
rise_ns  A at half of VDD to Y at 90 % of VDDIO, Y within 1 % of 0 V before
fall_ns  A at half of VDD to Y at 10 % of VDDIO, Y within 1 % of VDDIO before
=======  ==================================================================

The bench fails when Y is not settled before an edge, when it does not reach
its level within the 30 ns hold, and on a failed or truncated run. The rows
``up12_margin_rise`` and ``up12_margin_fall`` judge the figures at each
corner's own supplies, and ``up12_contention_rise`` and
``up12_contention_fall`` at VDD 1.08 V and VDDIO 3.6 V, at -40 and 125 C.
``tests/test_margin.py`` runs the bench at the typical corner a second time
with a largest step of 2 ps in place of 10 ps, and both edges must agree
within 2 %.

Static current, device stress and VDD off
-----------------------------------------

``up12_static`` is the static bench of anp_down33_x1 (``anpitch/benches/static.py``),
with A held at 0 V and at VDD for 1 ms each. ``up12_stress`` is the device
stress bench of ``doc/stress.rst``, with A stepped in tenths of VDD and each
step held 0.4 ms. ``up12_vddoff`` (``python3 -m anpitch vddoff --signoff
anp_up12_x1``, defined in ``doc/anp_up12dd_x1.rst``) lowers VDD to 0 in 1 us
with A following it from each held state, counts the hv terminal pairs from
the start of the fall and reads the VDDIO current and Y 20 ms later.

Rows at the CI corners
----------------------

The typical and slow columns of ``make corners`` at 25b5d17
(``doc/corners.rst``) are:

=====================================  ==============  ==============  ==========
Figure                                 typical         slow            Limit
=====================================  ==============  ==============  ==========
margin rise                            0.724 ns        1.470 ns        5 ns
margin fall                            1.471 ns        2.689 ns        5 ns
contention rise, -40 / 125 C           0.943 / 1.418   1.300 / 1.843   5 ns
contention fall, -40 / 125 C           1.495 / 2.309   1.996 / 2.866   5 ns
static current from VDDIO, worst       0.37 pA         58 pA           1 uA
static current from VDD, worst         146 pA          1.49 nA         1 uA
lv_max_v                               1.200 V         1.080 V         1.65 V
hv_over_v                              0               0               0
VDD off: VDDIO current                 0.37 pA         58 pA           1 uA
VDD off: Y from its rail / VDDIO       1.3e-10         3.5e-8          0.1
VDD off: hv_over_v                     0               0               0
=====================================  ==============  ==============  ==========

The contention rows keep the process of their corner, so the typical corner
gives the tt points and the slow corner the ss points. Every locked ``up12_*``
row passes at both corners. The plain latch missed ``up12_vddoff_hv`` at both
(0.113 V at typical, 0.065 V at slow, ``signoff run signoff/slices.toml`` at
e35a753). The falling edge is the slower one at every point, and it is slowest
at ss, 125 C, where XMN3 must pull n2 down against XMP3 while XMN5 holds n1
low.

On the extracted netlists the holding devices cost more than in the schematic
runs. Against the plain latch in ``python3 benches/levelup_compare.py`` at
e35a753, the same bench at 2d4ed52 gives a fall 12 % slower at typical, 16 %
at slow and 19 to 33 % at the ten contention points (worst at ss and sf,
-40 C), where the candidate deck gave 6 to 19 %. The rise costs 1 to 5 %.
Scratch runs of the characteriser's decks on edited copies of the extracted
netlist, which were not kept (``doc/characterisation.rst``), put most of the
extra fall time at a fast input in the wiring of the rearranged bottom row.
The slowest fall, 2.866 ns at ss, 125 C, VDDIO 3.6 V, keeps 2.1 ns to the
limit.

The planted fault ``up12_swap`` (``tests/faults/up12_swap.patch``) swaps A and
in_b at the gates of XMN2 and XMN3 in the CDL, with the holding devices left
on the latch nodes, so that the layout and the LVS schematic carry the same
swap. Its build plans, draws and extracts the slice, and sign-off's logic
check must fail on it, since Y then follows the complement of A.

Timing views
------------

The Liberty files hold the cell with pg_pins VDDIO, VDD and VSS, A related to
VDD and Y to VDDIO, so the delays run from A at half of VDD to Y at half of
VDDIO. ``doc/characterisation.rst`` gives the figures. Sign-off's logic,
liberty and arcs checks pass on the cell at both CI corners in ``make
corners`` at 25b5d17.

Corners
-------

``make corners`` at 25b5d17 ran every row of the cell at the 35 corners of
``signoff/slices_pvt.toml`` (``doc/corners.rst``), and every row passed at
every corner:

==============================  ==========================================
Row                             Worst value
==============================  ==========================================
up12_margin_rise                1.843 ns (ss, 125 C, VDD 1.08 V, VDDIO 3.6 V)
up12_margin_fall                2.866 ns (ss, 125 C, VDD 1.08 V, VDDIO 3.6 V)
up12_contention_rise            1.843 ns (ss, 125 C)
up12_contention_fall            2.866 ns (ss, 125 C)
up12_static_vddio               0.42 nA (ff, 125 C, VDDIO 3.6 V)
up12_static_vdd                 51 nA (ff, 125 C, VDD 1.32 V)
up12_stress_lv                  1.320 V (every corner at VDD 1.32 V)
up12_stress_hv                  0 at every corner
up12_vddoff_vddio               0.42 nA (ff, 125 C, VDDIO 3.6 V)
up12_vddoff_y                   1.7e-7 (ff, 125 C, VDDIO 3.0 V)
up12_vddoff_hv                  0 at every corner
logic                           passed at every corner
==============================  ==========================================

The plain latch missed ``up12_stress_hv`` at 13 of the 17 corners at -40 C
(0.216 V at ss, VDD 1.08 V, VDDIO 3.6 V, with n2 at -0.22 V) and gave no
figure at 11 of them, missed ``up12_vddoff_hv`` at all 35 corners (0.045 to
0.166 V), and lost its high state with VDD off at the four sf, 125 C corners
(62.9 uA from VDDIO), all in ``make corners`` at e35a753. The holding devices
close every one of these misses.

A second lv inverter, so that both pull-downs take full-swing gates, was tried
on the plain latch first, drawn in a scratch clone of e3a18c1. It moved the
undriven node from n2 on the rising edge to n1 on the falling edge
(``up12_stress_hv`` 0.082 V at ss, -40 C, 1.08/3.6 V, two corners missing),
because XMN2 lets go when in_b reaches the threshold of the second inverter,
about 0.55 to 0.6 V, while XMN3 overcomes the fully on XMP3 only at 0.8 to
0.89 V. Four sizings of it, swept in 5 mV steps of A on edited copies of the
extracted netlist (a script that was not kept), left n1 between 66 and 130 mV
below ground at ss or tt, -40 C. It was not committed.

While VDD is off and VDDIO comes up first, Y is undefined, as it is for the
kit's sg13g2_LevelUp. No locked row judges power-on yet
(``anpitch:review:H5`` in ``signoff/pending``).

Against the kit and anp_up12dd_x1
---------------------------------

The kit's own up-converter is sg13g2_LevelUp, a plain latch of the same kind:
an lv input inverter on VDD, two hv pull-downs with cross-coupled hv PMOS
loads on VDDIO, and an hv output inverter. ``python3 benches/levelup_compare.py``
at 2d4ed52 runs it beside the extracted anp_up12_x1 and anp_up12dd_x1 at tt,
27 C, VDD 1.2 V and VDDIO 3.3 V, with Y loaded by 20 fF and A driven by a
linear edge of 50 ps from 10 to 90 %:

=============================  ==============  ==============  ================
Figure                         anp_up12_x1     anp_up12dd_x1   sg13g2_LevelUp
=============================  ==============  ==============  ================
rise delay                     473 ps          735 ps          567 ps
fall delay                     1242 ps         1240 ps         653 ps
rise slew                      311 ps          302 ps          234 ps
fall slew                      428 ps          472 ps          222 ps
VDD current, A low / high      85 / 146 pA     262 / 231 pA    168 / 171 pA
VDDIO current, A low / high    366 / 182 fA    360 / 176 fA    799 / 621 fA
energy from VDD, A rising      -2.01 fJ        112 fJ          -4.01 fJ
energy from VDDIO, A rising    572 fJ          481 fJ          542 fJ
energy from VDD, A falling     54.9 fJ         131 fJ          24.3 fJ
energy from VDDIO, A falling   405 fJ          379 fJ          294 fJ
energy per cycle               1030 fJ         1103 fJ         857 fJ
box of the guard rings         388.3 um²       439.4 um²       no guard ring
outline                        4800 um²        4800 um²        95.2 um²
=============================  ==============  ==============  ================

All three netlists are Magic extractions by ``signoff extract``. The kit cell is
extracted from the kit's GDS against its SPICE netlist with the configuration
``benches/levelup_kit.toml``, into ``build/bench/levelup_compare/kit_extract/``.
If ``signoff extract`` refuses the kit cell, the bench simulates the kit's
SPICE netlist instead and its table says so.

The delays run from A at 0.6 V to Y at 1.65 V, and the slews are those of Y
from 10 to 90 %. The static currents are operating points with A at 0 V and at
1.2 V, with gmin and abstol at 1e-18 so that the solver adds no current of its
own. The switching energy of an edge is the charge that a supply gives from
1 ns before the edge to 1 ns before the next one, times the supply voltage,
less the static current of the state before and after the middle of the input
edge over its part of that window. It includes the 218 fJ (C V²) that VDDIO
gives to charge the load, and it leaves out the charge of the source on A.
On the rising edge of A, VDD takes back the charge that A couples into it
through the input inverter and the wiring, and gives it again on the falling
edge, so the VDD energy of that edge is negative in both plain latches.

The margin edges, with the pull-downs of each cell at 0.8 of their width, are
in nanoseconds, rise / fall, from the same run:

=================================  ==============  ==============  ================
Point                              anp_up12_x1     anp_up12dd_x1   sg13g2_LevelUp
=================================  ==============  ==============  ================
tt, 27 C, 1.2 / 3.3 V              0.724 / 1.471   0.955 / 1.452   0.890 / 0.823
ss, 125 C, 1.08 / 3.0 V            1.470 / 2.689   1.769 / 2.530   2.283 / 2.021
tt, -40 C, 1.08 / 3.6 V            0.943 / 1.495   1.160 / 1.394   1.661 / 1.507
tt, 125 C, 1.08 / 3.6 V            1.418 / 2.309   1.546 / 2.061   2.015 / 2.092
ss, -40 C, 1.08 / 3.6 V            1.300 / 1.996   1.536 / 1.757   2.825 / 3.089
ss, 125 C, 1.08 / 3.6 V            1.843 / 2.866   1.947 / 2.453   2.961 / 3.392
ff, -40 C, 1.08 / 3.6 V            0.711 / 1.183   0.899 / 1.138   1.042 / 0.887
ff, 125 C, 1.08 / 3.6 V            1.108 / 1.910   1.248 / 1.763   1.398 / 1.369
sf, -40 C, 1.08 / 3.6 V            1.207 / 1.777   1.244 / 1.446   3.915 / 4.867
sf, 125 C, 1.08 / 3.6 V            1.725 / 2.607   1.647 / 2.135   2.966 / 3.965
fs, -40 C, 1.08 / 3.6 V            0.799 / 1.361   1.099 / 1.365   1.065 / 0.880
fs, 125 C, 1.08 / 3.6 V            1.225 / 2.139   1.468 / 2.009   1.500 / 1.373
slowest rise                       1.843           1.947           3.915
slowest fall                       2.866           2.530           4.867
=================================  ==============  ==============  ================

anp_up12_x1 is the faster of the two project cells on the rise at 11 of the 12
points, because A drives XMN2 directly where anp_up12dd_x1 waits for two
inverters. Only at sf, 125 C is anp_up12dd_x1 faster on the rise (1.647
against 1.725 ns). anp_up12dd_x1 is faster on the fall at 11 of the 12
points, because its crossed devices lift the released node toward in_b while
anp_up12_x1's holders resist the flip. At fs, -40 C the two falls are equal
within 4 ps (1.365 against 1.361 ns), and at the typical point of the delay
table above they differ by 2 ps. anp_up12_x1 takes 7 % less energy a cycle.

Against the kit cell, anp_up12_x1 rises faster at all 12 points, by up to
2.7 ns at sf, -40 C, where the kit's 1.9 um pull-downs at VDD 1.08 V are
slowest. It falls slower at the typical point, at the slow corner, at tt,
125 C and at every ff and fs point, where the kit's 0.45 um hv devices are
fastest, and faster at the other ss and sf points and, by 12 ps, at tt,
-40 C. Its falling edge is the
slower one because Y falls only after the 0.4 um load has pulled n1 up
against the drain capacitance of the 5 um pull-down and the holders, and the
1 um output NMOS at L 0.6 um then discharges the load, where the kit has
1.9 um at 0.45 um. It takes 20 % more energy a cycle than the kit cell, and
its input PMOS at 4 um is close to the kit's 4.75 um.

The outline of anp_up12_x1 is the 80 by 60 um slice of the template, and the
box around its four guard rings covers 388.3 um² of it. The kit cell has no
guard ring of its own, and its outline is its bounding box in the kit GDS.
