anp_iso12_x1
============

anp_iso12_x1 is the isolation cell of the core domain. Y = A and not ISO, so
the core side sees a low Y while ISO is high, whatever A does. ISO also cuts
the path from VDD through A's input stage, so a floating A, or one that rests
at VDD/2 while its own supply is off, draws no current while ISO is high. The
cell is two NOR gates of thin-oxide devices on VDD: n1 = NOR(A, ISO) and
Y = NOR(n1, ISO). The schematic is ``cells/anp_iso12_x1/anp_iso12_x1.cdl``.

Ports
-----

=======  =========  =====  =====================================================
Port     Direction  Edge   Description
=======  =========  =====  =====================================================
A        input      bottom Data input, 0 to VDD, on the chain track
ISO      input      top    Isolation enable, high isolates, on the spare1 track
Y        output     top    A while ISO is low, low while ISO is high, on the
                           chain track
VDD      supply     strap  1.2 V nominal, 1.08 to 1.32 V
VSS      supply     strap  Ground
=======  =========  =====  =====================================================

ISO comes from the core side and enters on the top edge at x = 56 um (track
spare1). A enters on the bottom edge and Y leaves on the top edge, both on the
chain track at x = 39.975 um. ISO must always be driven: if it floated at
VDD/2, both stages would conduct and Y would not be clamped.

Circuit
-------

NMOS bulks are on VSS, and all PMOS share one NWell tied to VDD. Every device is
single-finger (ng=1, m=1), 0.13 um long.

========  ============  =====  =====  ======  ======  =========================================
Instance  Device        Drain  Gate   Source  W (um)  Role
========  ============  =====  =====  ======  ======  =========================================
XMP1      sg13_lv_pmos  p1     ISO    VDD     1.12    cuts A's pull-up from VDD
XMP2      sg13_lv_pmos  n1     A      p1      1.12    input stage pull-up
XMN1      sg13_lv_nmos  n1     A      VSS     0.74    input stage pull-down
XMN2      sg13_lv_nmos  n1     ISO    VSS     0.74    holds n1 low while ISO is high
XMP3      sg13_lv_pmos  p2     ISO    VDD     1.12    cuts Y's pull-up from VDD
XMP4      sg13_lv_pmos  Y      n1     p2      1.12    output pull-up
XMN3      sg13_lv_nmos  Y      n1     VSS     0.74    output pull-down
XMN4      sg13_lv_nmos  Y      ISO    VSS     0.74    clamp of Y
========  ============  =====  =====  ======  ======  =========================================

With ISO high, XMP1 is off, so A's PMOS XMP2 has no path to VDD, and XMN2
holds n1 at VSS. A's NMOS XMN1 then has VSS on both sides and carries no
current at any level of A. ISO acts on the output directly as well: XMN4 pulls
Y low and XMP3 cuts its pull-up, so the clamp does not depend on n1 or A. With
ISO low, XMP1 and XMP3 are on, XMN2 and XMN4 are off, and the two NOR stages
give Y = A.

Sizing
------

Each stage has the sizes of the kit's sg13g2_nor2_1 (NMOS 0.74 um, PMOS
1.12 um). The kit's sg13g2_nor2b_1 computes the same function with ISO on its A
pin and A on its B_N pin, but its inverter on B_N is not cut by ISO, which is
why it cannot serve (see Against the kit). An AND form, NAND(A, not ISO) and an
inverter, cuts A's stage with as many devices but needs an inverter on ISO, so
ISO would reach Y through three stages instead of one.

The ISO PMOS sits at VDD in both series pairs and the data PMOS at the output,
so p1 and p2 stay charged to VDD while ISO is low and the data edges do not
have to charge them. In schematic runs at tt, 27 C with 20 fF on Y and 50 ps
input edges, this order was 13 ps faster on the rise of Y from A and 12 ps
faster on its fall than the order of the kit's NOR gates (ISO PMOS at the
output), and 10 ps slower on the rise from ISO, which changes rarely. A first
stage with a 1.68 um PMOS would gain 16 ps on the fall from A, for half as much
PMOS width again on the path that ISO cuts, so it was not taken. These sizing
decks were run while the cell was drawn and are not kept.

Node drivers
------------

The cell has no stress bench, so the driver of every node that drives a gate is
listed here in every input state.

====  =====================  ====================  ====================  ==========================  ===============  ===============  ===========================
Node  Drives the gates of    ISO low, A low        ISO low, A high       ISO low, A at VDD/2         ISO high, A low  ISO high, A     ISO high, A at VDD/2 or
                                                                                                                     high             floating
====  =====================  ====================  ====================  ==========================  ===============  ===============  ===========================
A     XMP2, XMN1             outside driver        outside driver        outside driver              outside driver   outside driver   outside driver, or none
ISO   XMP1, XMN2, XMP3,      outside driver        outside driver        outside driver              outside driver   outside driver   outside driver
      XMN4
n1    XMP4, XMN3             XMP2 through XMP1     XMN1                  XMP2 through XMP1 against   XMN2             XMN1 and XMN2    XMN2 (XMN1 partly on, with
                                                                         XMN1                                                          no voltage across it)
Y     the next cell          XMN3                  XMP4 through XMP3     XMP4 through XMP3 against   XMN4             XMN4             XMN4
                                                                         XMN3
====  =====================  ====================  ====================  ==========================  ===============  ===============  ===========================

p1 and p2 lie between two series devices and drive no gate. With ISO high and A
high, p1 has XMP1 and XMP2 both off and is held by leakage alone, which the
exemption for such nodes covers. A at VDD/2 with ISO low is the case that the
clamp avoids: both stages then conduct, and the schematic runs drew 2.0 to
42 uA from VDD over the corners.

Layout
------

The slice is of kind ``core``, 80 by 60 um. The four NMOS share one strip of
diffusion in a p+ ring on VSS in the bottom row (XMN1, XMN2, XMN4, XMN3, strips
VSS, n1, VSS, Y, VSS), and the four PMOS one strip in an n+ ring in its NWell on
VDD in the top row (XMP2, XMP1, XMP3, XMP4, strips n1, p1, VDD, p2, Y). p1 and
p2 join their two devices inside the shared diffusion, so the planner draws no
wire for them: a net whose only terminal is one shared strip gets no trunk, no
branch and no via. The channel holds the Metal1 trunks of VSS, VDD, A, n1, ISO
and Y. The devices and channel take the lower 10 um of the slice. The kit's
DRC and LVS, sign-off's pex, lef and original checks and ``make qa`` pass.

Clamp bench
-----------

The bench ``iso12_clamp`` (``python3 -m anpitch clamp``, code in
``anpitch/benches/clamp.py``) runs on the netlist that sign-off extracts. VDD
and VSS are ideal sources, ISO is held at VDD from the operating point on, and
A steps from 0 to VDD/2 to VDD in 1 ns edges, each level held for 100 us. Y is
loaded by 20 fF. The run uses Gear integration with abstol cut to 1 fA, as the
static benches do, so that pA of leakage are resolved. Over the last 10 us of
each hold the bench checks that A and ISO are at their levels at every sample,
then takes the highest Y and the mean VDD current by magnitude.

===============  =====================================================================
Figure           Meaning
===============  =====================================================================
y_ratio          highest Y over the three holds, over VDD (row ``iso12_clamp_y``)
vdd_ua           largest mean VDD current of the three holds, uA (row ``iso12_clamp_vdd``)
y_LEVEL_ratio    Y over VDD with A low, at VDD/2 (half) and high
vdd_LEVEL_ua     the VDD current with A at each level, uA
===============  =====================================================================

A healthy clamp prints figures many orders below the limits, so every figure
is listed in the bench's ``as_printed`` (review finding U3). The tests
(``tests/test_clamp.py``) cover a figure just past and just inside each limit,
unequal figures in both orders for each largest pick, a current taken back by
VDD, the drive checks, garbled and missing netlists and waves, and failed runs.
One test compares the bench once with ngspice operating points of the same
extracted netlist at the slow corner, each level of A on its own. The
currents agree to 4 ppm, and the three levels differ by 17 % or more (1.152,
0.984 and 0.799 nA with A low, at VDD/2 and high), so a swapped level or a
factor of 2 would show. Y is the same at all three levels to six digits,
because n1 is held at VSS and only the leakage of XMP3 reaches Y, through XMP4.

Rows at the CI corners
----------------------

From ``python3 -m anpitch clamp anp_iso12_x1 --corner typical`` and ``--corner
slow`` on the extracted netlist at 985434b, the same figures as the sign-off
run of the CI configuration at that commit:

=====================  ===========  ===========  ===========
Row                    Limit        typical      slow
=====================  ===========  ===========  ===========
``iso12_clamp_y``      ≤ 0.1        4.2e-8       8.0e-7
``iso12_clamp_vdd``    ≤ 1 uA       83.4 pA      1.15 nA
=====================  ===========  ===========  ===========

The largest current is with A low at both corners. Logic, liberty and arcs pass
at both corners.

Timing views
------------

``lib/anp_slices_typical.lib`` and ``lib/anp_slices_slow.lib`` hold the
function ``A & !ISO`` with the arcs A to Y (positive unate, ISO low) and ISO to
Y (negative unate, A high), all on VDD, and ``verilog/anp_slices.v`` the model
``assign Y = A & ~ISO`` with specify delays from those tables. The pin
capacitances include the Metal2 tracks through the slice: 9.9 fF on A and
24.9 fF on ISO at typical.

Corners
-------

``doc/corners.rst`` holds the run of ``make corners`` at 985434b, in which both
rows of this cell pass at all 35 corners. The highest Y is 1.5e-5 VDD (ff,
125 C, VDD 1.08 V) and the largest VDD current 29.2 nA (ff, 125 C, VDD 1.32 V),
both with ISO high. VDDIO does not reach the cell, so the corners that differ
only in VDDIO print the same figures.

Against the kit
---------------

``python3 benches/core_compare.py`` sets the cell beside sg13g2_nor2b_1 from
their typical Liberty (ours at 27 C, the kit's at 25 C, both at 1.2 V) at an
input edge of 0.2 ns and a load of 10 fF, and runs operating points with ISO
high and A at 0, VDD/2 and VDD on our extracted netlist and on the kit's SPICE
netlist.

================================================  ===============  ===============
Figure                                            anp_iso12_x1     sg13g2_nor2b_1
================================================  ===============  ===============
A to Y, rise delay                                273 ps           173 ps
A to Y, fall delay                                256 ps           129 ps
ISO to Y, rise delay                              243 ps           131 ps
ISO to Y, fall delay                              146 ps           88 ps
A capacitance                                     9.90 fF          2.27 fF
ISO capacitance                                   24.9 fF          2.92 fF
Leakage                                           126 pW           130 pW
Area                                              4800 um²         9.07 um²
Largest VDD current, ISO high, tt, 27 C, 1.2 V    83.4 pA (A 0)    9.78 uA (A 0.6 V)
Largest VDD current, ISO high, ff, 125 C, 1.32 V  29.2 nA (A 0)    36.6 uA (A 0.66 V)
================================================  ===============  ===============

The kit cell is faster and takes about 1/500 of the area. Our delays include
the slice's Metal2 tracks on A, ISO and Y and a second PMOS in series in each
stage. The kit cell's inverter on B_N conducts with the input at VDD/2 and draws up to
37 uA with ISO high, which is what the clamp row forbids. The area is that of
the whole 80 um wide slice.
