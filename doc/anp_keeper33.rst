anp_keeper33
============

anp_keeper33 is the bus-hold keeper of the input stack. It holds the pad node
A at the level that the receiver has decided, so that a pad left floating
stays where it was last driven. The sense input S is tied to the buffered
output of the Schmitt trigger below it. S drives a small hv inverter on VDDIO
onto s_b, and s_b drives a weak long-L hv inverter on VDDIO onto A, so A
follows S through a weak driver. Because the keeper takes its state from the
receiver and has no loop of its own, it flips only when the receiver does, and
its current through the isolation resistor widens the hysteresis seen at the
pad instead of narrowing it. The schematic is
``cells/anp_keeper33/anp_keeper33.cdl``.

Ports
-----

=======  =========  ===============  ================================================
Port     Direction  Edge             Description
=======  =========  ===============  ================================================
A        output     bottom and top   Held pad node, 0 to VDDIO, on the pad-node track
S        input      bottom and top   Receiver output, 0 to VDDIO, on the chain track
VDDIO    supply     strap            3.3 V nominal, 3.0 to 3.6 V
VSS      supply     strap            Ground
=======  =========  ===============  ================================================

A runs on the pad-node track (x = 20 um) and S on the chain track (x = 39.975
um), each from the bottom edge to the top edge in one piece of Metal2, so the
keeper sits between anp_schmitt33_x1 and anp_down33_x1 and passes both nets
through. In the stack A is also driven from the pad, and the Liberty and
Verilog views give it as the output of the keeper.

Circuit
-------

NMOS bulks are on VSS, and both PMOS share an NWell on VDDIO.

========  ============  =====  =====  ======  ======  ======  ==  ==============================
Instance  Device        Drain  Gate   Source  W (um)  L (um)  ng  Role
========  ============  =====  =====  ======  ======  ======  ==  ==============================
XMP1      sg13_hv_pmos  s_b    S      VDDIO   1.0     0.5     1   sense inverter
XMN1      sg13_hv_nmos  s_b    S      VSS     0.5     0.6     1   sense inverter
XMP2      sg13_hv_pmos  A      s_b    VDDIO   0.8     1.2     1   weak pull-up, sources into A
XMN2      sg13_hv_nmos  A      s_b    VSS     0.3     1.2     1   weak pull-down, sinks from A
========  ============  =====  =====  ======  ======  ======  ==  ==============================

Every device has a terminal on a VDDIO-domain net and is at least 0.6 um long
(NMOS) or 0.5 um (PMOS), the lengths for which the SG13G2 Process
Specification allows 3.3 V on the gate. XMN2 is at the kit's least hv width of
0.3 um with L four times W. XMN2 and XMP2 work in their linear region at the
hold points (A at 0.8 V and 2.0 V), so their hold currents scale with W/L.

The keeper has no stress bench, so the driver of each node that drives a gate
is listed here for both levels of S:

=====  ================  ==================  ==================
Node   Drives the gate   S low               S high
=====  ================  ==================  ==================
S      XMP1, XMN1        the receiver's Y    the receiver's Y
s_b    XMP2, XMN2        XMP1 (to VDDIO)     XMN1 (to VSS)
=====  ================  ==================  ==================

A drives no gate of the keeper. In the stack it drives the input of the
Schmitt trigger and is driven by the pad through the isolation resistor, and
by XMN2 or XMP2, whichever S turns on.

Sizing
------

The weak inverter sets all three rows. The sink row needs XMN2 at A = 0.8 V to
give 25 uA at the slow corner (ss, 125 C, VDDIO 3.0 V), where the device is
weakest, and the overdrive row allows it at most 150 uA at A = 2.0 V at the
fast point (ff, -40 C, VDDIO 3.6 V). XMP2 has the same bounds at A = 2.0 V and
0.8 V. Between them the current may grow by at most a factor of 6.

The hand calculation uses the square law, with Vt and k of each device at its
drawn size fitted to a sweep with Vds = Vgs, and its linear-region current
k ((Vgs - Vt) Vds - Vds²/2). ``python3 benches/keeper_sizing.py`` prints the
fit, the hand currents and the simulated operating points of the two devices
alone. At 728b040 it printed:

========  =======  =====  =====  =====  =====  ===========  ===========  ==========  ==========
Point     Figure   Vtn    kn     Vtp    kp     sink (uA)    source (uA)  rise (uA)   fall (uA)
========  =======  =====  =====  =====  =====  ===========  ===========  ==========  ==========
slow      hand     0.532  17.62  0.550  13.15  29.16        25.64        51.76       39.04
slow      sim                                  29.53        28.90        41.48       35.62
typical   hand     0.591  29.61  0.628  20.42  54.70        53.68        101.21      72.59
typical   sim                                  49.74        54.00        72.26       61.88
fast      hand     0.599  46.53  0.646  28.78  96.81        99.19        186.19      125.24
fast      sim                                  78.48        89.30        117.63      98.84
========  =======  =====  =====  =====  =====  ===========  ===========  ==========  ==========

Vt is in V and k in uA/V². Rise and fall are the overdrive currents of XMN2 at
A = 2.0 V and of XMP2 at A = 0.8 V. The square law holds the hold currents to
within 12 % at slow and typical, but it overstates the overdrive by up to 58 %
at the fast point, where XMN2 is in saturation at a high gate voltage and the
fit leaves out the fall of mobility with the field. By hand the window of 6
between the fast overdrive and the slow hold looked closed (186 against 29
uA), so the sizes were chosen from operating points instead.

Candidate sizes were compared at nine points (ss, sf and fs at 125 C and VDDIO
3.0 V, ss at -40 C and 3.0 V, tt at 27 C and 3.3 V, and ff, sf and fs at -40 C
and ff at 125 C, all at 3.6 V), each as the least hold current over the sink
and source and the largest overdrive. The candidates were run with a scratch
script on the isolated devices with the same operating points as the bench,
which was not kept. The drawn sizes are reproduced by ``keeper_sizing.py``.

==========================  ============  ============  ===============
XMN2 / XMP2 (W/L um)        Least sink    Least source  Largest overdrive
==========================  ============  ============  ===============
0.3/4 and 0.3/4             9.2 uA        3.5 uA        45.1 uA
0.3/1.6 and 0.4/0.75        22.6 uA       23.7 uA       96.1 uA
0.3/1.5 and 0.3/0.6         24.0 uA       22.3 uA       100.7 uA
0.3/1.4 and 0.3/0.55        25.6 uA       24.0 uA       105.8 uA
0.3/1.3 and 0.5/0.8         27.4 uA       27.5 uA       111.4 uA
0.3/1.3 and 0.45/0.7        27.4 uA       28.2 uA       111.4 uA
0.6/2.4 and 1.0/1.5         27.7 uA       28.6 uA       139.2 uA
0.3/1.2 and 0.4/0.6         29.5 uA       29.1 uA       117.6 uA
0.3/1.2 and 0.8/1.2         29.5 uA       28.9 uA       117.6 uA
==========================  ============  ============  ===============

The least hold is at the slow corner and the largest overdrive at ff, -40 C,
3.6 V for every candidate. The ratio of the two grows with L, from 4.0 for
XMN2 at 0.3/1.2 um to 4.9 at 0.3/4 um, so the longest devices are not the
best. The last row was drawn. It leaves 16 % above the hold limit and 22 %
below the overdrive limit, and XMP2 carries the 1.2 um length of XMN2 in
place of 0.4/0.6 um of the same ratio. The sense inverter is small because it
drives only the two gates of the weak inverter.

Layout
------

The slice is 80 um by 35 um, the keeper budget of the template. The two
NMOS sit in a p+ ring on VSS in the bottom row and the two PMOS in an n+ ring
on VDDIO inside their NWell in the top row, both under ThickGateOx. The rings
lie within a box of 13.29 by 9.10 um (120.9 um²), as ``python3
benches/sighold_compare.py`` printed it from the plan at 9366ef2, and the rest of
the slice is channel and free space. The straps of VSS and VDDIO run the full
height, and the VDD column is left free for the stack. The slice QA deck
(``doc/slice_qa.rst``) passes on it. ``tests/test_plan.py`` checks that XMN2
is drawn at W 0.3 um and L 1.2 um, one contact a strip, inside its p+ ring,
and that A and S run from edge to edge with a pin on each.

Hold bench
----------

``keeper33_hold`` (``python3 -m anpitch hold --signoff anp_keeper33``, code in
``anpitch/benches/hold.py``) runs on the netlist that sign-off extracts. VDDIO and VSS
are ideal sources, S is held by a source, and A is swept by a source in two DC
sweeps of 10 mV steps:

=================  ==============  ==========  ============================================
Figure             Sweep of A      S           Definition
=================  ==============  ==========  ============================================
sink_ua            0 to 2.0 V      0 V         current sunk from A at 0.8 V
source_ua          VDDIO to 0.8 V  VDDIO       current sourced into A at 2.0 V
overdrive_rise_ua  0 to 2.0 V      0 V         largest current sunk from A along the sweep
overdrive_fall_ua  VDDIO to 0.8 V  VDDIO       largest current sourced into A along the sweep
overdrive_ua                                   the larger of the two
=================  ==============  ==========  ============================================

S stays at the level that the receiver gives until A crosses the LVCMOS33
limit, 2.0 V rising and 0.8 V falling, so each sweep stops at that limit. A
current is counted positive when the keeper holds A against the driver, so a
keeper of the wrong sense prints a negative sink or source. The rows
``keeper33_sink`` and ``keeper33_source`` need at least 25 uA, and
``keeper33_overdrive`` at most 150 uA. The bench fails when a sweep file is
missing, garbled, short or off its 10 mV grid, when ngspice fails, and when a
device line of the netlist lacks its w or l.

The bench is compared once with operating points of the same netlist
(``tests/test_hold.py``): A at 0.8 V with S low, at 2.0 V with S high, and the
two ends of the overdrive sweeps. Each figure agrees within 1e-3, which a
factor of 2 or a swap of sink and source (49.7 against 54.0 uA at typical in
the corner run below) cannot meet. It is compared once with the hand
calculation above (``tests/test_keeper_sizing.py``): at typical the sink is
49.74 uA against 54.70 uA by hand and the source 54.00 against 53.68 uA, the
figures of the ``keeper_sizing.py`` run above, within the test's 25 %, and
both must be positive.

The planted fault ``keeper_weak`` (``tests/faults/keeper_weak.patch``) draws
XMN2 2.0 um long in the CDL, so that the layout and the LVS schematic agree.
Its build plans, draws and extracts the keeper, and the row
``keeper33_sink`` must fail on it. In a ``signoff run
signoff/slices.toml`` on the sources of e858ea4 the sink fell to 18.22 uA at
the slow corner and the fault was caught, with the four faults of the other
cells.

Results
-------

``make corners`` ran in a clean clone at 728b040 (``doc/corners.rst``), and its
two CI corners gave:

=================  ==============  ==============  ============
Figure             typical         slow            Limit
=================  ==============  ==============  ============
sink_ua            49.74           29.53           at least 25
source_ua          54.00           28.90           at least 25
overdrive_ua       72.26           41.48           at most 150
=================  ==============  ==============  ============

``signoff run signoff/slices.toml`` on the same sources, before they were
committed, printed the same figures, and its drc, lvs, pex, lef, original,
logic, liberty and arcs checks passed on the keeper. The logic check drives S
and finds A within 10 % of a rail as the function A = S says, so the weak
driver is judged as logic and no bench stands in for it.

Over all 35 corners of the run every keeper row passed:

==================  ===========  ==================================
Row                 Worst value  Corner
==================  ===========  ==================================
keeper33_sink       29.53 uA     ss, 125 C, VDDIO 3.0 V (slow)
keeper33_source     28.90 uA     ss, 125 C, VDDIO 3.0 V (slow)
keeper33_overdrive  117.63 uA    ff, -40 C, VDDIO 3.6 V
logic               passed       every corner
==================  ===========  ==================================

The figures match the operating points of ``keeper_sizing.py`` at the same
points to the last digit printed, because the extracted netlist adds only
wiring capacitance. VDD does not reach the keeper, so the two VDD values of
each corner give the same figures.

Stack budget
------------

In the stack the keeper's current flows through the isolation resistor of
anp_secprot. While the pad rises, S is low and the keeper sinks current from
A, so A lies below the pad by the current times the resistance, and the pad
must rise that much further before the trigger switches. While the pad falls
the keeper sources current and the pad must fall further. Both widen the
hysteresis at the pad. The overdrive figures bound the current at the
trigger's thresholds, because each is the largest current of its sweep up to
the LVCMOS33 limit. Through 700 Ohm, the top of the anp_secprot resistance
row, the run at 728b040 gives:

===============================  ===========  ==================================
Figure                           Value        Corner
===============================  ===========  ==================================
widening of VIH, at most         82.3 mV      ff, -40 C, VDDIO 3.6 V (117.6 uA)
widening of VIL, at most         69.2 mV      ff, -40 C, VDDIO 3.6 V (98.8 uA)
VIH at the pad, highest          1.811 V      sf, 125 C, VDDIO 3.6 V
VIL at the pad, lowest           0.980 V      fs, -40 C, VDDIO 3.0 V
===============================  ===========  ==================================

The last two rows add each corner's widening to the VIH and VIL that
``schmitt33_thresholds`` printed at the same corner of the same run. The
budget rows of anp_schmitt33_x1 (VIH at most 1.88 V, VIL at least 0.92 V)
leave 105 mV and one 10 mV step to the LVCMOS33 limits, and the keeper uses at
most 82.3 mV of it, so the stack keeps at least 189 mV to 2.0 V and 180 mV to
0.8 V. These are sums of two slices' figures and not a simulation of the
stack. The row ``instack_vih`` and its neighbours will judge the stack itself
with the resistor at its own corner, and they stand in ``signoff/pending``
until anp_instack is built. Mismatch was not simulated. ``doc/anp_secprot.rst``
(Stack budget) sums the same keeper figures with the measured resistance of
anp_secprot at each corner of the run at c98b7ff in place of 700 Ohm, which
gives at most 70.6 mV and 59.3 mV.

Timing views
------------

The Liberty files hold the cell with pg_pins VDDIO and VSS and one arc from S
to A, both related to VDDIO. A is a bidirectional node in the stack, but the
keeper's driver is never off, so A is an output with the function S. Because
A also loads the pad node, it carries a capacitance of its own, read by ac
runs across its swing with S held low and then high. The larger is given.
The figures are those of the ``make views`` run behind the Liberty files
committed at 728b040:

============  ==============  ==============
S held        typical         slow
============  ==============  ==============
low           7.91 fF         7.98 fF
high          8.37 fF         8.37 fF
============  ==============  ==============

The method and the delays are in ``doc/characterisation.rst``. The S to A
delay at 0.2 ns and 8 fF is 765 ps rising and 714 ps falling at typical.

Against the kit
---------------

The kit has no 3.3 V keeper. Its nearest cell is sg13g2_sighold, a 1.2 V
standard cell whose weak inverter (lv, 0.3/0.7 um) closes a loop on its one
pin SH. ``python3 benches/sighold_compare.py`` at 9366ef2 printed, at tt,
27 C, on both extracted netlists:

===========================  ================================  ===============================
Figure                       anp_keeper33 (VDDIO 3.3 V)        sg13g2_sighold (VDD 1.2 V)
===========================  ================================  ===============================
hold current, node low       49.7 uA at 0.80 V                 40.2 uA at 0.42 V
hold current, node high      54.0 uA at 2.00 V                 11.4 uA at 0.78 V
overdrive, rising sweep      72.3 uA                           42.7 uA
overdrive, falling sweep     61.9 uA                           11.9 uA
flip level                   none, S held                      0.611 V both ways
supply leakage, low / high   71.7 / 125 fA                     150 / 120 pA
outline                      2800 um² (80 by 35 um)            9.07 um² (2.40 by 3.78 um)
guard-ring box               120.9 um²                         none
===========================  ================================  ===============================

The kit cell is held at the JEDEC 1.2 V input limits (0.35 and 0.65 VDD), and
its overdrive is the largest current before its loop flips. Its pull-up holds
only 11.4 uA against 40.2 uA of its pull-down, because its PMOS is as narrow
as its NMOS. anp_keeper33 balances the two with a wider XMP2. It leaks three
orders less, as its devices are thick-oxide with a higher threshold than the
kit cell's lv devices. The kit cell is a row cell without rings, while the keeper fills
a slice of the pad ring.
