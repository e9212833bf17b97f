anp_up12_x1
===========

anp_up12_x1 is the 1.2 V to 3.3 V up-converter, the first slice that drives
from the core side toward the pad. An lv inverter on VDD makes in_b, the
complement of A. Two hv NMOS pull-downs, driven by A and in_b, pull the nodes n1
and n2 of a cross-coupled hv PMOS pair on VDDIO, and an hv inverter on VDDIO
drives Y from n1, so Y = A. The schematic is
``cells/anp_up12_x1/anp_up12_x1.cdl``.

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
XMP1      sg13_lv_pmos  in_b   A      VDD     2.0     0.13    1   input inverter
XMN1      sg13_lv_nmos  in_b   A      VSS     1.0     0.13    1   input inverter
XMN2      sg13_hv_nmos  n1     A      VSS     5.0     0.6     2   pull-down of n1
XMN3      sg13_hv_nmos  n2     in_b   VSS     5.0     0.6     2   pull-down of n2
XMP2      sg13_hv_pmos  n1     n2     VDDIO   0.4     0.7     1   cross-coupled load of n1
XMP3      sg13_hv_pmos  n2     n1     VDDIO   0.4     0.7     1   cross-coupled load of n2
XMP4      sg13_hv_pmos  Y      n1     VDDIO   2.0     0.5     1   output inverter
XMN4      sg13_hv_nmos  Y      n1     VSS     1.0     0.6     1   output inverter
========  ============  =====  =====  ======  ======  ======  ==  ===============================

W is the width of all fingers of a device together.

When A rises, XMN2 pulls n1 down against XMP2, which is fully on until n2
rises. Once n1 is below the threshold of XMP3, n2 is pulled up and XMP2 turns
off, and Y rises. When A falls, in_b rises and XMN3 pulls n2 down against XMP3,
XMP2 then pulls n1 up, and Y falls. The gates of the pull-downs swing only to
VDD, so at VDD 1.08 V and VDDIO 3.6 V each pull-down must overcome a load whose
gate-source voltage is 3.6 V.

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

Layout
------

The slice is 80 um by 60 um, the budget of a converter slice. Four guard rings
hold the devices:

===========  ====================  ======  =========  ==========
Ring         Devices               Oxide   Tied to    Row
===========  ====================  ======  =========  ==========
p+           XMN1                  thin    VSS        bottom
p+           XMN2 to XMN4          thick   VSS        bottom
n+ in NWell  XMP1                  thin    VDD        top
n+ in NWell  XMP2 to XMP4          thick   VDDIO      top
===========  ====================  ======  =========  ==========

The rings lie within a box of 20.5 by 14.1 um at the lower left of the slice,
as ``python3 benches/levelup_compare.py`` printed it from the plan at fa80163,
and the rest is routing channel and free space. The slice QA deck
(``doc/slice_qa.rst``) passes on it, and ``tests/test_qa.py`` counts its 8 hv
and 2 lv gates and its four rings.

Switching margin
----------------

The bench ``up12_margin`` (``python3 -m anpitch margin --signoff
anp_up12_x1``, code in ``anpitch/margin.py``) runs on the netlist that sign-off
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
``up12_contention_fall`` at VDD 1.08 V and VDDIO 3.6 V, at -40 and 125 C. The
figures of ``signoff run signoff/slices.toml`` at fa80163 were:

========================================  ===========  ===========
Point                                     rise_ns      fall_ns
========================================  ===========  ===========
typical (tt, 27 C, 1.2 / 3.3 V)           0.71         1.31
slow (ss, 125 C, 1.08 / 3.0 V)            1.46         2.31
typical process, -40 C, 1.08 / 3.6 V      0.94         1.19
typical process, 125 C, 1.08 / 3.6 V      1.37         1.87
slow process, -40 C, 1.08 / 3.6 V         1.28         1.50
slow process, 125 C, 1.08 / 3.6 V         1.77         2.25
========================================  ===========  ===========

Every point is within the 5 ns of the rows. The fall is the slower edge at
every point and is slowest at VDDIO 3.0 V, where XMP2 is weakest, as the
specification expects. ``tests/test_margin.py`` runs the bench at the typical
corner a second time with a largest step of 2 ps in place of 10 ps, and both
edges must agree within 2 %. The two edges differ by 0.61 ns there, so a
swapped rise and fall would not pass.

Static current and device stress
--------------------------------

``up12_static`` is the static bench of anp_down33_x1 (``anpitch/static.py``),
with A held at 0 V and at VDD for 1 ms each.
``up12_stress`` is the device stress bench of ``doc/stress.rst``, with A
stepped in tenths of VDD. In the same run:

=====================================  =============  =============  ==========
Figure                                 typical        slow           Limit
=====================================  =============  =============  ==========
static current from VDDIO, worst       0.36 pA        56 pA          1 uA
static current from VDD, worst         80 pA          0.76 nA        1 uA
lv_max_v                               1.200 V        1.080 V        1.65 V
hv_over_v                              0              0              0
=====================================  =============  =============  ==========

The lv devices see no more than VDD, because both of them sit in the input
inverter on VDD. The largest terminal-pair voltage of the hv devices is VDDIO
at both corners. At the -40 C corners of ``make corners`` the stress bench
finds n2 below ground, which is described under Corners.

The planted fault ``up12_swap`` (``tests/faults/up12_swap.patch``) swaps A and
in_b at the gates of XMN2 and XMN3 in the CDL, so that the layout and the LVS
schematic carry the same swap. Its build plans, draws and extracts the slice,
and sign-off's logic check fails on it, since Y then follows the complement of
A. The same run caught it along with the three faults of the other cells.

Timing views
------------

The Liberty files hold the cell with pg_pins VDDIO, VDD and VSS, A related to
VDD and Y to VDDIO, so the delays run from A at half of VDD to Y at half of
VDDIO. ``doc/characterisation.rst`` gives the figures. Sign-off's logic,
liberty and arcs checks pass on the cell at both CI corners in the run above.

Corners
-------

``make corners`` at e35a753 ran every row of the cell at the 35 corners of
``signoff/slices_pvt.toml`` (``doc/corners.rst``). The rows it shares with the
run at d5f3b40 gave the same figures.

==============================  ==========================================
Row                             Worst value
==============================  ==========================================
up12_margin_rise                1.77 ns (ss, 125 C, VDD 1.08 V, VDDIO 3.6 V)
up12_margin_fall                2.31 ns (ss, 125 C, VDD 1.08 V, VDDIO 3.0 V)
up12_contention_rise            1.77 ns (ss, 125 C)
up12_contention_fall            2.25 ns (ss, 125 C)
up12_static_vddio               0.40 nA (ff, 125 C, VDDIO 3.6 V)
up12_static_vdd                 27 nA (ff, 125 C, VDD 1.32 V)
up12_vddoff_vddio               62.9 uA (sf, 125 C, VDDIO 3.6 V), misses
up12_vddoff_y                   0.120 (sf, 125 C, VDDIO 3.0 V), misses
up12_vddoff_hv                  0.166 V (sf, -40 C), misses
logic                           passed at every corner
==============================  ==========================================

Every margin, contention and static row passes at every corner. The VDD-off
rows do not (see VDD off), and nor do the stress rows. At -40 C, the falling edge of in_b turns XMN3 off while the
latch still holds n1 high, so XMP3 is off too and n2 is driven by neither.
The gate-drain capacitance of XMN3 couples the edge of in_b into n2, which
falls to about -0.2 V, and at -40 C the leakage that would bring it back takes
far longer than a hold. The device stress bench then finds XMP3 with 3.82 V
from source to drain at VDDIO 3.6 V (ss, VDD 1.08 V, ``hv_over_v`` 0.216 V),
and at 11 corners it fails without a figure because n2 is still moving at the
end of the hold. Only ff and fs at VDD 1.32 V pass at -40 C. The state occurs
only while A is held between the threshold of the input inverter and the flip
point of the latch, so a full-swing input with fast edges never leaves n2
undriven for long. It is still a miss of the locked rows, and both stress rows
of the corner run stand in ``signoff/pending`` with these figures.

Sizes alone cannot close the window. A ramp of A from 0 to 1.08 V in 10 us on
the extracted netlist of 1819020 at -40 C, VDD 1.08 V and VDDIO 3.6 V (a deck
that was not kept) moved in_b through half of VDD at A = 0.55 V (ss), 0.56 V (tt) and
0.59 V (sf), and Y through half of VDDIO only at A = 0.91, 0.87 and 0.90 V.
The input inverter would have to switch above the flip point of the latch at
every corner, which is out of reach at VDD 1.08 V.

A second lv inverter was then tried as the smallest change that keeps the cell
a cross-coupled converter without assist devices. XMP5 and XMN5 (2/0.13 and
1/0.13 um, as the first inverter) make in from in_b, and XMN2 takes in at its
gate, so both pull-downs get full-swing complementary gates. It was drawn,
extracted and run through ``make corners`` in a scratch clone of e3a18c1 with
the CDL, the recipe and ``tests/faults/up12_swap.patch`` changed, and the
change was not committed, because it does not close the miss:

======================================  ==========================  ==========================
Row, worst of the 35 corners            drawn cell (d5f3b40)        with the second inverter
======================================  ==========================  ==========================
up12_stress_hv                          0.216 V, 13 corners miss    0.082 V (ss, -40 C, 1.08 /
                                        and 11 fail unsettled       3.6 V), 2 corners miss
up12_stress_lv                          fails unsettled at 11       1.321 V, passes
up12_margin_rise                        1.77 ns                     2.03 ns
up12_margin_fall                        2.31 ns                     2.39 ns
up12_static_vdd                         27 nA                       35 nA
======================================  ==========================  ==========================

With the second inverter n2 is driven at every step, but the undriven node
moves to n1 on the falling edge. With A falling through 0.54 V at ss, -40 C,
VDD 1.08 V, in_b is at 0.68 V, in is at 0, so XMN2 is off, and n2 is still at
3.58 V, so XMP2 is off too. The falling in couples n1 to -0.08 V. The device
stress bench steps A in tenths of VDD, and a sweep of the same bench in 5 mV
steps (a script that was not kept, on the extracted netlist of the scratch
clone) found n1 below ground at 15 corners, every -40 C corner except ff at
VDD 1.32 V, and 15 mV below ground even at the typical corner. Four sizings
were swept the same way on edited copies of that netlist:

=====================================  ==================  ==================  ======================
Sizing                                 5 mV steps, ss,     5 mV steps, tt,     tenths of VDD, worst
                                       -40 C, 1.08/3.6 V   -40 C, 1.08/3.6 V   of 35 corners
=====================================  ==================  ==================  ======================
second inverter at 4.0 and 0.5 um      98 mV               51 mV               77 mV, 2 miss
second inverter at 6.0 and 0.3/0.5     66 mV               52 mV               78 mV, 2 miss
pull-downs doubled                     120 mV              130 mV              121 mV, 2 miss
skewed inverter, pull-downs doubled    90 mV               0                   117 mV, 2 miss
=====================================  ==================  ==================  ======================

At ss, -40 C and VDD 1.08 V, XMN2 lets go when in_b reaches the threshold of
the second inverter, about 0.55 to 0.6 V, while XMN3 overcomes the fully on
XMP3 only at 0.8 to 0.89 V. The window is the mirror of the first one, and
closing it would need an inverter that switches at about 0.85 V of 1.08 V. The
cell therefore stays as drawn, and both stress rows of the corner run stand
in ``signoff/pending``. anp_up12dd_x1 closes the window with hv devices that
the latch gates and that join each latch node to the low input
(``doc/anp_up12dd_x1.rst``), which are assist devices and therefore not part
of this cell.

VDD off
-------

The bench ``up12_vddoff`` (``python3 -m anpitch vddoff --signoff
anp_up12_x1``, ``doc/anp_up12dd_x1.rst`` gives its definition) lowers VDD to 0
in 1 us with A following it from each held state and reads the cell 20 ms
later. ``signoff run signoff/slices.toml`` at e35a753 gave:

=====================================  =============  =============  ==========
Figure                                 typical        slow           Limit
=====================================  =============  =============  ==========
VDDIO current                          0.35 pA        56 pA          1 uA
Y from its nearer rail, over VDDIO     1.3e-10        3.5e-8         0.1
hv_over_v                              0.113 V        0.065 V        0
=====================================  =============  =============  ==========

The latch keeps its state, but the hv row misses at both corners. With A held
low, in_b falls with VDD, XMN3 turns off, and the rest of the fall of in_b
couples n2 to -0.114 V about 16 us after VDD reached 0, while n1 stays at
VDDIO, so XMP3 sees VDDIO and 0.114 V. With A held high, A falls with VDD, XMN1
turns off and in_b is coupled to -0.083 V against n2 at VDDIO across XMN3. A
slower fall of VDD makes the dips smaller but does not remove them. The row
stands in ``signoff/pending`` with these figures.

``make corners`` at e35a753 (``doc/corners.rst``) found ``up12_vddoff_hv``
between 0.045 and 0.166 V at all 35 corners, worst at sf, -40 C, VDD 1.32 V,
VDDIO 3.0 V. At the four sf, 125 C corners the high state also loses its
level: with XMN2 off, leakage lifts n1 until the output inverter conducts, and
the cell draws 43.6 uA (VDDIO 3.0 V) and 62.9 uA (3.6 V) from VDDIO, with Y
0.120 and 0.0999 of VDDIO from its rail. Both rows miss there and stand in
``signoff/pending``. Every other corner draws at most 0.40 nA. anp_up12dd_x1
holds n1 through XMN6 in the same state and passes all three rows at every
corner.

Against the kit
---------------

The kit's own up-converter is sg13g2_LevelUp, a latch of the same kind as
anp_up12_x1: an lv input inverter on VDD, two hv pull-downs with cross-coupled
hv PMOS loads on VDDIO, and an hv output inverter. The table compares the two
at tt, 27 C, VDD 1.2 V and VDDIO 3.3 V, with Y loaded by 20 fF and A driven by
a linear edge of 50 ps from 10 to 90 % in both. It was printed by
``python3 benches/levelup_compare.py`` at commit fa80163, on the extracted
anp_up12_x1 of that commit. The only uncommitted change in the tree at the
time was an edit of ``doc/anp_down33_x1.rst``, which the bench does not read.
The bench now runs anp_up12dd_x1 beside the two, with the margin at the
contention points of every process, and its run at e35a753 printed the same
figures for anp_up12_x1 and the kit cell (``doc/anp_up12dd_x1.rst``).

=============================  =============================  ===========================
Figure                         anp_up12_x1                    sg13g2_LevelUp
                               (extracted)                    (extracted)
=============================  =============================  ===========================
rise delay                     451 ps                         567 ps
fall delay                     1127 ps                        653 ps
rise slew                      315 ps                         234 ps
fall slew                      413 ps                         222 ps
VDD current, A low             54.8 pA                        168 pA
VDD current, A high            80 pA                          171 pA
VDDIO current, A low           356 fA                         799 fA
VDDIO current, A high          171 fA                         621 fA
energy from VDD, A rising      -1.42 fJ                       -4.01 fJ
energy from VDDIO, A rising    523 fJ                         542 fJ
energy from VDD, A falling     37.8 fJ                        24.3 fJ
energy from VDDIO, A falling   347 fJ                         294 fJ
energy per cycle               907 fJ                         857 fJ
outline                        4800 um² (80 by 60 um)         95.2 um² (4.75 by 20.04 um)
box of the guard rings         289.0 um² (20.50 by 14.10 um)  no guard ring
margin, tt, 27 C, 1.2/3.3 V    0.71 / 1.31 ns                 0.89 / 0.82 ns
margin, ss, 125 C, 1.08/3.0 V  1.46 / 2.31 ns                 2.28 / 2.02 ns
margin, ss, -40 C, 1.08/3.6 V  1.28 / 1.50 ns                 2.82 / 3.09 ns
margin, ss, 125 C, 1.08/3.6 V  1.77 / 2.25 ns                 2.96 / 3.39 ns
=============================  =============================  ===========================

Both netlists are Magic extractions by ``signoff extract``. The kit cell is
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
edge, so the VDD energy of that edge is negative.

The margin rows give the rise and the fall of Y, from A at 50 % to Y at 90 %
and at 10 % of VDDIO, each from the settled opposite state, with the hv
pull-downs at 0.8 of their width, as in the switching-margin row of the
specification. The bench weakens every hv NMOS whose gate is on a VDD net and
whose drain or source is on a VDDIO net, which are the two pull-downs of either
cell. Both cells meet the row's limit at all four points.

The two cells differ in their sizes. The kit draws every hv device on VDDIO at
L 0.45 um, while anp_up12_x1 keeps 0.6 um on its NMOS and 0.5 um on its output
PMOS, with its loads at 0.7 um. The kit's pull-downs are 1.9 um wide,
anp_up12_x1's 5 um in two fingers. A drives the pull-down of n1 directly, so
the wider device flips the latch sooner on the rising edge (451 ps against 567
ps) and keeps the weakened rise under 1.8 ns at VDDIO 3.6 V, where the kit's
needs up to 2.96 ns. The falling edge is slower in anp_up12_x1 (1127 ps
against 653 ps). Y falls only after the 0.4 um wide load has pulled n1 up
against the drain capacitance of the 5 um pull-down, and the load is then
discharged by a 1 um output NMOS at L 0.6 um, where the kit has 1.9 um at 0.45
um, which also gives the longer fall slew. The larger pull-downs cost energy
on the falling edge of A. The net in_b drives the gate of the second pull-down
from VDD (37.8 fJ against 24.3 fJ), and VDDIO gives 347 fJ against 294 fJ.
Over a cycle anp_up12_x1 takes 907 fJ and the kit cell 857 fJ. The kit's input
inverter is 4.75 and 2.75 um wide against 2 and 1 um, and it leaks two to
three times as much from VDD. From VDDIO both cells take less than 1 pA.

The outline of anp_up12_x1 is the 80 by 60 um slice of the template, and the
box around its four guard rings covers 289.0 um² of it. The kit cell has no
guard ring of its own, and its outline is its bounding box in the kit GDS.
