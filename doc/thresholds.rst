Threshold benches
=================

VIH, VIL and the hysteresis of a receiver slice are measured on its extracted
netlist by the stepped-input method of the article on IO circuits, ground
bounce and VIH/VIL measurement (section on measuring VIH and VIL under ground
bounce). The code is ``anpitch/benches/thresholds.py``. Sign-off runs it as two command
benches a cell, on the netlist that it extracts itself, at every corner of the
configuration:

========================  ===========================================================  ========
Bench                     Command                                                      Rows
========================  ===========================================================  ========
``schmitt33_thresholds``  ``python3 -m anpitch thresholds --signoff CELL``             binding
``schmitt33_bounce``      ``python3 -m anpitch thresholds --signoff --bounce CELL``    stretch
``down33_thresholds``     ``python3 -m anpitch thresholds --signoff CELL``             binding
``schmitt12_thresholds``  ``python3 -m anpitch thresholds --signoff CELL``             binding
========================  ===========================================================  ========

anp_down33_x1 has no bounce bench yet. Its Y is in the VDD domain, so its
toggles are crossings of half of VDD, and VDD comes from the board with no
package model. anp_schmitt12_x1 is on VDD alone, so its input steps from 0 to
VDD, its toggles are crossings of half of VDD, and the package pins and
aggressors of the fixture reach no port of it (``doc/anp_schmitt12_x1.rst``).

Outside sign-off, ``python3 -m anpitch thresholds [--corner NAME] CELL`` runs
the quiet bench on ``build/extracted/CELL.spice`` at a corner of
``signoff/slices.toml`` and prints the same lines.

Fixture
-------

The slice sits behind a package model of its supply pins. A is driven from
the board, so it is referred to the board's ground, while the slice sees the
chip's VSS.

==================  ===========================================================
Element             Value
==================  ===========================================================
VDDIO pin           0.2 Ohm and 5 nH in series from the board supply
VSS pin             0.2 Ohm and 5 nH in series to the board ground
decoupling          100 pF in series with 1 Ohm between the chip's VDDIO and VSS
VDD                 ideal, from the board
Y load              20 fF to the chip's VSS
aggressor on VDDIO  20 mA trapezoid out of the chip's VDDIO, 1 ns edges, at T/4 of each period
aggressor on VSS    20 mA trapezoid into the chip's VSS, 1 ns edges, at 3T/4 of each period
``rshunt``          1e9 Ohm on every node, so that a floating gate still simulates
==================  ===========================================================

The two aggressors stand for an output that charges its load from VDDIO and
then discharges it into VSS, once each period T = 20 ns. The quiet run sets
both to zero and keeps the timing. The bounce run turns them on, and the
chip's VSS then moves by about 0.1 V each way (``ground_bounce`` below).

Method
------

The input steps by 10 mV and holds each step for 2T = 40 ns. A toggle is a
crossing of half the output supply by Y, taken against the chip's VSS.

=============  ===============================================================
Figure         Definition
=============  ===============================================================
vt_plus        on the rising sweep, the step of the first toggle
vih            on the rising sweep, the step after the last toggle
vt_minus       on the falling sweep, the step of the first toggle
vil            on the falling sweep, the step after the last toggle
hysteresis     vt_plus less vt_minus
ramp_vt_plus   the input at the first crossing of a ramp of 10 mV per 2T, rising
ramp_vt_minus  the same on the falling ramp
ramp_gap_rise  the distance of ramp_vt_plus from vt_plus
ramp_gap_fall  the distance of ramp_vt_minus from vt_minus
vih_ratio      vih over the supply of the input, VDDIO or VDD at the corner
vil_ratio      vil over the same supply
=============  ===============================================================

Each sweep starts after one hold at its own rail, 0 V for the rising sweep
and the input's supply for the falling one. At the typical corner both sweeps
cover the whole staircase, 331 steps each way at 3.3 V and 121 at 1.2 V. At every other corner
each sweep keeps only the 61 steps from 0.3 V below to 0.3 V above the typical
threshold of its direction, read from ``benches/windows.toml``. That file is
written by ``python3 -m anpitch thresholds --windows`` (``make``), copied by
``make views`` and compared by a ``[[rebuilt]]`` entry, so a resized cell
cannot keep stale windows. Jumps between a rail and a window are slowed to
0.5 V/ns, because a sharp jump of a volt or more rings the package inductance
against the slice's few femtofarads.

A sweep fails, and the bench exits non-zero, when the output toggles in the
hold before it, never toggles, toggles an even number of times, ends against
the direction of the input, or toggles on its first or last step. A toggle on
the first or the last step of a window, or no toggle in it, means that the
threshold lies outside the window. The window runs then count as failed in
``windows_missed``, whose row allows none, and both sweeps are run again over
the whole staircase so that every other figure is still measured. A miss of
the whole staircase fails the bench.

The quiet bench runs the stepped and the ramp deck side by side, and the
bounce bench runs the stepped deck only, each ngspice run on one thread in its
own folder.

Results
-------

The table gives the quiet and the bounce figures at the two CI corners of
``signoff run signoff/slices.toml`` at commit c9d382d, as the two benches
printed them there (``build/signoff/slices/spec/*/CORNER/command.log``). The other corners are in
``doc/corners.rst``.

=================  ========  ========  ==============  ============
Figure (V)         typical   slow      typical bounce  slow bounce
=================  ========  ========  ==============  ============
vt_plus            1.61      1.52      1.57            1.49
vih                1.62      1.53      1.58            1.50
vt_minus           1.17      1.10      1.21            1.13
vil                1.16      1.09      1.20            1.12
hysteresis         0.44      0.42      0.36            0.36
ramp_vt_plus       1.6026    1.5176
ramp_vt_minus      1.1744    1.1060
ramp_gap_rise      0.0074    0.0024
ramp_gap_fall      0.0044    0.0060
ground_bounce      0.0006    0.0040    0.1111          0.1031
=================  ========  ========  ==============  ============

Under bounce both thresholds move toward each other by 40 mV, so the
hysteresis falls from 0.44 V to 0.36 V, and VIH and VIL stay inside the
LVCMOS33 limits with more than 0.4 V to spare. Every sweep toggled once.

Second opinions
---------------

``tests/test_thresholds_ngspice.py`` runs the rising window of the quiet bench
on ``build/extracted/anp_schmitt33_x1.spice`` at the typical corner beside a
``.dc`` sweep of the same netlist in 1 mV steps. The DC sweep crosses at
1.6005 V and the staircase gives 1.61 V, the first step above it, and the test
requires the step to lie within 12 mV above the DC value. Vt- of the same run is
0.44 V lower, so a swapped edge fails the test. A second test drives the
fixture with A held at 0 V and compares the peak of the chip's VSS with
L di/dt of the VSS pin, 5 nH times 20 mA in 1 ns, or 0.100 V. The bench
gives 0.111 V, because part of the edge returns through the decoupling and
the VDDIO pin, and the test allows 30 %. The quiet fixture moves VSS by
less than 1 % of that.

The ramp rows compare the stepped thresholds with a second method at every
corner. ``tests/test_thresholds.py`` checks the arithmetic by hand on a
staircase that toggles at 1.61 V and 1.17 V (VIH 1.62 V, VIL 1.16 V,
hysteresis 0.44 V), and covers a toggle on the first and on the last step,
a sweep with no toggle, several bounce toggles, both sweep directions, the
larger of unequal ground excursions either way in both orders, windows that
miss on either side, the rerun after a miss, and truncated or garbled
simulator output. The benches pick no worst value across corners, which the
spec table of sign-off does.

Gate-cut fault
--------------

The fault ``schmitt_gate_cut`` in ``signoff/slices.toml`` applies
``tests/faults/schmitt_gate_cut.patch`` to a copy of the project. The patch
points the recipe of anp_schmitt33_x1 at a netlist in which the gates of the
feedback devices XMP3 and XMN3 sit on a net of their own, so the slice is
drawn without the wire from X to those gates, while the CDL of LVS stays as it
is. The fault's build only plans and draws the cell. In the copy, in the run
of ``signoff run signoff/slices.toml`` at 39115a2, the quiet bench gave a
hysteresis of 0.07 V at both CI corners, and sign-off counted the fault as
caught by the row ``schmitt33_hysteresis``. Each node of the deck has 1 GOhm
to ground (``rshunt``), which sets the level of the cut gates. With 1 TOhm the
slow run of the faulted copy stopped with "timestep too small" once the guard
rings were placed by their own reach, and the fault gave no value.

Not covered
-----------

The bounce bench has no ramp run. Mismatch is not simulated. The package and
aggressor values are the project's choice for a wire-bonded pin and one
neighbouring output, not values from a package model of the kit.
