anp_up12dd_x1
=============

anp_up12dd_x1 is the 1.2 V to 3.3 V up-converter with differential drive. Two
lv inverters on VDD make in_b and in from A, so both hv pull-downs take
full-swing complementary gates. The pull-downs work on a cross-coupled pair of
hv PMOS loads on VDDIO, and an hv inverter drives Y from n1, so Y = A. Four
small hv NMOS that the latch nodes gate keep every node driven, also while VDD
is off, and the two of them on n1 and n2 lift the released node before the
latch flips. The schematic is ``cells/anp_up12dd_x1/anp_up12dd_x1.cdl``.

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

A and Y share the chain track (x = 39.975 um), as in anp_up12_x1.

Circuit
-------

NMOS bulks are on VSS. XMP2 to XMP4 share an NWell on VDDIO, and XMP1 and XMP5
share one on VDD.

========  ============  =====  =====  ======  ======  ======  ==  ==================================
Instance  Device        Drain  Gate   Source  W (um)  L (um)  ng  Role
========  ============  =====  =====  ======  ======  ======  ==  ==================================
XMP1      sg13_lv_pmos  in_b   A      VDD     4.0     0.13    1   first input inverter
XMN1      sg13_lv_nmos  in_b   A      VSS     1.0     0.13    1   first input inverter
XMP5      sg13_lv_pmos  in     in_b   VDD     4.0     0.13    1   second input inverter
XMN5      sg13_lv_nmos  in     in_b   VSS     1.0     0.13    1   second input inverter
XMN2      sg13_hv_nmos  n1     in     VSS     5.0     0.6     2   pull-down of n1
XMN3      sg13_hv_nmos  n2     in_b   VSS     5.0     0.6     2   pull-down of n2
XMP2      sg13_hv_pmos  n1     n2     VDDIO   0.4     0.7     1   cross-coupled load of n1
XMP3      sg13_hv_pmos  n2     n1     VDDIO   0.4     0.7     1   cross-coupled load of n2
XMN6      sg13_hv_nmos  n1     n2     in_b    0.6     0.6     1   assist and hold of n1
XMN7      sg13_hv_nmos  n2     n1     in      0.6     0.6     1   assist and hold of n2
XMN8      sg13_hv_nmos  in_b   n2     VSS     0.3     1.0     1   hold of in_b
XMN9      sg13_hv_nmos  in     n1     VSS     0.3     1.0     1   hold of in
XMP4      sg13_hv_pmos  Y      n1     VDDIO   2.0     0.5     1   output inverter
XMN4      sg13_hv_nmos  Y      n1     VSS     1.0     0.6     1   output inverter
========  ============  =====  =====  ======  ======  ======  ==  ==================================

W is the width of all fingers of a device together.

When A rises, in rises after two inverters and XMN2 pulls n1 down against
XMP2. At the same time XMN7, whose gate n1 is still high, connects n2 to the
rising in, so n2 starts up toward VDD before XMP3 turns on. XMP2's gate is
lifted with it, and the contention ends sooner. Once n1 is low, XMN7 is off,
XMP3 pulls n2 to VDDIO, and Y rises. The falling edge is the mirror image:
in_b rises, XMN3 pulls n2 down, XMN6 lifts n1 toward in_b until n2 falls, and
XMP2 then pulls n1 to VDDIO. In either held state the device of the low node
(XMN6 with A high, XMN7 with A low) is on and joins that node to the input
that is low, and the other is off with VDDIO across it, so neither carries a
static current.

XMN8 and XMN9 hold the gate of the pull-down that is off. With A high, n2 is at
VDDIO and XMN8 holds in_b at ground, and with A low, n1 is at VDDIO and XMN9
holds in. Each fights
the lv PMOS that drives its node only until the latch has flipped, which is why
XMP1 and XMP5 are 4 um wide. No lv gate sees a VDDIO-domain net. Every hv
device with a terminal on n1, n2 or Y, gates included, is at least 0.6 um long
(NMOS) or 0.5 um (PMOS). The margin bench weakens only XMN2 and XMN3, the
devices that pull a VDDIO net to ground (``anpitch/benches/margin.py``).

Node drivers
~~~~~~~~~~~~

The device stress bench steps A in tenths of VDD at every corner, so a node
left undriven there shows as a stress miss (``doc/stress.rst``). The drivers
of the nodes that drive a gate or hold a state are:

=======  =============================  ==============================  ====================================
Node     A low                          A high                          A between the inverter thresholds
=======  =============================  ==============================  ====================================
in_b     XMP1                           XMN1 and XMN8                   XMP1 and XMN1
in       XMN5 and XMN9                  XMP5                            XMP5 and XMN5
n1       XMP2                           XMN2 and XMN6                   XMN6 (to in_b) until n2 falls
n2       XMN3 and XMN7                  XMP3                            XMN7 (to in) until n1 falls
Y        XMN4                           XMP4                            XMP4 or XMN4
=======  =============================  ==============================  ====================================

While VDD is off, in and in_b are held by XMN9 and XMN8, and the low latch node
by XMN6 or XMN7 through them, since the latch node at VDDIO keeps its holding
device on.

The printed scheme
------------------

The level-shifting lesson ("12 - Unidirectional level shifting", section 1.2
and the comparison deck of section 4, scheme B) draws its assist devices
across the pull-downs: the device on n1 takes in_b at its gate and the one on
n2 takes in. Each therefore pulls down the node that its held state leaves
high. ``benches/levelup_scheme_b.sp`` runs scheme B as printed with the kit's
devices, widths and the 1 pF load as printed, the lv input inverter at its
printed 0.18 um, and every device on a VDDIO net thick-oxide at 0.6 um (NMOS)
and 0.5 um (PMOS). ``python3 benches/levelup_scheme_b.py`` at e35a753 printed:

=======  ========  ======  ======  ======  ======  ======  ==============
State    Analysis  in      in_b    n1b     n2b     out_b   VDDIO current
=======  ========  ======  ======  ======  ======  ======  ==============
in low   tran      0.000   1.200   2.342   0.003   3.300   84.7 uA
in low   op        0.000   1.200   2.342   0.003   3.300   84.6 uA
in high  tran      1.200   0.000   0.003   2.342   0.020   117.5 uA
in high  op        1.200   0.000   0.003   2.342   0.020   117.5 uA
=======  ========  ======  ======  ======  ======  ======  ==============

Levels are in volts at tt, 27 C, VDD 1.2 V and VDDIO 3.3 V. The transient is
read at the end of each 50 ns hold and the operating points are separate
analyses of the same deck, which must agree within 5 mV and 1 %. The high node
stays at 2.34 V because its 0.6/0.5 um load carries the 2/0.6 um assist device
that the input holds on, and about 33 uA of the 117.5 uA in the high state flow
through the output inverter, whose PMOS sees only 0.96 V of gate drive. The
rising input reaches out_b at half of VDDIO after 3.99 ns and the falling input
after 1.97 ns, both into the 1 pF load. A cell that draws 85 uA in a held state
misses the 1 uA static row by two orders, so the printed assist devices are not
drawn. The candidate ``printed`` below places the same devices in this cell's
latch, at a quarter of the pull-down width as printed, and draws 83 uA.

Candidates
----------

``benches/up12dd_candidates.sp`` holds the candidates as subcircuits and
``python3 benches/up12dd_candidates.py`` runs each one in a schematic deck at
twelve points: tt, 27 C, 1.2/3.3 V, the slow CI corner (ss, 125 C,
1.08/3.0 V) and every process at -40 and 125 C with VDD 1.08 V and VDDIO
3.6 V. The edges are those of the margin bench, with the pull-downs at 0.8 of
their width and 20 fF on Y, and the static currents are the end of 1 ms holds
of A at each level at drawn width, as in the static bench. Area is the sum of W
times L over the devices. Every candidate has the 5/0.6 um pull-downs and the
output inverter of anp_up12_x1, and two input inverters of 2/0.13 um PMOS and
1/0.13 um NMOS, whose PMOS are 4 um wide in the held and crossed candidates
unless the label says otherwise. The loads are 0.4/0.7 um unless the label
gives them, and 0.4/0.5 um in ``gated and follower``. At 28667ae:

===========================  =========  ==============  ================  ================  ===========
Candidate                    Gate area  tt rise / fall  Slowest rise      Slowest fall      Static,
                             (um²)      (ns)            (ns)              (ns)              VDDIO worst
===========================  =========  ==============  ================  ================  ===========
plain                        8.94       0.617 / 0.927   1.338 (ss, 125)   1.575 (slow)      0.43 nA
printed                      10.44      fails           1.352 (ss, 125)   2.690 (slow)      83.3 uA
gated 0.8/0.5, loads 0.5 L   9.58       0.597 / 0.928   1.205 (ss, 125)   1.543 (slow)      0.49 nA
gated, loads 1/0.5           10.18      0.665 / 0.852   1.584 (ss, 125)   1.555 (ss, 125)   0.52 nA
follower 0.5/0.6             9.54       0.597 / 0.880   1.216 (ss, 125)   1.488 (slow)      0.43 nA
follower 1/0.6               10.14      0.601 / 0.874   1.223 (ss, 125)   1.484 (slow)      0.44 nA
gated and follower           10.78      0.600 / 0.883   1.170 (ss, 125)   1.478 (slow)      0.49 nA
held                         10.42      0.676 / 1.038   1.629 (ss, 125)   1.788 (slow)      0.46 nA
held, inverters 2 um         9.90       0.712 / 1.077   1.827 (ss, 125)   1.937 (ss, 125)   0.46 nA
held, latch 0.3/2            11.26      0.736 / 1.205   1.797 (ss, 125)   2.140 (ss, 125)   0.44 nA
held and follower 0.5/0.6    11.02      0.678 / 1.011   1.629 (ss, 125)   1.783 (ss, 125)   0.46 nA
crossed 0.3/0.6              10.42      0.648 / 0.960   1.245 (ss, 125)   1.587 (slow)      0.44 nA
crossed 0.6/0.6              10.78      0.662 / 0.957   1.268 (ss, 125)   1.592 (slow)      0.44 nA
crossed 1.2/0.6              11.50      0.693 / 1.008   1.320 (ss, 125)   1.695 (slow)      0.44 nA
===========================  =========  ==============  ================  ================  ===========

The "ss, 125" points are at VDD 1.08 V and VDDIO 3.6 V. The worst static
current from VDD is 29 nA for the candidates with 2 um inverter PMOS and 49 nA
for those with 4 um, all at ff, 125 C. The printed candidate holds Y at 0.09 V
at the typical point, so its edges there are not measured, and its slowest
edges are those of the other eleven points.

``gated`` puts an hv PMOS above each load whose gate is the input of that
side's pull-down, so the load is weaker while its pull-down is on.
``follower`` adds an hv NMOS from VDD onto each latch node, gated by the input
that releases that node, so the node starts to rise before its load turns on.
Both shorten the contention without a static path, but neither keeps the
VDD-off rows. With VDD and A falling together, the drivers of in, in_b and the
low latch node turn off while their neighbours still move, and those nodes are
coupled below ground while the opposite node stays at VDDIO. A drawn trial of
``follower 0.5/0.6`` gave ``hv_over_v`` = 0.138 V at the typical corner in the
VDD-off bench (in_b at -0.138 V with A held high). A slower fall of VDD does not
cure it: the same trial gave 0.093, 0.065 and 0.045 V with falls of 10 us,
100 us and 1 ms. These trials were drawn and run with a script that was not
kept.

``held`` adds the four holding devices, with XMN6 and XMN7 returning to ground.
They keep the VDD-off rows, but XMN6 and XMN7 then fight the load that raises
their node on every edge, and the slowest rise grows by 22 % and the slowest
fall by 14 %.
``crossed`` returns XMN6 and XMN7 to in_b and in instead. In the held state
that is the same ground, and during an edge it turns the holding device into
an assist like the follower. ``crossed 0.6/0.6`` is 7 % slower than ``plain``
on the typical rise and 3 % on the typical fall, its slowest rise is 5 %
shorter, and it keeps the VDD-off rows. In the schematic 0.3 and 0.6 um are
equal to within 25 ps.

The drawn cell was chosen by drawing the leading candidates, extracting them
with ``signoff extract`` and running the margin deck at the same twelve points
with a script that was not kept. The slowest rise and fall were 1.96 and
2.42 ns for the drawn follower (no holding devices), 2.48 and 3.09 ns for
``held`` without a follower, 2.55 and 3.22 ns and 2.58 and 3.26 ns with a
follower or gated loads added to it, 1.97 and 2.58 ns for ``crossed 0.3/0.6``
and 1.95 and 2.53 ns for ``crossed 0.6/0.6``, which is drawn. The extracted
wiring of the follower and gated devices costs more than they gain, so no
candidate without holding devices is kept in the cell.

Layout
------

The slice is 80 um by 60 um, the budget of a converter slice. Four guard rings
hold the devices:

===========  ====================  ======  =========  ==========
Ring         Devices               Oxide   Tied to    Row
===========  ====================  ======  =========  ==========
p+           XMN1, XMN5            thin    VSS        bottom
p+           XMN2 to XMN4,         thick   VSS        bottom
             XMN6 to XMN9
n+ in NWell  XMP1, XMP5            thin    VDD        top
n+ in NWell  XMP2 to XMP4          thick   VDDIO      top
===========  ====================  ======  =========  ==========

The rings lie within a box of 27.26 by 16.12 um (439.4 um²) at the lower left
of the slice, against 24.86 by 15.62 um for anp_up12_x1. The slice QA deck
(``doc/slice_qa.rst``) passes on it, and ``tests/test_qa.py`` counts its 12 hv
and 4 lv gates and its four rings.

Rows at the CI corners
----------------------

The cell runs the benches of anp_up12_x1 under its own names:
``up12dd_margin`` (``doc/anp_up12_x1.rst``), ``up12dd_static``,
``up12dd_stress`` (``doc/stress.rst``) and ``up12dd_vddoff``. The figures of
``signoff run signoff/slices.toml`` on the sources of e35a753 were:

=====================================  ==============  ==============  ==========
Figure                                 typical         slow            Limit
=====================================  ==============  ==============  ==========
margin rise                            0.955 ns        1.769 ns        5 ns
margin fall                            1.452 ns        2.530 ns        5 ns
contention rise, -40 / 125 C           1.160 / 1.546   1.536 / 1.947   5 ns
contention fall, -40 / 125 C           1.394 / 2.061   1.757 / 2.453   5 ns
static current from VDDIO, worst       0.36 pA         56 pA           1 uA
static current from VDD, worst         262 pA          1.69 nA         1 uA
lv_max_v                               1.200 V         1.081 V         1.65 V
hv_over_v                              0               0               0
VDD off: VDDIO current                 0.37 pA         59 pA           1 uA
VDD off: Y from its rail / VDDIO       1.3e-10         3.5e-8          0.1
VDD off: hv_over_v                     0               0               0
=====================================  ==============  ==============  ==========

The contention rows keep the process of their corner and run at -40 and 125 C
with VDD 1.08 V and VDDIO 3.6 V, so the typical corner gives the tt points
and the slow corner the ss points. Every locked
``up12dd_*`` row passes at both corners. The drc, lvs, pex, lef, original,
logic, liberty and arcs checks of sign-off pass on the cell in the same run.

VDD off
-------

The bench ``up12dd_vddoff`` (``python3 -m anpitch vddoff --signoff
anp_up12dd_x1``, code in ``anpitch/benches/vddoff.py``) starts each held state of A
from its operating point, holds it 10 us, lowers VDD to 0 in 1 us with A
following it (A held high falls with VDD, A held low stays at 0) and runs on
for 20 ms with VDDIO held. It prints the larger of the two states:

============  ========================================================================
Figure        Definition
============  ========================================================================
vddio_ua      current from VDDIO, averaged over the last 0.5 ms
y_rail_ratio  distance of Y from its nearer rail at the end, over VDDIO
hv_over_v     largest terminal-pair voltage of any hv device from the start of the
              fall to the end, less VDDIO, in whole mV
============  ========================================================================

The per-state figures follow under ``_low`` and ``_high`` names. The fall is
cut into ten straight pieces so that ngspice takes at least ten steps on it,
and trtol is 1, because the default of 7 put a dip below ground 2 mV deeper
than a run of 10 ns steps. The bench fails on a failed or short run, on A or
VDD away from their levels, on Y not at a rail before the fall or at the same
rail in both states, and on a netlist without an hv device.
``tests/test_vddoff.py`` covers a figure just past each limit, the larger pick
with unequal states in both orders, a garbled netlist and a failed run, and
compares the end of the bench with an operating point of the same netlist at
VDD 0, with the latch set by ``.nodeset``, at the typical and the slow corner.

anp_up12_x1 holds the same nodes with holding devices to VSS and passes its
VDD-off rows at every corner. As a plain latch it missed ``up12_vddoff_hv`` at
both CI corners (0.113 V at typical, 0.065 V at slow), as
``doc/anp_up12_x1.rst`` records.

Corners
-------

``make corners`` at e35a753 ran every row of the cell at the 35 corners of
``signoff/slices_pvt.toml`` (``doc/corners.rst``), and every row passed at
every corner:

==============================  =================================================
Row                             Worst value
==============================  =================================================
up12dd_margin_rise              1.947 ns (ss, 125 C, VDD 1.08 V, VDDIO 3.6 V)
up12dd_margin_fall              2.530 ns (ss, 125 C, VDD 1.08 V, VDDIO 3.0 V)
up12dd_contention_rise          1.947 ns (ss, 125 C)
up12dd_contention_fall          2.453 ns (ss, 125 C)
up12dd_static_vddio             0.40 nA (ff, 125 C, VDDIO 3.6 V)
up12dd_static_vdd               59 nA (ff, 125 C, VDD 1.32 V)
up12dd_stress_lv                1.321 V (ss, -40 C, VDD 1.32 V, VDDIO 3.0 V)
up12dd_stress_hv                0 at every corner
up12dd_vddoff_vddio             0.43 nA (ff, 125 C, VDDIO 3.6 V)
up12dd_vddoff_y                 1.7e-7 (ff, 125 C, VDDIO 3.0 V)
up12dd_vddoff_hv                0 at every corner
logic                           passed at every corner
==============================  =================================================

The stress rows hold at every -40 C corner and the VDD-off rows at the sf,
125 C corners, where anp_up12_x1 missed as a plain latch before its holding
devices were added.

Timing views
------------

The Liberty files hold the cell with pg_pins VDDIO, VDD and VSS, A related to
VDD and Y to VDDIO, as for anp_up12_x1. ``doc/characterisation.rst`` gives the
figures.

Against anp_up12_x1 and the kit
-------------------------------

``python3 benches/levelup_compare.py`` at 2d4ed52 runs the extracted
anp_up12dd_x1, the extracted anp_up12_x1 with its holding devices and the
kit's sg13g2_LevelUp, also extracted, in one bench (``doc/anp_up12_x1.rst``
describes its decks). At tt, 27 C, VDD 1.2 V and VDDIO 3.3 V, with 20 fF on Y
and 50 ps edges on A:

=============================  ==============  ==============  ================
Figure                         anp_up12dd_x1   anp_up12_x1     sg13g2_LevelUp
=============================  ==============  ==============  ================
rise delay                     735 ps          473 ps          567 ps
fall delay                     1240 ps         1242 ps         653 ps
rise slew                      302 ps          311 ps          234 ps
fall slew                      472 ps          428 ps          222 ps
VDD current, A low / high      262 / 231 pA    85 / 146 pA     168 / 171 pA
VDDIO current, A low / high    360 / 176 fA    366 / 182 fA    799 / 621 fA
energy per cycle               1103 fJ         1030 fJ         857 fJ
of which from VDD              243 fJ          53 fJ           20 fJ
box of the guard rings         439.4 um²       388.3 um²       no guard ring
outline                        4800 um²        4800 um²        95.2 um²
=============================  ==============  ==============  ================

The margin edges, with the pull-downs of each cell at 0.8 of their width, are
in nanoseconds, rise / fall:

=================================  ==============  ==============  ================
Point                              anp_up12dd_x1   anp_up12_x1     sg13g2_LevelUp
=================================  ==============  ==============  ================
tt, 27 C, 1.2 / 3.3 V              0.955 / 1.452   0.724 / 1.471   0.890 / 0.823
ss, 125 C, 1.08 / 3.0 V            1.769 / 2.530   1.470 / 2.689   2.283 / 2.021
tt, -40 C, 1.08 / 3.6 V            1.160 / 1.394   0.943 / 1.495   1.661 / 1.507
tt, 125 C, 1.08 / 3.6 V            1.546 / 2.061   1.418 / 2.309   2.015 / 2.092
ss, -40 C, 1.08 / 3.6 V            1.536 / 1.757   1.300 / 1.996   2.825 / 3.089
ss, 125 C, 1.08 / 3.6 V            1.947 / 2.453   1.843 / 2.866   2.961 / 3.392
ff, -40 C, 1.08 / 3.6 V            0.899 / 1.138   0.711 / 1.183   1.042 / 0.887
ff, 125 C, 1.08 / 3.6 V            1.248 / 1.763   1.108 / 1.910   1.398 / 1.369
sf, -40 C, 1.08 / 3.6 V            1.244 / 1.446   1.207 / 1.777   3.915 / 4.867
sf, 125 C, 1.08 / 3.6 V            1.647 / 2.135   1.725 / 2.607   2.966 / 3.965
fs, -40 C, 1.08 / 3.6 V            1.099 / 1.365   0.799 / 1.361   1.065 / 0.880
fs, 125 C, 1.08 / 3.6 V            1.468 / 2.009   1.225 / 2.139   1.500 / 1.373
slowest rise                       1.947           1.843           3.915
slowest fall                       2.530           2.866           4.867
=================================  ==============  ==============  ================

anp_up12dd_x1 is faster than anp_up12_x1 on the fall at 11 of the 12 points
and slower on the rise at 11 of them. Its pull-down of n1 waits for two
inverters, where anp_up12_x1 drives XMN2 from A itself, so it rises later
everywhere but at sf, 125 C (1.647 against 1.725 ns). On the fall its crossed
devices lift the released node toward the rising input and help the flip,
while the holding devices of anp_up12_x1 resist it, so it falls sooner
everywhere but at fs, -40 C, where the two falls are 4 ps apart (1.365 against
1.361 ns). At the typical point of the delay table the falls differ by 2 ps.
Its slowest fall is 0.34 ns shorter and its slowest rise 0.10 ns longer. The
holding devices of in and in_b draw current from the rising inverter output
until the latch flips, which is why the cell takes 243 fJ a cycle from VDD
against 53 fJ.

Against the kit cell, anp_up12dd_x1 is slower on both edges at the typical
point, on the fall at the slow corner and at every ff and fs point, and on the
rise at fs, -40 C, where the kit's 0.45 um hv devices are fastest. It is faster
on both edges at every tt, ss and sf point at VDDIO 3.6 V, where the kit's
1.9 um pull-downs at VDD 1.08 V take up to 4.87 ns. It takes 29 % more energy
a cycle.
