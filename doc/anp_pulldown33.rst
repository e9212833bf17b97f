anp_pulldown33
==============

anp_pulldown33 is the weak pull-down of the pad node. One long hv NMOS, XMN1,
has its source on VSS, its drain on A and its gate on VDDIO, so it is always on
and takes an undriven pad node to VSS. Any driver of the pad overrides it,
since its equivalent resistance at the pad lies between 50 and 200 kOhm. The
schematic is ``cells/anp_pulldown33/anp_pulldown33.cdl``.

Ports
-----

=======  =========  ===============  ================================================
Port     Direction  Edge             Description
=======  =========  ===============  ================================================
A        output     bottom and top   Pulled pad node, on the pad-node track
VDDIO    supply     strap            3.3 V nominal, 3.0 to 3.6 V, the gate of XMN1
VSS      supply     strap            Ground
=======  =========  ===============  ================================================

A runs on the pad-node track (x = 20 um) from the bottom edge to the top edge
in one piece of Metal2, so the cell can sit anywhere on the pad node of a
stack and pass it through. A is an output because the cell drives it, weakly.

Circuit
-------

========  ============  =====  =====  ======  =====  ======  ======  ==  =========================
Instance  Device        Drain  Gate   Source  Bulk   W (um)  L (um)  ng  Role
========  ============  =====  =====  ======  =====  ======  ======  ==  =========================
XMN1      sg13_hv_nmos  A      VDDIO  VSS     VSS    0.5     4.8     1   always-on pull-down
========  ============  =====  =====  ======  =====  ======  ======  ==  =========================

The only gate is tied to VDDIO, so the cell has no internal node and needs no
table of node drivers. XMN1 is far longer than the 0.6 um that an hv NMOS on a
VDDIO-domain net needs.

Sizing
------

The row ``pulldown33_resistance`` judges the chord from rail to rail,
R = VDDIO / (I_A(VDDIO) - I_A(0)) with I_A the current into A. With A at 0 V
the device has no voltage across it and I_A(0) is nil, so R is VDDIO over the
current that XMN1 sinks from a pad held at VDDIO. There Vds = Vgs = VDDIO and
the device is saturated. By the square law

R = 2 VDDIO / (k' (W/L) (VDDIO - Vt)²)

with Vt and k' fitted through sqrt(Id) at Vgs = 1.5 and 2.0 V, Vds = VDDIO and
the bulk on the source, far below the gate voltage at which the pad current
flows. The fit of a reference device of W 1 um and L 10 um gave:

================  =================  ======  ==========
Point             Id at 1.5 / 2.0 V  Vt (V)  k' (uA/V²)
================  =================  ======  ==========
ss, 125 C, 3.0 V  2.713 / 6.248 uA   0.534   58.2
ff, -40 C, 3.6 V  5.119 / 13.450 uA  0.695   157.9
================  =================  ======  ==========

R is highest at the slow point and lowest at the fast one. By hand, W/L =
0.0957 puts the geometric mean of the two at 100 kOhm, the geometric centre of
the row (177 and 56.5 kOhm, a spread of 3.14). The DC runs needed W/L = 0.104
for the same centring, and 0.5/4.8 um was drawn. The hand model reads R 5 to
10 % low and its spread too wide (3.16 against 2.92 simulated at the drawn
size), as a fit at low gate voltage extrapolated to VDDIO would, since it
leaves out the fall of mobility at high gate field.

The NMOS spreads more than the PMOS of anp_pullup33 (2.17), against the 4 that
the row allows (200 over 50 kOhm), so other widths were compared. At the drawn
0.5 um the spread is 2.92 and each limit keeps about 17 %. At W 1 um and L
9.69 um the spread was 3.01, about 15 % each side. At the least width of 0.3
um it was 2.71, about 21 % each side, with L near 3.07 um to centre it, a
length that was not simulated. There the narrow-width terms of the model
decide the current, and 0.5 um was kept.

``python3 benches/pull_sizing.py --cell anp_pulldown33`` prints the fit on the
drawn device, the hand current and the DC run at 19 PVT points (tt at -40, 27
and 125 C at 3.3 V, and ss, ff, sf and fs at -40 and 125 C with VDDIO at 3.0
and 3.6 V), on the schematic. At 12660a5 it printed, among them:

================  =================  ======  ==========  ======================  ======================
Point             Id at 1.5 / 2.0 V  Vt (V)  k' (uA/V²)  Hand                    DC run
================  =================  ======  ==========  ======================  ======================
tt, 27 C, 3.3 V   4.151 / 10.076 uA  0.604   99.3        37.6 uA (87.8 kOhm)     33.86 uA (97.5 kOhm)
ss, 125 C, 3.0 V  2.946 / 6.688 uA   0.514   58.1        18.7 uA (160.3 kOhm)    17.58 uA (170.6 kOhm)
================  =================  ======  ==========  ======================  ======================

The resistance of the DC runs at all 19 points, in kOhm:

=====  =======  =======  =======  =======  =======  =======
Temp   VDDIO    tt       ss       ff       sf       fs
=====  =======  =======  =======  =======  =======  =======
-40 C  3.0 V             90.4     71.2     85.3     75.7
-40 C  3.3 V    72.2
-40 C  3.6 V             74.4     58.3     70.2     62.2
27 C   3.3 V    97.5
125 C  3.0 V             170.6    138.1    162.2    145.9
125 C  3.3 V    139.2
125 C  3.6 V             141.2    114.5    134.4    121.0
=====  =======  =======  =======  =======  =======  =======

The least is 58.3 kOhm (ff, -40 C, 3.6 V), 17 % above the lower limit, and the
largest 170.6 kOhm (ss, 125 C, 3.0 V), 17 % below the upper limit.

Layout
------

The slice is of kind ``pull``, 80 by 30 um, the pull budget of the template.
XMN1 is drawn as one finger under ThickGateOx in a p+ ring on VSS. The ring
lies within x = 14.41 to 22.09 um and y = 0.87 to 4.25 um in the plan at
c98b7ff. The Metal1 channel above it carries VDDIO to the gate, VSS to the
source and A to the pad-node track. A is a 1 um wide Metal2 wire on the track
(x = 19.5 to 20.5 um) over the full 30 um, with a pin at each edge, and the VSS
and VDDIO straps run the full height. The VDD column is left free for the
stack, and so is the rest of the slice. The kit's
DRC and LVS, sign-off's pex, lef and original checks and the slice QA deck pass
on it.

Pull bench
----------

``pulldown33_pull`` (``python3 -m anpitch pull --signoff anp_pulldown33``, code
in ``anpitch/benches/pull.py``) is the bench of anp_pullup33 run on this cell,
on the netlist that sign-off extracts. VDDIO and VSS are ideal sources. A
source on A is swept in one DC step from 0 V to VDDIO, and a second instance,
whose A is tied to nothing, gives the level that the cell alone sets in an
operating point. Abstol is cut to 1 fA and reltol to 1e-4.

===================  ================================================================
Figure               Meaning
===================  ================================================================
resistance_kohm      VDDIO / (I_A(VDDIO) - I_A(0)), kOhm (row ``pulldown33_resistance``)
i_low_ua             current into A held at 0 V, uA
i_high_ua            current into A held at VDDIO, uA, positive for a pull-down
open_ratio           A left open, over VDDIO (row ``pulldown33_open``)
===================  ================================================================

The failures that the bench detects and the tests of ``tests/test_pull.py``
are those listed in ``doc/anp_pullup33.rst``. ``pulldown33_resistance`` is a
locked row, 50 to 200 kOhm. ``pulldown33_open``, at most 0.01, is the
project's own row in ``signoff/cells.toml``.

The bench is compared once with the hand square law
(``tests/test_pull.py::test_pad_current_matches_the_square_law_of_its_device``):
the current into A at VDDIO on the extracted netlist at the typical corner
must lie within 15 % of the square law of XMN1 fitted at Vgs = 1.5 and 2.0 V by
``pull_sizing.py`` and taken to VDDIO, and the resistance within 15 % of VDDIO
over that current. The hand value is 37.58 uA (87.82 kOhm) and the bench gives
33.86 uA (97.47 kOhm), 9.9 % below it. A factor of 2 or a pull on the wrong
rail fails the test. The test was added at 21e6cad, after the CI run below, and
passed in a run at 66ee9e8 on the netlists in ``build/extracted/``.

Sign-off
--------

The cell has no logic, so ``signoff/cells.toml`` lists it with its bench
``pulldown33_pull`` and the reason "it has no logic: an always-on long-L NMOS
from A to VSS", and the bench's rows judge it in place of the logic and arcs
checks. The cell has no Liberty and no arcs, and the liberty check notes it
among the cells that have none. The Verilog model holds the ``pulldown``
primitive on A and no specify block. The Makefile plans, draws, abstracts and
extracts the cell but does not characterise it.

Rows at the CI corners
----------------------

From the clean-clone CI run at c98b7ff (``.ci/run``, which ends in ``signoff
run signoff/slices.toml``), as the bench printed them:

===============  =========================  ==============  ==========  ==========
Figure           Row                        Limit           typical     slow
===============  =========================  ==============  ==========  ==========
resistance_kohm  ``pulldown33_resistance``  50 to 200 kOhm  97.4656     170.62
open_ratio       ``pulldown33_open``        ≤ 0.01          0           0
i_low_ua                                                    0           0
i_high_ua                                                   33.8581     17.5829
===============  =========================  ==============  ==========  ==========

The slow corner gives the DC run of the schematic at the same point
(170.6 kOhm), since the extracted netlist adds only wiring capacitance to XMN1.

Corners
-------

``doc/corners.rst`` holds the run of ``make corners`` at c98b7ff in a clean
clone, and both rows of this cell passed at all 35 corners:

=========================  ==========  ===========  ==============
Row                        Least       Largest      Limit
=========================  ==========  ===========  ==============
``pulldown33_resistance``  58.34 kOhm  170.62 kOhm  50 to 200 kOhm
``pulldown33_open``        0           0            ≤ 0.01
=========================  ==========  ===========  ==============

The least resistance is at ff, -40 C, VDDIO 3.6 V and the largest at ss, 125 C,
VDDIO 3.0 V (the slow corner), the points of the least and the largest DC run
of the schematic (58.3 and 170.6 kOhm). VDD does not reach the cell, so the
corners that differ only in VDD print the same figures.

Not done
--------

Mismatch was not simulated. The pull sets the time that a released pad takes
to reach VSS together with the pad's capacitance, which no row judges.
