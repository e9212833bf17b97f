anp_schmitt12_x1
================

anp_schmitt12_x1 is the 1.2 V Schmitt buffer of the core domain. It is the
six-transistor CMOS Schmitt trigger of the input-receiver lesson (section on
the Schmitt trigger), built from thin-oxide devices on VDD, followed by an lv
inverter. The trigger inverts and the inverter restores the polarity, so Y
follows A with hysteresis. The schematic is
``cells/anp_schmitt12_x1/anp_schmitt12_x1.cdl``. The cell is the core-domain
counterpart of anp_schmitt33_x1 and has the same topology and device names.

Ports
-----

=======  =========  =====  =====================================================
Port     Direction  Edge   Description
=======  =========  =====  =====================================================
A        input      bottom Input, 0 to VDD, on the chain track
Y        output     top    Buffered input, 0 to VDD, on the chain track
VDD      supply     strap  1.2 V nominal, 1.08 to 1.32 V
VSS      supply     strap  Ground
=======  =========  =====  =====================================================

No port is in the VDDIO domain, so every device is thin-oxide and no gate sees
more than VDD.

Circuit
-------

Every device is single-finger (ng=1, m=1). NMOS bulks are on VSS, and all PMOS
share one NWell tied to VDD.

========  ============  =====  =====  ======  ======  ======  =====================================
Instance  Device        Drain  Gate   Source  W (um)  L (um)  Role
========  ============  =====  =====  ======  ======  ======  =====================================
XMP1      sg13_lv_pmos  n1     A      VDD     2.4     0.3     input PMOS
XMP2      sg13_lv_pmos  X      A      n1      2.4     0.3     series PMOS
XMP3      sg13_lv_pmos  VSS    X      n1      0.35    0.13    feedback, sets Vt-
XMN1      sg13_lv_nmos  n2     A      VSS     0.575   0.3     input NMOS
XMN2      sg13_lv_nmos  X      A      n2      0.575   0.3     series NMOS
XMN3      sg13_lv_nmos  VDD    X      n2      0.3     0.13    feedback, sets Vt+
XMP4      sg13_lv_pmos  Y      X      VDD     1.12    0.13    output inverter
XMN4      sg13_lv_nmos  Y      X      VSS     0.74    0.13    output inverter
========  ============  =====  =====  ======  ======  ======  =====================================

The output inverter has the sizes of the kit's sg13g2_inv_1 and does not move
the thresholds.

Node drivers
------------

The cell has no stress bench, so the driver of every node that drives a gate is
listed here in every input state. A between the thresholds means A held
anywhere from Vt- to Vt+, where X keeps the state it had.

=====  ===================  ================  ================  ==============================================
Node   Drives the gates of  A low             A high            A between Vt- and Vt+
=====  ===================  ================  ================  ==============================================
A      XMP1, XMP2, XMN1,    outside driver    outside driver    outside driver
       XMN2
X      XMP3, XMN3, XMP4,    XMP2 through      XMN2 through      X high: XMP2 through XMP1 against XMN2, whose
       XMN4                 XMP1 (to VDD)     XMN1 (to VSS)     source n2 XMN3 holds up. X low: XMN2 through
                                                                XMN1 against XMP2, whose source n1 XMP3 holds
                                                                down
Y      the next cell        XMP4 (to VDD)     XMN4 (to VSS)     XMP4 or XMN4, as X
=====  ===================  ================  ================  ==============================================

n1 and n2 are the sources of the series and feedback devices and drive no
gate. In either held state X has a conducting path to one rail, so no
gate-driving node is left undriven.

Sizing
------

The lesson's hand formulas give Vt+ from the ratio of the input NMOS to the
feedback NMOS and Vt- from the ratio of the input PMOS to the feedback PMOS.
They were re-derived with square-law parameters of the lv devices at the
typical corner (tt, 27 C, VDD 1.2 V), which ``benches/schmitt_params.py
--cell anp_schmitt12_x1`` fits from ngspice sweeps of each trigger device with
\|VGS\| = \|VDS\|, with and without body bias. The derivation and the form with
body bias are those of ``doc/anp_schmitt33_x1.rst`` (section Hand formulas).

=====  =========  =======  =========  =========
Device W/L (um)   Vt0 (V)  k' (uA/V²) Vt at 0.5 V
                                      source-bulk
=====  =========  =======  =========  =========
XMN1   0.575/0.3  0.326    269.8      0.382
XMN3   0.3/0.13   0.469    205.6      0.523
XMP1   2.4/0.3    0.369    76.5       0.445
XMP3   0.35/0.13  0.438    97.9       0.502
=====  =========  =======  =========  =========

The first sizes came from the closed form with all lengths at 0.13 um, aimed at
Vt+ = 0.70 V and Vt- = 0.50 V: input NMOS 2.08/0.13 um with XMN3 0.5/0.13 um,
and input PMOS 3.06/0.13 um with XMP3 1.0/0.13 um. At tt, 27 C the DC sweep
of that schematic agreed with the formula within 15 mV, but at ff, 125 C and
VDD 1.08 V its hysteresis fell to 0.106 V, close to the 0.1 V limit. Longer
input devices narrow the spread of the thresholds over the corners. At equal
W/L, input NMOS at 0.6 um cut the spread of Vt+ over
the eight points at VDD 1.08 V from 69 to 52 mV, and input PMOS at 0.3 um
cut that of Vt- from 85 to 51 mV. Longer feedback devices widened it, and input
lengths past 0.3 um gained at most 5 mV of margin for 1.5 to 20 times the gate
area. The widths were then set by DC sweeps at every point so that the three
margins are about equal. XMN3 would have been 0.25 um, which the planner
cannot draw with a contact across the diffusion, so it is 0.3 um with the
input NMOS scaled by the same factor to keep Kn1/Kn3. These candidate
netlists were run with ``benches/schmitt_dc.py --cell anp_schmitt12_x1
--netlist`` and are not kept.

Formula and simulation at tt, 27 C
----------------------------------

=================================  ========  ========  ==========  =====================================================
Source                             Vt+ (V)   Vt- (V)   Hyst. (V)   Command
=================================  ========  ========  ==========  =====================================================
Formula, closed form               0.753     0.502     0.251       ``python3 benches/schmitt_params.py --cell anp_schmitt12_x1``
Formula, with body bias            0.683     0.525     0.157       ``python3 benches/schmitt_params.py --cell anp_schmitt12_x1``
DC sweep of the schematic          0.696     0.504     0.192       ``python3 benches/schmitt_dc.py --cell anp_schmitt12_x1``
Staircase, extracted, quiet        0.70      0.50      0.20        ``signoff run signoff/slices.toml``, typical
Ramp, extracted, quiet             0.699     0.502     0.197       ``signoff run signoff/slices.toml``, typical
=================================  ========  ========  ==========  =====================================================

The formulas guide the sizing and are never a pass mark. The closed form
misses Vt+ by 57 mV because it gives XMN1 and XMN3 one threshold voltage, and
the short feedback device's is 0.14 V higher than the 0.3 um input device's.
The form with body bias takes each device's own threshold and lands within
13 mV of the sweep on Vt+ and 21 mV on Vt-, whereas the same form misses Vt-
of the hv trigger by 0.35 V. The staircase and ramp rows are the bench ``schmitt12_thresholds`` on the
extracted slice in the sign-off run of the CI configuration (see Rows at the CI
corners).

The DC sweep at every point (``python3 benches/schmitt_dc.py --cell
anp_schmitt12_x1 --all``) keeps Vt+ at or below 0.602 VDD (sf, 125 C, 1.32 V),
Vt- at or above 0.394 VDD (fs, -40 C, 1.08 V) and the hysteresis at or above
0.149 V (ff, 125 C, 1.08 V). VDDIO does not reach the cell, so each of its 19
points stands for the corners that differ only in VDDIO.

Layout
------

The slice is of kind ``core``, 80 by 60 um. The NMOS group lies in a p+ ring on
VSS in the bottom row, and the PMOS group in an n+ ring in its NWell on VDD in
the top row. XMN2 and XMN1 share their n2 diffusion, and so do XMP2 and XMP1
with n1. The feedback and output devices stand alone, because their widths
differ from the input pair's. The routing channel between the rows holds the
Metal1 trunks of VSS, VDD, X, A, n2, Y and n1. A enters on the chain track
(x = 39.975 um) from the bottom edge and Y leaves on it at the top edge, so
the cell can sit above a cell whose output is on that track. The devices and
channel take the lower 12 um of the slice, and the rest is the two tracks and
the straps. The kit's DRC and LVS, sign-off's pex, lef and original checks and
``make qa`` pass.

Threshold bench
---------------

``schmitt12_thresholds`` is the threshold bench of ``doc/thresholds.rst`` run on
this cell. The staircase steps A by 10 mV from 0 to VDD and back, each step
held for two toggle periods, and a toggle is a crossing of VDD/2 by Y. The
typical corner runs the full staircase, and the slow corner only the two
windows of 0.3 V around the typical thresholds that ``benches/windows.toml``
holds. Beside vih, vil, vt_plus, vt_minus, hysteresis and the ramp figures the
bench prints ``vih_ratio`` and ``vil_ratio``, VIH and VIL over the corner's
VDD, which the locked rows judge. The aggressor currents of the fixture are on
VDDIO and VSS pins that this cell does not use, so no bounce run is made.

Rows at the CI corners
----------------------

From ``python3 -m anpitch thresholds anp_schmitt12_x1 --corner typical`` and
``--corner slow`` on the extracted netlist at 985434b, the same figures as the
sign-off run of the CI configuration at that commit:

==================================  =========  ======  ======  ============
Row                                 Limit      typical slow    Figure
==================================  =========  ======  ======  ============
``schmitt12_vih``                   ≤ 0.65     0.592   0.593   vih_ratio
``schmitt12_vil``                   ≥ 0.35     0.408   0.417   vil_ratio
``schmitt12_hysteresis``            ≥ 0.1 V    0.20    0.17    hysteresis
``schmitt12_ramp_gap_rise``         ≤ 0.01 V   0.0012  0.0006  ramp_gap_rise
``schmitt12_ramp_gap_fall``         ≤ 0.01 V   0.0016  0.0037  ramp_gap_fall
``schmitt12_windows_missed``        0          0       0       windows_missed
==================================  =========  ======  ======  ============

VIH is 0.71 V at typical and 0.64 V at slow (VDD 1.08 V), VIL 0.49 and 0.45 V.
Logic, liberty and arcs pass at both corners.

Timing views
------------

``lib/anp_slices_typical.lib`` and ``lib/anp_slices_slow.lib`` hold the cell
with the arc A to Y, positive unate, on VDD, and ``verilog/anp_slices.v`` its
model ``assign Y = A`` with specify delays from those tables. The Liberty arc is
that of a fast edge through the trigger and does not describe the hysteresis.
A's capacitance (33.3 fF at typical) includes the chain track from the bottom
edge to the channel.

Corners
-------

``doc/corners.rst`` holds the run of ``make corners`` at 985434b, in which every
row of this cell passes at all 35 corners:

=========================  ===========  ============================================
Row                        Limit        Worst of the 35 corners
=========================  ===========  ============================================
``schmitt12_vih``          ≤ 0.65       0.614 (sf, -40 C and 125 C, VDD 1.32 V)
``schmitt12_vil``          ≥ 0.35       0.380 (fs, -40 C, VDD 1.08 V)
``schmitt12_hysteresis``   ≥ 0.1 V      0.16 V (ff, sf and fs at 125 C, VDD 1.08 V)
``schmitt12_ramp_gap_*``   ≤ 0.01 V     0.0071 V (tt, -40 C and sf, -40 C, 1.32 V)
windows missed             0            0
=========================  ===========  ============================================

VDDIO does not reach the cell, so the corners that differ only in VDDIO print
the same figures.

Against the kit
---------------

The kit's standard-cell library has no Schmitt or hysteresis buffer. The
nearest cell is sg13g2_buf_1, which has none. ``python3
benches/core_compare.py`` sets the two side by side from their typical Liberty
at an input edge of 0.2 ns and a load of 10 fF:

=================================  ================  =============
Figure                             anp_schmitt12_x1  sg13g2_buf_1
=================================  ================  =============
A to Y, rise delay                 479 ps            124 ps
A to Y, fall delay                 426 ps            122 ps
A capacitance                      33.3 fF           2.26 fF
Leakage                            204 pW            110 pW
Area                               4800 um²          7.26 um²
=================================  ================  =============

The trigger is slower than a buffer because its 0.3 um input devices and the
feedback pair fight each edge, and the slice's tracks load A and Y. The area is
that of the whole 80 um wide slice.
