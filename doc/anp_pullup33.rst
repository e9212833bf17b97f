anp_pullup33
============

anp_pullup33 is the weak pull-up of the pad node. One long hv PMOS, XMP1, has
its source on VDDIO, its drain on A and its gate on VSS, so it is always on and
takes an undriven pad node to VDDIO. Any driver of the pad overrides it, since
its equivalent resistance at the pad lies between 50 and 200 kOhm. The
schematic is ``cells/anp_pullup33/anp_pullup33.cdl``.

Ports
-----

=======  =========  ===============  ================================================
Port     Direction  Edge             Description
=======  =========  ===============  ================================================
A        output     bottom and top   Pulled pad node, on the pad-node track
VDDIO    supply     strap            3.3 V nominal, 3.0 to 3.6 V
VSS      supply     strap            Ground, the gate of XMP1
=======  =========  ===============  ================================================

A runs on the pad-node track (x = 20 um) from the bottom edge to the top edge
in one piece of Metal2, so the cell can sit anywhere on the pad node of a
stack and pass it through. A is an output because the cell drives it, weakly.

Circuit
-------

========  ============  =====  =====  ======  =====  ======  ======  ==  =========================
Instance  Device        Drain  Gate   Source  Bulk   W (um)  L (um)  ng  Role
========  ============  =====  =====  ======  =====  ======  ======  ==  =========================
XMP1      sg13_hv_pmos  A      VSS    VDDIO   VDDIO  2.0     4.9     1   always-on pull-up
========  ============  =====  =====  ======  =====  ======  ======  ==  =========================

The only gate is tied to VSS, so the cell has no internal node and needs no
table of node drivers. XMP1 is far longer than the 0.5 um that an hv PMOS on a
VDDIO-domain net needs.

Sizing
------

The row ``pullup33_resistance`` judges the chord from rail to rail,
R = VDDIO / (I_A(VDDIO) - I_A(0)) with I_A the current into A. With A at
VDDIO the device has no voltage across it and I_A(VDDIO) is nil, so R is VDDIO
over the current that XMP1 sources into a pad held at 0 V. There
Vsd = Vsg = VDDIO and the device is saturated. By the square law

R = 2 VDDIO / (k' (W/L) (VDDIO - Vt)²)

with Vt (a magnitude) and k' fitted through sqrt(Id) at Vsg = 1.5 and 2.0 V,
Vsd = VDDIO and the bulk on the source, far below the gate voltage at which
the pad current flows. The fit of a reference device of W 1 um and L 10 um gave:

================  =================  ======  ==========
Point             Id at 1.5 / 2.0 V  Vt (V)  k' (uA/V²)
================  =================  ======  ==========
ss, 125 C, 3.0 V  0.785 / 1.836 uA   0.556   17.6
ff, -40 C, 3.6 V  1.330 / 3.293 uA   0.628   35.0
================  =================  ======  ==========

R is highest at the slow point and lowest at the fast one. By hand, W/L =
0.365 puts the geometric mean of the two at 100 kOhm, the geometric centre of
the row (156.5 and 63.9 kOhm, a spread of 2.45). The DC runs needed W/L =
0.408 for the same centring, and 2.0/4.9 um was drawn. The hand model reads R
5 to 10 % low and its spread too wide (2.40 against 2.17 simulated at the drawn
size), as a fit at low gate voltage extrapolated to VDDIO would, since it
leaves out the fall of mobility at high gate field.

``python3 benches/pull_sizing.py --cell anp_pullup33`` prints the fit on the
drawn device, the hand current and the DC run at 19 PVT points (tt at -40, 27
and 125 C at 3.3 V, and ss, ff, sf and fs at -40 and 125 C with VDDIO at 3.0
and 3.6 V), on the schematic. At 12660a5 it printed, among them:

================  =================  ======  ==========  ======================  ======================
Point             Id at 1.5 / 2.0 V  Vt (V)  k' (uA/V²)  Hand                    DC run
================  =================  ======  ==========  ======================  ======================
tt, 27 C, 3.3 V   4.026 / 9.907 uA   0.621   25.5        37.4 uA (88.3 kOhm)     34.29 uA (96.2 kOhm)
ss, 125 C, 3.0 V  3.182 / 7.415 uA   0.550   17.3        21.2 uA (141.7 kOhm)    20.29 uA (147.8 kOhm)
================  =================  ======  ==========  ======================  ======================

The resistance of the DC runs at all 19 points, in kOhm:

=====  =======  =======  =======  =======  =======  =======
Temp   VDDIO    tt       ss       ff       sf       fs
=====  =======  =======  =======  =======  =======  =======
-40 C  3.0 V             99.1     83.7     87.1     94.7
-40 C  3.3 V    80.6
-40 C  3.6 V             79.2     68.0     70.4     76.0
27 C   3.3 V    96.2
125 C  3.0 V             147.8    125.5    130.5    141.7
125 C  3.3 V    121.1
125 C  3.6 V             118.6    102.1    105.8    114.0
=====  =======  =======  =======  =======  =======  =======

The least is 68.0 kOhm (ff, -40 C, 3.6 V), 36 % above the lower limit, and the
largest 147.8 kOhm (ss, 125 C, 3.0 V), 35 % below the upper limit.

Layout
------

The slice is of kind ``pull``, 80 by 30 um, the pull budget of the template.
XMP1 is drawn as one finger under ThickGateOx in an n+ ring on VDDIO inside its
NWell. The ring lies within x = 13.99 to 22.41 um and y = 1.22 to 6.60 um in
the plan at c98b7ff. The Metal1 channel below it carries VSS to the gate, VDDIO
to the source and A to the pad-node track. A is a 1 um wide Metal2 wire on the
track (x = 19.5 to 20.5 um) over the full 30 um, with a pin at each edge, and
the VSS and VDDIO straps run the full height. The VDD column is left free for
the stack, and so is the rest of the slice. The kit's DRC and LVS, sign-off's
pex, lef and original checks and the slice QA deck pass on it.

Pull bench
----------

``pullup33_pull`` (``python3 -m anpitch pull --signoff anp_pullup33``, code in
``anpitch/benches/pull.py``) runs on the netlist that sign-off extracts. VDDIO
and VSS are ideal sources. A source on A is swept in one DC step from 0 V to
VDDIO, and a second instance, whose A is tied to nothing, gives the level that
the cell alone sets in an operating point. Abstol is cut to 1 fA and reltol to
1e-4.

===================  ==============================================================
Figure               Meaning
===================  ==============================================================
resistance_kohm      VDDIO / (I_A(VDDIO) - I_A(0)), kOhm (row ``pullup33_resistance``)
i_low_ua             current into A held at 0 V, uA, negative for a pull-up
i_high_ua            current into A held at VDDIO, uA
open_ratio           A left open, over VDDIO (row ``pullup33_open``)
===================  ==============================================================

The bench fails when the current into A does not rise from 0 V to VDDIO, which
a cell that pulls nothing or pulls the wrong way gives, when the sweep is
missing, garbled or does not hold both points, when the open level is not
printed exactly once, when ngspice fails, and when a device line of the netlist
cannot be read. ``tests/test_pull.py`` holds these cases and a figure a hair
either side of each limit. ``pullup33_resistance`` is a locked row,
50 to 200 kOhm. ``pullup33_open``, at least 0.99, is the project's own row in
``signoff/cells.toml``.

The bench is compared once with the hand square law
(``tests/test_pull.py::test_pad_current_matches_the_square_law_of_its_device``):
the current out of A at 0 V on the extracted netlist at the typical corner must
lie within 15 % of the square law of XMP1 fitted at Vsg = 1.5 and 2.0 V by
``pull_sizing.py`` and taken to VDDIO, and the resistance within 15 % of VDDIO
over that current. The hand value is 37.38 uA (88.28 kOhm) and the bench gives
34.29 uA (96.24 kOhm), 8.3 % below it. A factor of 2 or a pull on the wrong
rail fails the test. The test was added at 21e6cad, after the CI run below, and
passed in a run at 66ee9e8 on the netlists in ``build/extracted/``.

Sign-off
--------

The cell has no logic, so ``signoff/cells.toml`` lists it with its bench
``pullup33_pull`` and the reason "it has no logic: an always-on long-L PMOS
from VDDIO to A", and the bench's rows judge it in place of the logic and arcs
checks. The cell has no Liberty and no arcs, and the liberty check notes it
among the cells that have none. The Verilog model holds the ``pullup``
primitive on A and no specify block. The Makefile plans, draws, abstracts and
extracts the cell but does not characterise it.

Rows at the CI corners
----------------------

From the clean-clone CI run at c98b7ff (``.ci/run``, which ends in ``signoff
run signoff/slices.toml``), as the bench printed them:

===============  =========================  ==============  ==========  ==========
Figure           Row                        Limit           typical     slow
===============  =========================  ==============  ==========  ==========
resistance_kohm  ``pullup33_resistance``    50 to 200 kOhm  96.2379     147.846
open_ratio       ``pullup33_open``          ≥ 0.99          1           1
i_low_ua                                                    -34.29      -20.2913
i_high_ua                                                   6.2e-15     -6.0e-15
===============  =========================  ==============  ==========  ==========

The pad current at VDDIO is a few zA, the residue of the solver. The slow
corner gives the DC run of the schematic at the same point (147.8 kOhm), since
the extracted netlist adds only wiring capacitance to XMP1.

Corners
-------

``doc/corners.rst`` holds the run of ``make corners`` at c98b7ff in a clean
clone, and both rows of this cell passed at all 35 corners:

=======================  ==========  ===========  ==============
Row                      Least       Largest      Limit
=======================  ==========  ===========  ==============
``pullup33_resistance``  68.05 kOhm  147.85 kOhm  50 to 200 kOhm
``pullup33_open``        1           1            ≥ 0.99
=======================  ==========  ===========  ==============

The least resistance is at ff, -40 C, VDDIO 3.6 V and the largest at ss, 125 C,
VDDIO 3.0 V (the slow corner), the points of the least and the largest DC run
of the schematic (68.0 and 147.8 kOhm). VDD does not reach the cell, so the
corners that differ only in VDD print the same figures.

Not done
--------

Mismatch was not simulated. The pull sets the time that an undriven pad takes
to reach VDDIO together with the pad's capacitance, which no row judges.
