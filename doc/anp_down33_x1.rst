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
XMP6      sg13_lv_pmos  Y      C      VDD     4.0     0.13    2   output inverter
XMN6      sg13_lv_nmos  Y      C      VSS     2.0     0.13    2   output inverter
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
against a threshold of about 0.6 V. It sets the falling delay of Y. With
4 um in two fingers the falling delay at tt, 27 C, 10 fF was 1.40 ns, and at
ss, -40 C, VDD 1.08 V, VDDIO 3.6 V it was 2.33 ns, of which C alone took
1.38 ns. XMP5 was made 8 um in four fingers, which gave 1.22 ns and 1.64 ns
(transient runs of the extracted slice with a 0.25 ns input edge, probed at X,
B and C). XMN5 is driven by VDDIO and needs no such width.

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

The rings and their wells cover 196.3 um² in total, within a bounding box of
33.9 by 15.6 um (528.5 um²), from ``build/plan/anp_down33_x1.json``. The rest
of the slice is routing channel and free space.

``signoff run signoff/slices.toml`` passes drc, lvs, pex, lef and original on
the slice. lvs matches the 12 devices of the schematic, with the fingers of
XMP5, XMP6 and XMN6 merged in parallel.

Thresholds and static current
-----------------------------

The threshold bench ``down33_thresholds`` (``doc/thresholds.rst``) steps A on
the extracted slice and counts a toggle when Y crosses half of VDD. The static
bench ``down33_static`` (``anpitch/static.py``) holds A low for 1 ms, then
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
ramp gap, rising       7.2 mV          2.2 mV          at most 10 mV
ramp gap, falling      4.1 mV          5.4 mV          at most 10 mV
static, VDDIO          0.44 pA         95 pA           at most 1 uA
static, VDD            0.22 nA         1.54 nA         at most 1 uA
=====================  ==============  ==============  ===============

The figures are those of ``signoff run signoff/slices.toml`` at 39115a2. The
thresholds equal those of anp_schmitt33_x1 to the step, because the trigger,
its load and the inverter on VDDIO are the same. ``tests/test_static.py``
runs the static bench and an operating point of the same extracted netlist at
ff, 125 C, VDD 1.32 V, VDDIO 3.6 V, where the currents are tens of nA, and
requires all six figures to agree within 10 %.
