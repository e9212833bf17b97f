Device stress bench
===================

The stress bench finds the largest voltage across the terminals of each device
of a slice while A steps from 0 V to its own rail and back. It runs on the
extracted netlist, so every device of the layout is judged, fingers included.
The code is ``anpitch/benches/stress.py``. Sign-off runs it as the command benches
``down33_stress`` (``python3 -m anpitch stress --signoff anp_down33_x1``),
``up12_stress`` and ``up12dd_stress`` (the same for anp_up12_x1 and
anp_up12dd_x1) at every corner of the
configuration, on the netlist, header and folder that it passes in
``SIGNOFF_NETLIST``, ``SIGNOFF_HEADER`` and ``SIGNOFF_DIR``.

Outside sign-off, ``python3 -m anpitch stress [--corner NAME] CELL...`` runs
the bench on ``build/extracted/CELL.spice`` at a corner of
``signoff/slices.toml`` (typical by default) and prints the same lines.

Figures
-------

===========  ====================================================================  ======================
Figure       Definition                                                            Row
===========  ====================================================================  ======================
lv_max_v     largest gate-source or gate-drain voltage of any lv device, over      ``down33_stress_lv``,
             every sample of the run, edges included                               at most 1.65 V
lv_held_v    the same, taken only at the settled end of each hold
hv_max_v     largest voltage between any two of drain, gate, source and bulk of
             any hv device, at the settled end of each hold
hv_over_v    hv_max_v less the corner's VDDIO, rounded to whole mV                 ``down33_stress_hv``,
                                                                                   at most 0
===========  ====================================================================  ======================

Every voltage is a magnitude in volts. The lv devices are ``sg13_lv_nmos`` and
``sg13_lv_pmos``, the hv devices ``sg13_hv_nmos`` and ``sg13_hv_pmos``.
hv_over_v is printed as a plain number (``-0.012``, ``0``, ``0.001``), and the
bench lists it in ``as_printed`` because a healthy cell gives zero or a
negative figure.

Swing and fixture
-----------------

A steps in tenths of its rail, 0 V up to the rail in 10 steps and down again
in 10, which gives 21 levels. The rail is the supply of A's domain in the
cell's recipe (VDDIO for anp_down33_x1, VDD for anp_up12_x1). Each step has a
1 ns edge, and each level is held 0.4 ms, so the run lasts 8.4 ms.

The supplies are ideal sources at the corner's VDD and VDDIO, connected to the
ports by ``thresholds.connection()`` as in the static bench, and Y is loaded
with the 20 fF of the threshold fixture. The transient uses gear integration,
a reltol of 1e-4 and a largest step of 10 us, on one thread.

The edge is as sharp as the figures need. In trial runs on anp_down33_x1 at
the typical corner, 0.2 ns edges gave the same lv_max_v as 1 ns edges, and
10 ns edges gave 9 mV less. The hold is shorter than the 1 ms of the static
bench, because ``thresholds.pwl()`` writes times to seven digits, which
resolve a 1 ns edge only while the run stays under 10 ms.

A hold counts as settled when both held figures move by less than 1 mV over
its last tenth. The internal nets n1 and n2 of the trigger reach their level
through subthreshold current and are still moving by about 2 mV in that time
at the rails, but they stay inside the rails and never set a figure.

Devices
-------

The bench reads the ``.subckt CELL`` block of the netlist up to its
``.ends``, with continuation lines joined. A MOS device is an X line of the
form ``Xname d g s b model key=value ...`` whose model is one of the four
above. Two-terminal R and C lines with a numeric value, such as the wiring
capacitances ``Cw`` of Magic, are passed over, as are comments and blank
lines.

A net that is a port of the subcircuit is probed at the fixture's node
(``v(a)``, ``v(vddio_chip)``, ``v(vdd)``, ``v(vss_chip)``, ``v(y)``). Every
other net is probed inside the instance as ``v(xdut.net)``. The simulator
writes one column a probed net.

Failures
--------

The bench prints one ``anpitch: error:`` line and exits non-zero, printing no
figure, when:

- a line in the subcircuit is none of a comment, an R or C line with a
  numeric value and a MOS device of the four models (so a hierarchical
  instance or a kit resistor fails too)
- the subcircuit has no lv device or no hv device
- the netlist has no ``.subckt CELL``, or no ``.ends`` after it
- ngspice fails, or its output is missing, garbled or ends before the last
  hold
- the output has no column for a device terminal
- A is more than 1 % of its rail away from its level at the end of a hold
- a hold has not settled

Results
-------

The table gives the figures of anp_down33_x1 as printed by
``python3 -m anpitch stress --corner typical anp_down33_x1`` and
``python3 -m anpitch stress --corner slow anp_down33_x1`` at fa80163.

===========  ========  ========
Figure (V)   typical   slow
===========  ========  ========
lv_max_v     1.42835   1.29346
lv_held_v    1.2       1.08
hv_max_v     3.3       3
hv_over_v    0         0
===========  ========  ========

lv_max_v comes from the edges on which B of the converter switches. B swings
the whole of VDDIO in well under a nanosecond, and the gate-drain capacitance
of the 8 um XMP5 and the wiring between B and C couple that swing into C
before the inverter on VDD can hold it. At the typical corner C falls to
-0.23 V when B falls, and XMP6 then sees 1.43 V from gate to source.

The first layout of anp_down33_x1, with a 4/0.13 um output PMOS and the trunks
of B and C side by side in the channel, gave 1.5921 V at the typical corner
(run at 5969817) and missed the row at 12 corners of ``make corners`` at
5731818, up to 1.734 V. The planner's rule that keeps VDD and VDDIO trunks a
level apart and a doubled output inverter brought it down to the figures
above (``doc/anp_down33_x1.rst``).

``signoff run signoff/slices.toml`` at fa80163 printed the same figures for
anp_down33_x1. ``make corners`` at 25b5d17 printed for anp_up12_x1 lv_max_v
1.20002 and 1.08003 V and hv_over_v 0 at the typical and slow corners. The lv
devices of the up-converter are the input inverter on VDD, which sees no more
than VDD. At e35a753 anp_up12dd_x1 printed lv_max_v 1.20038 and 1.08051 V and
hv_over_v 0.

Corner runs
-----------

``make corners`` at 25b5d17 ran the three benches at the 35 corners
(``doc/corners.rst``), and every stress row passes at every corner. anp_down33_x1
gives lv_max_v at most 1.560 V (sf, -40 C, VDD 1.32 V, VDDIO 3.6 V),
anp_up12_x1 at most 1.320 V and anp_up12dd_x1 at most 1.321 V, and all three
hv_over_v 0.

Before its holding devices, anp_up12_x1 missed ``up12_stress_hv`` at -40 C
(0.216 V over VDDIO at ss, VDD 1.08 V, VDDIO 3.6 V, and no figure at 11
corners, in ``make corners`` at e35a753). While A was held between the
threshold of the input inverter and the flip point of the latch, n2 was driven
by neither XMN3 nor XMP3, the falling in_b coupled it below ground, and at
-40 C its leakage did not settle it within a hold. XMN6 now holds n2 in that
window (``doc/anp_up12_x1.rst``).

Second opinion
--------------

With A held at either rail, C and Y of anp_down33_x1 sit at opposite rails of
VDD, so the output inverter sees VDD between gate and source or drain. XMP3
of the trigger has VDDIO between its drain on VSS and its bulk on VDDIO at
every level. ``tests/test_stress.py`` runs the bench on
``build/extracted/anp_down33_x1.spice`` at the typical corner (marked
``ngspice``) and requires lv_held_v to be 1.2 V and hv_max_v to be 3.3 V
within 5 mV, both over the whole run and at each of the three rail holds. The
typical run of the results table printed exactly these values.

The other tests run on synthetic netlists and waves. They check an lv device
exactly at 1.65 V and one 0.1 mV past it against the row's limit read from
``signoff/slices.limits.toml``, the larger of two unequal lv and hv stresses
in both orders, an edge spike that counts in lv_max_v but not in lv_held_v, an
hv device 1 mV over and under VDDIO (0.001 and -0.001), and each failure
above.

Not covered
-----------

Only A moves. The supplies are ideal, so no supply bounce or power-up
sequence is applied, and mismatch is not simulated.
