anp_down33_x1
=============

anp_down33_x1 is the 3.3 V to 1.2 V down-converter of the receiver. Its front
stage is the six-transistor hv Schmitt trigger of anp_schmitt33_x1 on VDDIO,
followed by an hv inverter on VDDIO. That inverter drives an inverter on VDD
whose devices are thick-oxide, because their gates swing to VDDIO, and an lv
inverter on VDD gives the output. Y follows A with the trigger's hysteresis.
The schematic is ``cells/anp_down33_x1/anp_down33_x1.cdl``.

Ports
-----

=======  =========  ======  =====================================================
Port     Direction  Edge    Description
=======  =========  ======  =====================================================
A        input      bottom  Receiver input, 0 to VDDIO, on the chain track
Y        output     top     Core-side output, 0 to VDD, at the x of the kit's p2c
VDDIO    supply     strap   3.3 V nominal, 3.0 to 3.6 V
VDD      supply     strap   1.2 V nominal, 1.08 to 1.32 V
VSS      supply     strap   Ground
=======  =========  ======  =====================================================

A and Y share the chain track (x = 39.975 um). A runs from the bottom edge up
to the routing channel and Y from the channel to the top edge, so a receiver
slice below hands its Y to this slice's A in the stack.

Circuit
-------

NMOS bulks are on VSS. The PMOS of the trigger and of the hv inverter share an
NWell on VDDIO, and XMP5 and XMP6 each have an NWell of their own on VDD.

========  ============  =====  =====  ======  ======  ======  ==  =====================================
Instance  Device        Drain  Gate   Source  W (um)  L (um)  ng  Role
========  ============  =====  =====  ======  ======  ======  ==  =====================================
XMP1      sg13_hv_pmos  n1     A      VDDIO   3.0     0.5     1   trigger, input PMOS
XMP2      sg13_hv_pmos  X      A      n1      3.0     0.5     1   trigger, series PMOS
XMP3      sg13_hv_pmos  VSS    X      n1      1.6     0.5     1   trigger feedback, sets Vt-
XMN1      sg13_hv_nmos  n2     A      VSS     3.0     0.6     1   trigger, input NMOS
XMN2      sg13_hv_nmos  X      A      n2      3.0     0.6     1   trigger, series NMOS
XMN3      sg13_hv_nmos  VDDIO  X      n2      0.85    0.6     1   trigger feedback, sets Vt+
XMP4      sg13_hv_pmos  B      X      VDDIO   2.0     0.5     1   inverter on VDDIO
XMN4      sg13_hv_nmos  B      X      VSS     1.0     0.6     1   inverter on VDDIO
XMP5      sg13_hv_pmos  C      B      VDD     8.0     0.5     4   hv-gate inverter on VDD
XMN5      sg13_hv_nmos  C      B      VSS     1.0     0.6     1   hv-gate inverter on VDD
XMP6      sg13_lv_pmos  Y      C      VDD     8.0     0.13    4   output inverter
XMN6      sg13_lv_nmos  Y      C      VSS     4.0     0.13    4   output inverter
========  ============  =====  =====  ======  ======  ======  ==  =====================================

W is the width of all fingers of a device together.

The trigger and the inverter on VDDIO keep the sizes of anp_schmitt33_x1,
which were set from the hand formulas of the input receiver lesson (section on
the Schmitt trigger) and the DC sweeps of ``benches/schmitt_dc.py``
(``doc/anp_schmitt33_x1.rst``). The trigger sees the same load, the gates of
one hv inverter, so its thresholds are the same. The trigger and the three
inverters each invert, which gives Y = A.

No lv gate sees a VDDIO-domain net. B swings from 0 to VDDIO, so the inverter
it drives is made of thick-oxide devices on VDD, as the input receiver lesson
asks for a core-domain stage that takes an IO-domain signal. Every device with
a terminal on a VDDIO-domain net is at least 0.6 um long (NMOS) or 0.5 um
(PMOS), the lengths for which the SG13G2 Process Specification allows 3.3 V on
the gate (sections 2.4, HV-NMOS, and 2.5, HV-PMOS). XMP5 and XMN5 carry these
lengths because their gates are on B.

XMP5 pulls C up with a gate drive of only VDD, 1.08 V at the slow corner,
against a threshold of about 0.6 V (0.605 V for a 1.6/0.5 um hv PMOS at tt,
27 C, in the parameter table of ``doc/anp_schmitt33_x1.rst``). It sets the
falling delay of Y. With
4 um in two fingers the falling delay at tt, 27 C, 10 fF was 1.40 ns, and at
ss, -40 C, VDD 1.08 V, VDDIO 3.6 V it was 2.33 ns, of which C alone took
1.38 ns. XMP5 was made 8 um in four fingers, which gave 1.22 ns and
1.64 ns. These were sizing runs of the extracted slice with a 0.25 ns input
edge, probed at X, B and C, whose decks were not kept. The Liberty figures of the
final sizing are in ``doc/characterisation.rst``. XMN5 is driven by VDDIO and
needs no such width.

The output inverter was first 4/0.13 um and 2/0.13 um in two fingers each.
The device stress bench (``doc/stress.rst``) then found C pushed outside the
VDD rails on every edge of B: when B falls, the gate-drain capacitance of XMP5
and the Metal1 trunk of B, which ran beside that of C in the channel, pulled
C to about -0.4 V, and when B rises they pushed it about as far above VDD. XMP6 or
XMN6 then saw up to 1.734 V from gate to source at ss, -40 C, VDD 1.32 V,
VDDIO 3.6 V, and 12 of the 16 corners at VDD 1.32 V missed the 1.65 V of the
stress row (``make corners`` at 5731818). Two changes removed the miss. The
planner now keeps a trunk that swings to VDD at least one level away from an
overlapping trunk that swings to VDDIO, which cut the wiring capacitance
between B and C from 5.38 fF to 3.35 fF and left 1.629 V at the worst corner.
The output inverter was then doubled to load C more, which gave 1.560 V. On
the extracted slice at tt, 27 C, with a 0.25 ns edge and 10 fF, the two
changes moved the rise delay of Y from 584 to 604 ps and the fall delay from
1216 to 1323 ps. These were runs of the stress bench's functions and of a
delay deck on extracted variants, whose scripts were not kept.

Layout
------

The slice is 80 um by 60 um, the budget of a converter slice, and is placed at
y = 120 to 180 um in the stack so that its VDD strap crosses the ring's vdd
band. Five guard rings hold the devices:

===========  ====================  ======  =========  ==========
Ring         Devices               Oxide   Tied to    Row
===========  ====================  ======  =========  ==========
p+           XMN1 to XMN5          thick   VSS        bottom
p+           XMN6                  thin    VSS        bottom
n+ in NWell  XMP1 to XMP4          thick   VDDIO      top
n+ in NWell  XMP5                  thick   VDD        top
n+ in NWell  XMP6                  thin    VDD        top
===========  ====================  ======  =========  ==========

The thin-oxide rings lie outside ThickGateOx by more than TGO_b and TGO_d, and
NWells on different supplies are at least NW_b1 (1.8 um) apart, because the
planner places each ring 1.8 um beyond the outermost shape (NWell, ThickGateOx
or pSD) of the ring before it. A multi-finger device is drawn as ng gates on
one Activ. Beside a 0.13 um gate the contact strips keep 0.265 um from the gate
instead of Cnt_f (0.11 um), so that a strip's Metal2 branch clears the gate's
Metal2 landing by Mn_b.

The rings and their wells cover 219.7 um² in total, within a bounding box of
39.28 by 16.60 um (652.0 um²), as ``python3 benches/leveldown_compare.py``
printed them from the plan at fa80163. The rest of the slice is routing
channel and free space. In the channel a trunk that swings to VDD (C, Y) is
kept at least one level away from an overlapping trunk that swings to VDDIO
(A, X, B), so that no Metal1 trunk of B runs beside one of C.

``signoff run signoff/slices.toml`` at fa80163 passed drc, lvs, pex, lef and
original on the slice and reported ``anp_down33_x1.wiring_fF=89.224``. lvs
matched the 12 devices of the schematic, with the fingers of XMP5, XMP6 and
XMN6 merged in parallel. The slice QA deck (``doc/slice_qa.rst``) passes on
it in ``make qa``.

Thresholds and static current
-----------------------------

The threshold bench ``down33_thresholds`` (``doc/thresholds.rst``) steps A on
the extracted slice and counts a toggle when Y crosses half of VDD. The static
bench ``down33_static`` (``anpitch/benches/static.py``) holds A low for 1 ms, then
high for 1 ms, and averages the current of each supply over the last 100 us of
each hold. It holds so long because n1 of the trigger reaches its level through
subthreshold current alone, which at 27 C takes hundreds of microseconds. A
row takes the larger of the two levels, as a magnitude.

=====================  ==============  ==============  ===============
Figure                 typical         slow            Limit
=====================  ==============  ==============  ===============
VIH                    1.62 V          1.53 V          at most 2.0 V
VIL                    1.16 V          1.09 V          at least 0.8 V
hysteresis             0.44 V          0.42 V          at least 0.2 V
ramp gap, rising       7.1 mV          2.0 mV          at most 10 mV
ramp gap, falling      3.9 mV          5.2 mV          at most 10 mV
static, VDDIO          0.44 pA         95 pA           at most 1 uA
static, VDD            0.44 nA         3.08 nA         at most 1 uA
lv stress              1.428 V         1.293 V         at most 1.65 V
hv stress over VDDIO   0               0               at most 0
=====================  ==============  ==============  ===============

The figures are those of ``signoff run signoff/slices.toml`` at fa80163. The
stress rows are judged by the device stress bench ``down33_stress``
(``doc/stress.rst``). The
thresholds equal those of anp_schmitt33_x1 to the step, because the trigger,
its load and the inverter on VDDIO are the same. ``tests/test_static.py``
runs the static bench and an operating point of the same extracted netlist at
ff, 125 C, VDD 1.32 V, VDDIO 3.6 V, where the currents are tens of nA, and
requires all six figures to agree within 10 %.

``make corners`` ran every bench at the 35 corners of
``signoff/slices_pvt.toml`` at d5f3b40 (``doc/corners.rst``), and every row of
anp_down33_x1 passed. The
highest VIH was 1.77 V (sf, 125 C, VDDIO 3.6 V), the lowest VIL 1.02 V (fs,
-40 C, VDDIO 3.0 V) and the least hysteresis 0.39 V (ff, 125 C, VDDIO 3.0 V),
the same as anp_schmitt33_x1. The largest static current was 111 nA from VDD
(ff, 125 C, VDD 1.32 V), lv leakage that the 1 uA limit leaves room for, and
0.44 nA from VDDIO. The largest lv stress was 1.560 V (sf, -40 C, VDD 1.32 V,
VDDIO 3.6 V), and no hv device saw more than VDDIO. The logic check passed at all 35 corners with A driven to
VDDIO and Y judged against VDD.

Against the kit
---------------

The kit's own input converter is sg13g2_LevelDown, an hv inverter on VDD fed
through sg13g2_SecondaryProtection and followed by an lv inverter. The table
compares it with anp_down33_x1 at tt, 27 C, VDD 1.2 V and VDDIO 3.3 V, with Y
loaded by 10 fF in both. It was printed by ``python3 benches/leveldown_compare.py``
at commit fa80163, on the extracted anp_down33_x1 of that commit. The only
uncommitted change in the tree at the time was an edit of this document.

=========================  ======================  ======================
Figure                     anp_down33_x1           sg13g2_LevelDown
                           (extracted)             (kit SPICE netlist)
=========================  ======================  ======================
Vt+                        1.600 V                 0.589 V
Vt-                        1.177 V                 0.589 V
hysteresis                 423 mV                  1 mV
rise delay                 663 ps                  18 ps
fall delay                 1430 ps                 777 ps
VDDIO current, A low       442 fA                  below 1 fA
VDDIO current, A high      359 fA                  below 1 fA
VDD current, A low         441 pA                  268 pA
VDD current, A high        219 pA                  180 pA
guard-ringed device area   219.7 um²               108.9 um²
bounding box of devices    652.0 um²               181.6 um²
outline                    4800 um² (80 by 60 um)  221.4 um²
=========================  ======================  ======================

sg13g2_LevelDown is simulated from the kit's own SPICE netlist, because
sign-off cannot extract it (its vss and iovss share the substrate). Its vss
and iovss are both on ground, and the floating ``sub!`` of its secondary
protection is tied to ground in a copy of the netlist under
``build/bench/leveldown_compare/``. The kit cell's figures therefore hold no
wiring parasitics.

The thresholds are the values of A at which Y first crosses 0.6 V on a ramp
of 2.5 mV per us from 0.1 V to 3.2 V and back. The delays run from A at
1.65 V to Y at 0.6 V for a tanh edge of A between the same levels, 0.5 ns from
10 to 90 %. A stays 0.1 V inside the rails in these runs, because ngspice stops
on the kit's antenna diode models when their junction bias passes -78 mV. The
currents are operating points with A at 0 V and at 3.3 V, with gmin and abstol
at 1e-18 so that the solver adds no current of its own to the kit cell's
reverse-biased diodes.

The kit cell switches at 0.589 V with no hysteresis, below the 0.8 V of
LVCMOS33 VIL, so an input held at 0.7 V reads as high. anp_down33_x1 meets
VIH, VIL and hysteresis at all 35 corners. The kit cell's low threshold also
explains its delays: its output rises before A reaches 1.65 V and falls long
after A has passed it. The rise and fall delays of anp_down33_x1 agree with
the typical Liberty of the same commit at 0.5 ns and 10 fF (675 ps and
1407 ps, interpolated between the 8 fF and 20 fF columns) within 2 %, and its
thresholds agree with the stepped bench within 10 mV.

The device area of anp_down33_x1 is the sum of its five guard-ring boxes in
the plan, with their NWell and ThickGateOx. For the kit cell it is the sum of
the Activ boxes of the three guard rings of its secondary protection and of
one box around the Activ of its two inverters, which have no ring of their
own. The kit LEF has no sg13g2_LevelDown, so its outline is its bounding box
in the kit GDS, of which the secondary protection takes 72.9 um².
anp_down33_x1 holds no protection. Its outline is fixed by the slice template,
and the bounding box of its devices covers 14 % of it.
