anp_schmitt33_x1
================

anp_schmitt33_x1 is the 3.3 V Schmitt input buffer of the receiver. It is a
six-transistor CMOS Schmitt trigger of thick-oxide devices on VDDIO, followed by
an hv inverter. The trigger inverts and the inverter restores the polarity, so
Y follows A with hysteresis. The schematic is
``cells/anp_schmitt33_x1/anp_schmitt33_x1.cdl``.

Ports
-----

=======  =========  =====================================================
Port     Direction  Description
=======  =========  =====================================================
A        input      Receiver input, swings 0 to VDDIO
Y        output     Buffered input, 0 to VDDIO
VDDIO    supply     3.3 V nominal, 3.0 to 3.6 V
VSS      supply     Ground
=======  =========  =====================================================

Circuit
-------

Every device is single-finger (ng=1, m=1) with a vertical gate. NMOS bulks are
on VSS, and all PMOS share one NWell tied to VDDIO.

========  ============  =====  =====  ======  ======  ======  =====================================
Instance  Device        Drain  Gate   Source  W (um)  L (um)  Role
========  ============  =====  =====  ======  ======  ======  =====================================
XMP1      sg13_hv_pmos  n1     A      VDDIO   3.0     0.5     input PMOS
XMP2      sg13_hv_pmos  X      A      n1      3.0     0.5     series PMOS
XMP3      sg13_hv_pmos  VSS    X      n1      1.6     0.5     feedback, sets Vt-
XMN1      sg13_hv_nmos  n2     A      VSS     3.0     0.6     input NMOS
XMN2      sg13_hv_nmos  X      A      n2      3.0     0.6     series NMOS
XMN3      sg13_hv_nmos  VDDIO  X      n2      0.85    0.6     feedback, sets Vt+
XMP4      sg13_hv_pmos  Y      X      VDDIO   2.0     0.5     output inverter
XMN4      sg13_hv_nmos  Y      X      VSS     1.0     0.6     output inverter
========  ============  =====  =====  ======  ======  ======  =====================================

Every device has a terminal on a VDDIO-domain net, so every length is at least
the one for which the SG13G2 Process Specification allows 3.3 V on the gate:
0.6 um for NMOS (section 2.4, HV-NMOS) and 0.5 um for PMOS (section 2.5,
HV-PMOS). The widths were set with the DC sweep at all PVT points below. Both
thresholds rise with VDDIO, and the sizes place the spread of each threshold so
that the margins to the 1.88 V and 0.92 V limits are about equal.

Hand formulas
-------------

On a rising input, X is high and XMN3 works as a source follower that holds n2
up, so XMN2 is off. The trigger is taken to switch when XMN2 starts to conduct,
that is when A − V(n2) = Vtn. XMN1 then carries the current of XMN3 alone,
XMN1 is at the edge of saturation and XMN3 is saturated. With square-law
devices, K = k'W/L and equal thresholds this gives

.. math::

   V_{t+} = \frac{V_{DDIO} + r_n V_{tn}}{1 + r_n},
   \qquad r_n = \sqrt{K_{n1}/K_{n3}}

The same argument on a falling input, with XMP3 holding n1 down until XMP2
conducts, gives

.. math::

   V_{t-} = \frac{r_p \, (V_{DDIO} - |V_{tp}|)}{1 + r_p},
   \qquad r_p = \sqrt{K_{p1}/K_{p3}}

These are the expressions of the Input receiver course lesson (section on the
Schmitt trigger) with the ratio under the root read as feedback device over input
device (Kn3/Kn1 and Kp3/Kp1). A stronger feedback device raises Vt+ and lowers
Vt-.

XMN2 and XMN3 share the source n2 and the bulk VSS, so their body effect is
equal and cancels from the closed form, which uses the threshold of XMN1 at
zero body bias. The same holds for XMP2 and XMP3. A second solution keeps each
threshold at its own source-bulk voltage and uses the triode equation for XMN1
and XMP1, which the higher threshold of XMN2 and XMP2 pushes out of
saturation.

The parameters come from ``python3 benches/schmitt_params.py``, which reads the
sizes of XMN1, XMN3, XMP1 and XMP3 from the CDL and runs one device of each
size at mos_tt and 27 C in ``build/bench/schmitt_params/``. Each device is
diode-connected (\|VDS\| = \|VGS\|, 0 to 3.3 V in 5 mV steps), so it stays in
saturation, and the sweep is repeated at a source-bulk reverse bias of 0 to
2 V in 0.25 V steps. Vt and K are read from the tangent to sqrt(ID) against
VGS at its steepest point, so that ID = K/2 (VGS − Vt)², and k' = K L/W.
XMN2 and XMP2 take the values of XMN1 and XMP1, whose size they share.

========  ======  ======  ==========  ============  ========  ========  ========  ========
Device    W (um)  L (um)  Vt at 0 V   k' (uA/V²)    Vt 0.5 V  Vt 1.0 V  Vt 1.5 V  Vt 2.0 V
========  ======  ======  ==========  ============  ========  ========  ========  ========
XMN1      3.0     0.6     0.623       126.2         0.738     0.833     0.916     0.991
XMN3      0.85    0.6     0.605       123.5         0.720     0.815     0.898     0.972
XMP1      3.0     0.5     0.606       32.2          0.809     0.983     1.138     1.280
XMP3      1.6     0.5     0.605       33.2          0.809     0.982     1.138     1.281
========  ======  ======  ==========  ============  ========  ========  ========  ========

Thresholds are in volts and are magnitudes for the PMOS. The columns after k'
give Vt at the stated source-bulk reverse bias. With these values
sqrt(Kn1/Kn3) is 1.899 and sqrt(Kp1/Kp3) is 1.349.

Formula and simulation at tt, 27 C
----------------------------------

=================================  ========  ========  ==========  =====================================================
Source                             Vt+ (V)   Vt- (V)   Hyst. (V)   Command
=================================  ========  ========  ==========  =====================================================
Formula, closed form               1.546     1.547     −0.000      ``python3 benches/schmitt_params.py``
Formula, with body bias            1.583     1.529     0.054       ``python3 benches/schmitt_params.py``
DC sweep of the schematic          1.600     1.177     0.423       ``python3 benches/schmitt_dc.py``
Staircase, extracted, quiet        1.61      1.17      0.44        ``signoff run signoff/slices.toml``, typical
Ramp, extracted, quiet             1.603     1.174     0.428       ``signoff run signoff/slices.toml``, typical
=================================  ========  ========  ==========  =====================================================

The formulas guide the sizing and are never a pass mark. The staircase and
the ramp rows are the figures ``vt_plus``, ``vt_minus``, ``ramp_vt_plus`` and
``ramp_vt_minus`` of the bench ``schmitt33_thresholds`` on the extracted
slice, from the sign-off run at commit c9d382d (``doc/thresholds.rst``). The staircase gives the first 10 mV step at
or above the threshold, and the extracted slice switches within 10 mV of the
schematic.

The formula places Vt+ within 55 mV of the sweep but misses Vt- by 0.35 to
0.37 V. The sweep file of the tt run
(``build/bench/schmitt_dc/tt_27C_3v30/sweep.txt``, which also holds X, n1 and
n2) shows why. On the falling input XMP2 starts to conduct near A = 1.55 V, as
the formula expects, but X stays below 0.2 V until A reaches 1.19 V. XMN1 and
XMN2 are still on over that range, and the hv NMOS carries about four times the
current per square of the hv PMOS (k' of 126 against 32 uA/V²). The
six-transistor formula neglects the opposing stack. That costs little at Vt+,
where the opposing stack is the weak PMOS pair, and a great deal at Vt-.

DC thresholds
-------------

The bench ``benches/schmitt_dc.py`` with its deck ``benches/schmitt_dc.sp``
ramps A from 0 to VDDIO in 10 ms and back in 10 ms in a transient run with a
1 us maximum step (0.33 mV of A at 3.3 V). Vt+ is the value of A, interpolated
between samples, at which Y crosses VDDIO/2 while A rises, and Vt- is the same
crossing while A falls. A run fails, naming its run folder, when ngspice fails,
when the output is missing or not numeric, or when Y does not cross exactly
once in each direction.

The table was made by ``python3 benches/schmitt_dc.py --all``, with each point
in its own folder under ``build/bench/schmitt_dc/``. ``tests/test_schmitt_dc.py``
runs the tt, 27 C point again beside two ``.dc`` sweeps of the same schematic,
one up and one down, and requires both thresholds to agree within 5 mV.
``tests/test_schmitt_params.py`` compares the square law of XMN1 with a separate
operating point 0.4 V above its threshold, within 25 %.

======  ========  =========  ========  ========  ==========
Corner  Temp (C)  VDDIO (V)  Vt+ (V)   Vt- (V)   Hyst. (V)
======  ========  =========  ========  ========  ==========
tt      −40       3.30       1.583     1.154     0.429
tt      27        3.30       1.600     1.177     0.423
tt      125       3.30       1.615     1.207     0.407
ss      −40       3.00       1.505     1.070     0.435
ss      −40       3.60       1.696     1.243     0.453
ss      125       3.00       1.514     1.109     0.405
ss      125       3.60       1.741     1.300     0.440
ff      −40       3.00       1.462     1.060     0.402
ff      −40       3.60       1.664     1.237     0.427
ff      125       3.00       1.481     1.108     0.373
ff      125       3.60       1.716     1.305     0.411
sf      −40       3.00       1.507     1.095     0.411
sf      −40       3.60       1.709     1.278     0.431
sf      125       3.00       1.524     1.140     0.384
sf      125       3.60       1.760     1.341     0.419
fs      −40       3.00       1.461     1.034     0.427
fs      −40       3.60       1.653     1.203     0.450
fs      125       3.00       1.473     1.077     0.395
fs      125       3.60       1.699     1.265     0.434
======  ========  =========  ========  ========  ==========

The highest Vt+ is 1.760 V (sf, 125 C, 3.6 V) and the lowest Vt- is 1.034 V
(fs, −40 C, 3.0 V), which leaves 120 mV below 1.88 V and 114 mV above 0.92 V.
The least hysteresis is 0.373 V (ff, 125 C, 3.0 V).

The 3.6 V rows put 3.6 V across the gates, above the 3.3 V rating of the
process specification, and are run for the thresholds only.

Thresholds after extraction
---------------------------

The sign-off rows hold the extracted slice to VIH at most 1.88 V and VIL at
least 0.92 V, the budget that leaves room for the keeper in the stack, and to
a hysteresis of at least 0.2 V. ``make corners`` ran the bench at all 35
corners of ``signoff/slices_pvt.toml`` at commit ee476d3, and again at commit
3a62145 (``doc/corners.rst``) with the locked corners, where the slow corner
loads res_wcs. Both runs gave the same figures, because the slice holds no
resistor. The highest VIH
was 1.77 V (sf, 125 C, VDD 1.08 V, VDDIO 3.6 V), the lowest VIL 1.02 V (fs,
−40 C, VDDIO 3.0 V) and the least hysteresis 0.39 V (ff, 125 C, VDDIO 3.0 V),
which leaves 110 mV and 100 mV to the budget. VDD does not reach this slice,
so the two VDD values of each corner give the same figures. Mismatch and the
keeper current through the isolation resistor were not simulated. The
delays, slews, input capacitance, leakage and switching energy of the
extracted slice are given in ``doc/characterisation.rst``.

Layout
------

The slice is 80 um by 45 um, the budget of a receiver slice. The NMOS devices
sit in a p+ ring on VSS near the pad edge, the PMOS devices in an n+ ring on
VDDIO inside their NWell above the routing channel, and both rings lie under
ThickGateOx. XMN2 and XMN1 share their n2 diffusion, XMP2 and XMP1 share n1,
and every other device has an Activ of its own. A runs on the pad-node track
(x = 20 um) in one piece of Metal2 from the bottom edge to the top edge, and Y
leaves on the chain track at the x of the kit's p2c pin.

``signoff run signoff/slices.toml`` at 39115a2 passed drc, lvs, pex, lef and
original on the slice and reported ``anp_schmitt33_x1.area_um2=3334.4`` and
``anp_schmitt33_x1.wiring_fF=41.151``. The rings moved 0.27 um to the right
at 06d9682, when the planner began to place each ring by the reach of its
well, implant or oxide, and the wiring capacitance rose from 40.217 fF.
