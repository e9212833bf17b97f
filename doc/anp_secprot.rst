anp_secprot
===========

anp_secprot is the secondary protection of the input stack and its first slice
above the pad. An rppd resistor, XR1, joins PAD to Y, and an hv NMOS, XMN1,
with its gate, source and bulk on VSS, clamps Y to VSS. In normal operation
XMN1 is off and Y follows PAD through about 550 Ohm, with only the clamp's
leakage flowing into Y. During an ESD event the primary protection of the pad
ring takes the bulk of the current. XR1 limits the current that reaches Y.
There XMN1's drain junction conducts to VSS when Y falls below ground, and
above VDDIO the device conducts only by breakdown. Y is the protected pad node
that the receiver and the keeper above it share. The schematic is
``cells/anp_secprot/anp_secprot.cdl``.

Ports
-----

=======  =========  ======  =========================================================
Port     Direction  Edge    Description
=======  =========  ======  =========================================================
PAD      input      bottom  Pad side of the resistor, 0 to VDDIO, on the pad-node track
Y        output     top     Protected pad node, on the pad-node track
VSS      supply     strap   Ground, the clamp's gate, source and bulk, and the
                            resistor's substrate
=======  =========  ======  =========================================================

PAD enters on the bottom edge and Y leaves on the top edge, both on the
pad-node track (x = 20 um), so the Metal2 of the track is cut between them
inside the slice. The cell takes no VDDIO or VDD, and their strap columns are
left free of Metal2 for the stack to draw through.

Circuit
-------

========  ============  ===================================  ======  ======  ==  ===============================
Instance  Device        Nodes                                W (um)  L (um)  ng  Role
========  ============  ===================================  ======  ======  ==  ===============================
XR1       rppd          PAD and Y, body on VSS               2.0     4.0         isolation resistor
XMN1      sg13_hv_nmos  drain Y, gate, source and bulk VSS   10.0    0.6     4   clamp, off in normal operation
========  ============  ===================================  ======  ======  ==  ===============================

XMN1 has four fingers of 2.5 um. Y is a VDDIO-domain net, so XMN1 is drawn at
the 0.6 um length that the process specification needs for 3.3 V on an hv
NMOS. XR1's body lies on the substrate, which is VSS. The cell has no node that
drives a gate other than VSS, so it needs no table of node drivers.

Sizing
------

The isolation-resistor example of the input receiver lesson (section on the
secondary ESD protection) divides the voltage between the two stages as
V_gate = V_primary - I_esd R_iso. With the primary clamp at 7 V, a gate limit
of 3.5 V and 1.33 A of HBM current it asks for at least 2.63 Ohm, and 0.44 Ohm
for 8 A of CDM current. It takes 200 to 500 Ohm as the usual value and notes
that CDM needs a clamp close to the gate rather than a larger resistor. Any
rppd that the rows allow meets such a lower bound, so the resistor is sized to
the middle of the rows' 400 to 700 Ohm, where every resistor section and
temperature stays inside with about 90 Ohm to spare on each side. With the
whole 7 V across it, 550 Ohm passes at most about 13 mA, 6.4 mA per um of the
2 um width.

The locked rows ask for 400 to 700 Ohm from PAD to Y at each of res_bcs,
res_typ and res_wcs, and for at most 1 nA into Y with Y at VDDIO and at 0 V.
By hand, from the kit's rppd model, the resistance is

R = rsh l / (w + 0.012 um) + 2 rzspec / w

where rsh is 234, 260 and 286 Ohm per square at res_bcs, res_typ and res_wcs,
the 0.012 um is the subcircuit's own widening of w (0.006 um) and the model's
xw (0.006 um), and rzspec = 35 Ohm um gives each contact head 17.5 Ohm at
w = 2 um. The body scales with temperature as 1 + dT (tc1 + dT tc2), with
tc1 = 170 ppm/K and tc2 = 0.4 ppm/K², and the heads as 1 + dT tc1rc, with
tc1rc = -950 ppm/K, from 27 C. The model's depletion term cancels at the low
bias of the rows.

``python3 benches/secprot_sizing.py`` reads these parameters from the kit,
prints the hand value and runs ngspice on the bare rppd with Y at 0 V and PAD at
0.1 V and at 1 V. At 12660a5 it printed, in Ohm:

=======  =====  ========  ========  =============  ===========
Section  rsh    Temp (C)  Hand      ngspice 0.1 V  ngspice 1 V
=======  =====  ========  ========  =============  ===========
bcs      234    -40       497.97    497.97         497.97
bcs      234    27        500.21    500.21         500.21
bcs      234    125       506.49    506.49         506.49
typ      260    -40       549.17    549.17         549.17
typ      260    27        551.90    551.90         551.90
typ      260    125       559.24    559.24         559.24
wcs      286    -40       600.36    600.36         600.36
wcs      286    27        603.59    603.59         603.59
wcs      286    125       611.99    611.99         611.99
=======  =====  ========  ========  =============  ===========

Hand and ngspice agree within 0.8 ppm, and the two bias points within 1.3 ppm.
The range runs from 497.97 Ohm (res_bcs, -40 C) to 611.99 Ohm (res_wcs, 125 C),
98 Ohm above the lower limit and 88 Ohm below the upper one. The resistor has
the aspect ratio of the kit's sg13g2_SecondaryProtection (w 1 um, l 2 um) at
twice its width, so its heads add 35 Ohm instead of 70 Ohm.

The clamp was sized by its leakage alone. The same script runs the cell with
PAD open and a source on Y at VDDIO and at 0 V, at the 19 PVT points of the pull
cells, beside candidate clamps of other widths. The current into Y at VDDIO,
in pA, at the points where it exceeds 0.01 pA:

================  ========
Point             XMN1
================  ========
tt, 27 C, 3.3 V   0.19
tt, 125 C, 3.3 V  103.76
ss, 125 C, 3.0 V  33.93
ss, 125 C, 3.6 V  40.18
ff, 125 C, 3.0 V  283.43
ff, 125 C, 3.6 V  336.93
sf, 125 C, 3.0 V  56.89
sf, 125 C, 3.6 V  67.42
fs, 125 C, 3.0 V  164.51
fs, 125 C, 3.6 V  195.35
================  ========

With Y at 0 V the current stays below 0.01 pA at every point. At the worst
point, ff, 125 C, 3.6 V, 323 pA leave through the source as subthreshold
current and 13 pA through the bulk. Doubling the drain's area and perimeter in
a run by hand added 0.6 pA. The worst leakage of each candidate, all at ff,
125 C, 3.6 V:

==================  =========  ===========
Fingers x width     W (um)     Worst (nA)
==================  =========  ===========
2 x 1.25 um         2.5        0.095
2 x 2.5 um          5          0.168
2 x 5 um            10         0.280
4 x 2.5 um (drawn)  10         0.337
8 x 1.25 um         10         0.380
6 x 2.5 um          15         0.505
8 x 2.5 um          20         0.674
16 x 2.5 um         40         1.348
==================  =========  ===========

Leakage grows in proportion to the width at a fixed finger, and narrow fingers
leak more per um. The script aims below half of the 1 nA row, which 10 um meets
and 15 um misses. Two fingers of 5 um have the same width and leak 17 % less
than the four fingers of 2.5 um that were drawn. The four fingers of the first
plan were kept, because both meet the row with more than half of it to spare.

Layout
------

The slice is of kind ``protection``, 80 by 40 um, the protection budget of the
template. Both devices sit near the bottom edge, and the rest of the slice is
free. The figures below are from the plan and the GDS at c98b7ff.

XR1 is a straight rppd in the bottom row, drawn by the synthesiser. Its GatPoly
runs along x from 13.48 to 18.34 um at y = 1.12 to 3.12 um, so it is w = 2 um
wide. SalBlock covers the body over exactly l = 4 um (x = 13.91 to 17.91 um)
and reaches 0.2 um past the poly on both long sides. Each end of the poly
holds a contact head of one column of six contacts, whose Metal1 strip takes
the contact to a Via1 on the upper side. The contacts lie exactly Rppd.c
(0.2 um) from SalBlock. EXTBlock and pSD enclose the poly by 0.18 um. The
kit's LVS reads w from the poly width and l from the SalBlock length, and the
extracted netlist holds ``rppd l=4u w=2u``. The head at x = 13.48 um is PAD and
the one at 18.34 um is Y.

XMN1 sits above it under ThickGateOx in a p+ ring on VSS, with its diffusion
strips VSS, Y, VSS, Y and VSS. The ring lies within x = 13.95 to 20.37 um and
y = 4.56 to 9.94 um. PAD runs in Metal2 on the pad-node track from the bottom
edge to y = 4.11 um, and a Metal1 trunk joins it to its head. Y leaves the other
head and the two drain strips on Metal1 and Metal2 and joins the track at
y = 4.32 um, from where it runs to the top edge. The VSS strap runs the full
height. The kit's DRC and LVS, sign-off's pex, lef and original checks and the
slice QA deck pass on it.

The planted fault ``rppd_short`` (``tests/faults/rppd_short.patch``), added at
66ee9e8 after the runs of this note, draws every rppd 0.2 um shorter than its
schematic, and lvs must fail on anp_secprot at l 3.8 um against 4 um.

DC bench
--------

``secprot_dc`` (``python3 -m anpitch dc --signoff anp_secprot``, code in
``anpitch/benches/dc.py``) runs on the netlist that sign-off extracts, with VSS
held at 0 V by an ideal source and no other supply. For each of res_bcs,
res_typ and res_wcs it copies the corner's header with its one ``.lib`` line of
``cornerRES.lib`` changed to that section, and in an operating point at the
corner's temperature it holds PAD at 0.1 V and Y at 0 V. The resistance is
PAD over the current into the Y source. A second run leaves PAD open and holds
Y by a source at VDDIO and then at 0 V, and reads the current into Y at each.
Abstol is cut to 1 fA and reltol to 1e-4, and rshunt is left out, so that pA
are resolved.

==================  ==========================================================================
Figure              Meaning
==================  ==========================================================================
resistance_bcs_ohm  PAD to Y with the rppd at res_bcs, Ohm (row ``secprot_resistance_bcs``)
resistance_typ_ohm  the same at res_typ (row ``secprot_resistance_typ``)
resistance_wcs_ohm  the same at res_wcs (row ``secprot_resistance_wcs``)
leakage_high_na     current into Y held at VDDIO, nA
leakage_low_na      current into Y held at 0 V, nA
leakage_na          the larger magnitude of the two (row ``secprot_leakage``)
==================  ==========================================================================

The bench prints all three sections whatever section the corner loads,
because no CI corner loads res_bcs (Case 2 and Lock L2 of
``doc/design_review.rst``). It fails when the header holds no ``.lib`` line of
``cornerRES.lib``, more than one, or one that loads another section, when PAD
is not at its 0.1 V, when no current or a current of the wrong sign flows from
PAD to Y, when the leakage sweep is missing, garbled or lacks a point, when
ngspice fails, and when a device line of the netlist cannot be read. The
leakage figures are listed in ``as_printed``, so that a healthy leakage far
below the limit is taken as printed. ``tests/test_dc.py`` holds these cases,
a figure a hair either side of each limit, and the larger leakage picked from
unequal figures of either sign in both orders.

The bench is compared once with the hand value of the rppd
(``tests/test_dc.py::test_schematic_resistance_agrees_with_the_hand_value``).
It runs the bench on the schematic at the typical corner, 27 C, and each
section must lie within 1.5 % of rsh l / (w + 0.012 um) + 2 (35 Ohm um) / w.
The sections are about 10 % apart, so a swapped section fails. On the
extracted netlist the CI run printed the hand values to the last digit:

=======  ==========  =====================
Section  Hand (Ohm)  CI run, typical (Ohm)
=======  ==========  =====================
bcs      500.21      500.209
typ      551.90      551.899
wcs      603.59      603.589
=======  ==========  =====================

At the slow corner (125 C) the CI run printed 506.488, 559.238 and 611.987 Ohm,
the hand values of the sizing table at 125 C.

Sign-off
--------

The cell has no logic, so ``signoff/cells.toml`` lists it with its bench
``secprot_dc`` and the reason "it has no logic: a resistor from PAD to Y and a
clamp NMOS held off by its gate on VSS", and the bench's rows judge it in place
of the logic and arcs checks. The cell has no Liberty and no arcs, and the
liberty check notes it among the cells that have none. The Verilog model joins
PAD and Y by an ``rtran`` primitive and has no specify block. The Makefile
plans, draws, abstracts and extracts the cell but does not characterise it.

Rows at the CI corners
----------------------

From the clean-clone CI run at c98b7ff (``.ci/run``, which ends in ``signoff
run signoff/slices.toml``):

==========================  ==============  ============  ============
Row                         Limit           typical       slow
==========================  ==============  ============  ============
``secprot_resistance_bcs``  400 to 700 Ohm  500.209 Ohm   506.488 Ohm
``secprot_resistance_typ``  400 to 700 Ohm  551.899 Ohm   559.238 Ohm
``secprot_resistance_wcs``  400 to 700 Ohm  603.589 Ohm   611.987 Ohm
``secprot_leakage``         ≤ 1 nA          0.199 pA      33.9 pA
==========================  ==============  ============  ============

The leakage is the current into Y at VDDIO at both corners. With Y at 0 V it is
below 1e-20 A. The slow corner prints 33.9 pA, as the schematic did at the same
point (33.93 pA).

Corners
-------

``doc/corners.rst`` holds the run of ``make corners`` at c98b7ff in a clean
clone, and every row of this cell passed at all 35 corners:

==========================  ==================  ==================  ===========
Row                         Least               Largest             Limit
==========================  ==================  ==================  ===========
``secprot_resistance_bcs``  497.97 Ohm (-40 C)  506.49 Ohm (125 C)  400 to 700
``secprot_resistance_typ``  549.17 Ohm (-40 C)  559.24 Ohm (125 C)  400 to 700
``secprot_resistance_wcs``  600.36 Ohm (-40 C)  611.99 Ohm (125 C)  400 to 700
``secprot_leakage``         12.9 fA             0.337 nA            ≤ 1 nA
==========================  ==================  ==================  ===========

The resistance depends on the temperature alone, because the bench sets each
section itself, so every corner at -40 C prints the least and every corner at
125 C the largest. They are the hand values of the sizing table at those
temperatures. The largest leakage is at ff, 125 C, VDDIO 3.6 V, a third of the
limit and the figure of the schematic (336.93 pA), and the least at sf,
-40 C, VDDIO 3.0 V.

Against the kit
---------------

The kit's secondary protection is sg13g2_SecondaryProtection inside
sg13g2_LevelDown. Its rppd is w 1 um and l 2 um, and it clamps the core node
with a dantenna diode to iovss and a dpantenna diode to iovdd, each in its own
guard ring. Operating points of the two bare rppd at 27 C, run with the kit's
models at 66ee9e8 for this note and not kept, give:

=========================  =========================  =========================
Figure                     anp_secprot                sg13g2_SecondaryProtection
=========================  =========================  =========================
rppd                       w 2 um, l 4 um             w 1 um, l 2 um
resistance at res_bcs      500.2 Ohm                  532.5 Ohm
resistance at res_typ      551.9 Ohm                  583.8 Ohm
resistance at res_wcs      603.6 Ohm                  635.2 Ohm
clamp                      hv NMOS to VSS, 10/0.6 um  diodes to iovss and iovdd
area                       3200 um² (80 by 40 um)     72.9 um²
=========================  =========================  =========================

The two resistors have the same number of squares, and ours is 32 Ohm lower
because its heads are half the kit's (the kit's CDL gives its rppd as
586.9 Ohm). Our rppd and the clamp's ring lie within a box of 7.07 by 9.02 um
(63.8 um²) in the plan, and the rest of the slice is free. The kit's cell
clamps Y to both rails with diodes, while ours has the NMOS alone, whose drain
junction conducts below VSS and which must break down above VDDIO.

Stack budget
------------

In the stack the keeper's current flows through XR1. While the pad rises, the
keeper sinks current from Y, so Y lies below the pad by that current times the
resistance and the pad must rise that much further before the trigger
switches. While the pad falls, the keeper sources current and the pad must
fall further. Both widen the hysteresis seen at the pad. ``doc/anp_keeper33.rst``
bounded the widening through 700 Ohm, the top of the resistance rows. Here it
is summed at each corner with this cell's measured resistance.

At each corner the widening of VIH is the keeper's ``overdrive_rise_ua``, the
largest current that it sinks from A while A is swept up to 2.0 V, times the
resistance, and the widening of VIL is its ``overdrive_fall_ua`` times the
resistance. The resistance at res_wcs gives the largest widening and that at
res_bcs the smallest. VIH at the pad is the VIH of ``schmitt33_thresholds``
plus the largest widening, and VIL at the pad is its VIL less the largest
widening. The budget rows of anp_schmitt33_x1 (VIH at most 1.88 V, VIL at least
0.92 V) leave 120 mV to the LVCMOS33 limits of 2.0 V and 0.8 V, which the
stack's rows ``instack_vih`` and ``instack_vil`` hold at the pad.

``python3 benches/stack_budget.py RUN`` (``--config signoff/slices.toml`` for
a CI run) prints the sum at every corner of the configuration and the worst
figures, where RUN is the folder of the sign-off run. It takes the thresholds,
the resistances and the row ``keeper33_overdrive`` from ``spec/values.csv``,
read as the corner report reads it, and the two overdrive
figures from the hold bench's ``command.log``, which the run keeps under
``spec/keeper33_hold/CORNER/``. The larger of the two must equal the row. It
exits with 1 when VIH at the pad is above 2.0 V or VIL below 0.8 V, and with 2
when a corner, a row or a log is missing or garbled
(``tests/test_stack_budget.py``).

On the run of ``make corners`` at c98b7ff, ``python3 benches/stack_budget.py
build/signoff/slices_pvt`` gave these worst figures over the 35 corners:

=========================  ========================================  ==================================
Figure                     Value                                     Corner
=========================  ========================================  ==================================
widening of VIH, largest   70.6 mV (117.63 uA through 600.36 Ohm)    ff, -40 C, VDDIO 3.6 V
widening of VIH, least     21.0 mV (41.48 uA through 506.49 Ohm)     ss, 125 C, VDDIO 3.0 V (slow)
widening of VIL, largest   59.3 mV (98.84 uA through 600.36 Ohm)     ff, -40 C, VDDIO 3.6 V
widening of VIL, least     18.0 mV (35.62 uA through 506.49 Ohm)     ss, 125 C, VDDIO 3.0 V (slow)
VIH at the pad, highest    1.806 V (1.77 V + 35.9 mV)                sf, 125 C, VDDIO 3.6 V
VIL at the pad, lowest     0.986 V (1.02 V - 34.3 mV)                fs, -40 C, VDDIO 3.0 V
=========================  ========================================  ==================================

The largest widening takes 70.6 mV of the 120 mV that the budget rows leave,
and the stack keeps 194 mV to 2.0 V and 186 mV to 0.8 V. At the corner of the
largest widening, res_bcs gives 58.6 mV for VIH and 49.2 mV for VIL. The
bound of ``doc/anp_keeper33.rst`` through 700 Ohm was 82.3 and 69.2 mV, with
1.811 V and 0.980 V at the pad, from the same keeper figures. The overdrive
figures are the hold bench's own, as the run kept them, and not the row
``keeper33_overdrive``, which is the larger of the two. Taken from the row,
VIL's widening would be overstated wherever the rising sweep gives the larger
current, which is every corner but the two at sf, 125 C, VDDIO 3.6 V, and the
lowest VIL at the pad would be 0.970 V. At those two corners the falling sweep
gives the larger current (61.35 against 58.69 uA), and the row would put VIH
at the pad 1.6 mV higher (1.808 V).

These are sums of three slices' figures at the same corner, each measured on
its own, and not a simulation of the stack. The thresholds carry the 10 mV
step of the threshold bench. The rows ``instack_vih``, ``instack_vil`` and
their neighbours will judge the stack itself, with the keeper in place and the
resistor at the corner's own section, and they stand in ``signoff/pending``
until anp_instack is built.

Not done
--------

No ESD event was simulated. The kit has no ESD model of the rppd or of the
clamp's breakdown and snapback, so the clamp was sized by its leakage alone,
and the current that XR1 and XMN1 can carry in an event is not known. Mismatch
was not simulated.
