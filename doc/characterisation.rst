Characterisation
================

The timing and power views of every slice with logic are measured by
``python3 -m anpitch characterise`` (``anpitch/views/characterise.py``) on the
netlist that ``signoff extract signoff/slices.toml CELL`` writes to
``build/extracted/CELL.spice``, at each corner of ``signoff/slices.toml`` and
the files it includes. The models are the kit's ``mos_PROCESS`` sections of
``cornerMOShv.lib`` and ``cornerMOSlv.lib`` and the corner's resistor section
of ``cornerRES.lib`` (``res_wcs`` at the slow corner, ``res_typ`` where a
corner names none), and the supplies are set by the domain of
each port in the recipe: VDDIO at the corner's ``vddio`` parameter, VDD at its
``vdd`` and VSS at 0 V. One Liberty file a corner is written to
``build/views/lib/anp_slices_CORNER.lib``, and ``make views`` copies it to
``lib/``. ``python3 -m anpitch verilog`` then joins the Verilog models of the
cells into ``build/views/verilog/anp_slices.v`` and adds a specify block of
each arc.

anp_pullup33, anp_pulldown33 and anp_secprot have no Liberty, because they have
no logic and so no arc to characterise. The Makefile extracts them but leaves
them out of the characteriser. Sign-off judges each by the rows of its bench
(``doc/anp_pullup33.rst``, ``doc/anp_pulldown33.rst`` and
``doc/anp_secprot.rst``), and its liberty check notes the three cells as ones
without a Liberty.

Arcs and runs
-------------

The function of each output is read from the ``assign`` statements of the
cell's Verilog model. An arc is made for each input on which an output
depends, with its unateness from the function, and an arc that is not unate
stops the characteriser. Where an arc has several side states (the other
inputs at levels that let the input through), each is simulated and every
table keeps the greatest value over them.

Each grid point of an arc is one transient run. The input ramps from 0 V to
its supply and back, and both output edges are measured in the same run.

==========================  ==================================================
Item                        Value
==========================  ==================================================
input slew (index_1)        0.2, 0.5, 1.5, 4 and 10 ns, 10 to 90 %
load (index_2)              1, 3, 8, 20 and 50 fF
input waveform              a straight ramp over slew / 0.8 from rail to rail
delay                       input at 50 % to output at 50 % of its own supply
transition                  output 10 to 90 % (rising) or 90 to 10 % (falling)
settling                    10 ns after each ramp; the output must be within
                            1 % of its rail before and after each edge
time step                   at most 2 ps (``tran 1p ... 0 2p``), gear, reltol
                            1e-4
max_capacitance             the last load, 50 fF
==========================  ==================================================

The slews reach 10 ns because the input of a receiver slice is the pad node
after the isolation resistor, whose edges are slow. The loads stop at 50 fF,
which covers an output that drives one slice of the stack on the chain track.
In the demonstrator stack, Y of anp_schmitt33_x1 drives S of anp_keeper33 and
A of anp_down33_x1, 58.5 fF of pins at typical, beyond the last load, so STA
reports that net and extrapolates its arc. The pin capacitances are those of
the Liberty files committed at 985434b.

Leakage is an operating point (``op``) in each input state, and its power is
the current from each supply times its voltage, one ``leakage_power`` group a
state and supply. ``cell_leakage_power`` is the mean over the states.

Input capacitance is the charge that the input source delivers over a whole
edge divided by the swing, taken from the run at the fastest slew and the
lightest load (``rise_capacitance`` from the rising edge,
``fall_capacitance`` from the falling one, ``capacitance`` their mean).

An output that leaves the slice by both edges is joined to the pins of the
slices above and below it, so it also loads the net that it drives. This is
A of anp_keeper33, which sits on the pad node of the stack. Its
``capacitance`` is read with every input state held in turn, and the largest
is given. In each state an ac run at 1 MHz reads the admittance of a source on
the pin at 33 levels from 0 V to the pin's supply, and the capacitance is the
imaginary part over 2 pi f, averaged over the swing. That average is the
charge over the swing, as for an input. The real part, the driver's own
conductance, is left out, which a transient charge would not do while the
keeper fights the source.

Switching energy is given for each supply in ``internal_power`` groups under
the output. For each edge it is the charge drawn from the supply over the
window from the start of the ramp to the end of the settling time, times the
supply voltage, less the static current of the state after the edge over the
same window. On a rising output the load's CV² is taken off the energy of the
output's own supply, because that supply charges the load. A rise plus a fall
is therefore the energy of one cycle less CV² of the load.

Every ngspice run has its own folder under
``build/char/CORNER/CELL/``, with the deck, the kit's ``.spiceinit``,
``ngspice.log`` and ``waves.txt``. Runs go in parallel, one ngspice thread a
run and one run a core. The characteriser stops with an error that names the
run folder when ngspice exits with an error or prints one, when ``waves.txt``
is missing, truncated, not numeric or lacks a column, when an edge does not
cross a threshold exactly once in its own direction, when the output has not
settled, and when a grid point, a leakage current or a function is missing.
A Liberty file is only written when every run of its corner has been read.

Results of anp_schmitt33_x1
---------------------------

The figures come from ``make`` at the commit that added this note, which ran
``python3 -m anpitch characterise --corner typical anp_schmitt33_x1`` and the
same for ``slow`` (27 ngspice runs a corner: 25 transient runs and two
operating points). They are read from ``lib/anp_slices_typical.lib`` and
``lib/anp_slices_slow.lib``.

================================  ==============  ==============
Figure                            typical         slow
================================  ==============  ==============
corner                            tt, 27 C,       ss, 125 C,
                                  VDDIO 3.3 V     VDDIO 3.0 V
A to Y rise, 0.2 ns, 8 fF         284 ps          421 ps
A to Y fall, 0.2 ns, 8 fF         453 ps          693 ps
A to Y rise, 4 ns, 20 fF          684 ps          1069 ps
A to Y fall, 4 ns, 20 fF          1576 ps         1890 ps
Y transition rise, 0.2 ns, 8 fF   184 ps          288.5 ps
Y transition fall, 0.2 ns, 8 fF   189 ps          299 ps
A capacitance                     43.5 fF         42.1 fF
leakage, A low / A high           1.46 / 1.19 pW  205 / 286 pW
energy rise + fall, 0.2 ns, 1 fF  667 fJ          540 fJ
================================  ==============  ==============

The falling delay grows with the input slew much faster than the rising one.
In the DC sweep of the schematic at tt and 27 C (``doc/anp_schmitt33_x1.rst``)
Vt- lies 0.47 V below half of VDDIO and Vt+ 0.05 V below it, so a slow falling
input reaches Vt- well after its 50 % point. The
input capacitance is large for a single input. It holds the gates of XMP1,
XMP2, XMN1 and XMN2 (12 um of hv gate) and the 45 um Metal2 of the pad-node
track, which runs through the slice for the slice above. Most of the energy
at fast slews is the charge of these gates, drawn from VDDIO when the PMOS
pair turns on, and it grows at slow slews from the current through the
trigger while the input sits between its thresholds.

Sign-off's arcs check of the same run simulated each of these kinds again and
agreed within 1 % on delays and slews (for example 284.1 ps against 284.2 ps
for the rise at 0.2 ns and 8 fF, typical) and within 1 % on capacitance,
leakage and energy.

Results of anp_down33_x1
------------------------

The figures are read from the Liberty files committed at fa80163, which
``make views`` wrote on the same sources (81 ngspice runs a corner for the
three cells). A is related to VDDIO and Y to VDD, so the delays run from A at
half of VDDIO to Y at half of VDD.

==================================  ==============  ==============
Figure                              typical         slow
==================================  ==============  ==============
corner                              tt, 27 C,       ss, 125 C,
                                    VDD 1.2 V,      VDD 1.08 V,
                                    VDDIO 3.3 V     VDDIO 3.0 V
A to Y rise, 0.2 ns, 8 fF           602 ps          941 ps
A to Y fall, 0.2 ns, 8 fF           1320 ps         2083 ps
A to Y rise, 4 ns, 20 fF            997 ps          1568 ps
A to Y fall, 4 ns, 20 fF            2416 ps         3219 ps
Y transition rise, 0.2 ns, 8 fF     126 ps          203 ps
Y transition fall, 0.2 ns, 8 fF     239 ps          384 ps
A capacitance                       46.6 fF         45.2 fF
leakage from VDDIO, A low / high    1.46 / 1.19 pW  205 / 286 pW
leakage from VDD, A low / high      529 / 263 pW    3331 / 824 pW
energy rise + fall from VDDIO,      989 fJ          809 fJ
0.2 ns, 1 fF
energy rise + fall from VDD,        162 fJ          127 fJ
0.2 ns, 1 fF
==================================  ==============  ==============

The falling output is the slower edge because XMP5 charges C with a gate
drive of VDD only (``doc/anp_down33_x1.rst``). The output inverter was doubled
at fa80163 to hold C inside the VDD rails, so C carries twice the lv gate and
its edges are slower than before: the fall at 0.2 ns and 8 fF went from 1212
to 1320 ps at the typical corner, the output transitions grew although the
inverter is stronger, and the VDD energy and leakage about doubled. The
leakage from VDDIO is that of anp_schmitt33_x1 to three digits, since both
cells share the trigger and the inverter on VDDIO. On VDD the devices that are
off are XMP6 (8 um of lv PMOS) and XMN5 with A low, and XMN6 (4 um of lv NMOS)
and XMP5 with A high, where the gate of XMP5 sits at VDDIO, above its source.
Sign-off's arcs check of the same Liberty passed every item of the three
cells.

Results of anp_up12_x1
----------------------

The figures are read from the Liberty files committed at 4a85047, which
``make views`` wrote on the same sources (137 ngspice runs a corner for the
five cells). A is related to VDD and Y to VDDIO, so the delays run from A at
half of VDD to Y at half of VDDIO.

==================================  ==============  ==============
Figure                              typical         slow
==================================  ==============  ==============
corner                              tt, 27 C,       ss, 125 C,
                                    VDD 1.2 V,      VDD 1.08 V,
                                    VDDIO 3.3 V     VDDIO 3.0 V
A to Y rise, 0.2 ns, 8 fF           463 ps          883 ps
A to Y fall, 0.2 ns, 8 fF           1194 ps         2124 ps
A to Y rise, 4 ns, 20 fF            2186 ps         2781 ps
A to Y fall, 4 ns, 20 fF            1740 ps         2927 ps
Y transition rise, 0.2 ns, 8 fF     213 ps          418 ps
Y transition fall, 0.2 ns, 8 fF     326 ps          521 ps
A capacitance                       39.3 fF         38.3 fF
leakage from VDDIO, A low / high    1.21 / 0.60 pW  174 / 87 pW
leakage from VDD, A low / high      102 / 175 pW    211 / 1610 pW
energy rise + fall from VDDIO,      789 fJ          680 fJ
0.2 ns, 1 fF
energy rise + fall from VDD,        54 fJ           46 fJ
0.2 ns, 1 fF
==================================  ==============  ==============

At a fast input the falling output is the slower edge. XMP1 lifts in_b
against XMN7, XMN3 pulls n2 down against XMP3, which XMN5 keeps fully on
until n2 falls, and only then does XMP2 (0.4/0.7 um) pull n1 up
(``doc/anp_up12_x1.rst``). The rise delay grows faster with the input slew,
because XMN2 overcomes XMP2 only when A is well above half of VDD. The rise is
the slower edge from 4 ns at the typical corner and at 10 ns at the slow one.

Against the plain latch, read from the Liberty files at 1ec4c1d, the fall is
12 to 19 % slower at the two points of the table and the rise changes by less
than 5 %. The three holding devices and their wiring add gate and drain load
to n1, n2 and in_b, and XMN7 holds in_b down while XMP1 lifts it. The 4 um
XMP1 drives the gate of XMN3 through in_b and wins back more of the delay at a
slow input than at a fast one. With XMP1 set back to 2 um in the extracted
netlist of 4a85047, the characteriser's typical decks give a fall of 1261 ps
at 0.2 ns and 8 fF and 2175 ps at 4 ns and 20 fF (scratch runs, not kept).

The A capacitance is the gates of the input inverter (5 um of lv gate) and of
XMN2 (5 um of hv gate), the Metal2 of the chain track from the top edge, and
the wiring between A and n1. That wiring counts about 3.75 times, because n1
swings 3.3 V the other way while A swings 1.2 V. The capacitance grew by
8.7 fF at both corners. In the same scratch runs at typical, XMP1 at 2 um
takes 2.5 fF off, and the coupling between A and n1 set back from 2.33 fF to
the 0.73 fF of the plain latch, extracted again at 1ec4c1d, takes a further
6.0 fF. The bottom row was rearranged for the holding devices, which moved
that wiring. With XMP1 at 2 um the same netlist gives the VDD leakage of
1ec4c1d within 1 pW, so the increase is that of the wider PMOS. The holding
devices add 3 to 6 % to the leakage from VDDIO. Sign-off's logic check passed on the
cell at every corner of ``make corners`` at 25b5d17, and its liberty and arcs
checks at the typical and slow corners, which have Liberty files.

Results of anp_up12dd_x1
------------------------

The figures are read from the Liberty files committed at 28667ae, which
``make views`` wrote on the same sources. A is related to VDD and Y to VDDIO,
as in anp_up12_x1.

==================================  ==============  ==============
Figure                              typical         slow
==================================  ==============  ==============
A to Y rise, 0.2 ns, 8 fF           716 ps          1285 ps
A to Y fall, 0.2 ns, 8 fF           1191 ps         2034 ps
A to Y rise, 4 ns, 20 fF            1454 ps         2251 ps
A to Y fall, 4 ns, 20 fF            2193 ps         3233 ps
Y transition rise, 0.2 ns, 8 fF     205 ps          379 ps
Y transition fall, 0.2 ns, 8 fF     364 ps          579 ps
A capacitance                       20.6 fF         20.3 fF
leakage from VDDIO, A low / high    1.19 / 0.58 pW  169 / 82 pW
leakage from VDD, A low / high      315 / 277 pW    1829 / 1822 pW
energy rise + fall from VDDIO,      675 fJ          552 fJ
0.2 ns, 1 fF
energy rise + fall from VDD,        244 fJ          203 fJ
0.2 ns, 1 fF
==================================  ==============  ==============

The falling output is the slower edge at every slew, unlike anp_up12_x1,
whose rise is the slower edge at a 10 ns input. At a slow input the rise is
faster than anp_up12_x1's (1454 against 2186 ps at 4 ns and 20 fF), because
the two inverters give XMN2 a full-swing gate instead of the slow edge of A
itself, and the fall slower (2193 against 1740 ps), because in_b now also
drives the second inverter and XMN8 until the latch flips. A sees only the
first inverter and the Metal2 of the chain track, so its capacitance is about
half of anp_up12_x1's (20.6 against 39.3 fF). The VDD energy and leakage are
those of its two 4 um inverter PMOS and of the current that XMN6 and XMN7 take
from the inverter outputs while they lift n1 and n2. Sign-off's logic, liberty
and arcs checks passed on the cell at both CI corners
(``signoff run signoff/slices.toml`` on the sources of e35a753).

Results of anp_keeper33
-----------------------

The figures are read from the Liberty files committed at 728b040, which
``make views`` wrote on the same sources (29 ngspice runs a corner for the
keeper). S and A are both related to VDDIO, and the one arc runs from S to A
through XMN1, XMP1 and the weak inverter.

==================================  ==============  ==============
Figure                              typical         slow
==================================  ==============  ==============
S to A rise, 0.2 ns, 8 fF           765 ps          1179 ps
S to A fall, 0.2 ns, 8 fF           714 ps          1111 ps
S to A rise, 4 ns, 20 fF            1387 ps         2157 ps
S to A fall, 4 ns, 20 fF            1542 ps         2136 ps
A transition rise, 0.2 ns, 8 fF     902 ps          1411 ps
A transition fall, 0.2 ns, 8 fF     717 ps          1165 ps
S capacitance                       11.9 fF         11.8 fF
A capacitance, S low / high         7.91 / 8.37 fF  7.98 / 8.37 fF
leakage from VDDIO, S low / high    0.24 / 0.41 pW  30 / 56 pW
==================================  ==============  ==============

The Liberty gives A the larger of its two capacitances (8.37 fF at both
corners). The transitions of A are long for their load, because the weak
inverter drives A with 30 to 100 uA (``doc/anp_keeper33.rst``). Sign-off's
logic, liberty and arcs checks passed on the keeper at both CI corners.

Second opinions
---------------

``tests/test_characterise_ngspice.py`` holds three comparisons that do not
use the characteriser's own measurement code.

================================  ============  ============  =========
Comparison (typical corner)       Liberty       Second value  Tolerance
================================  ============  ============  =========
rise delay, 0.5 ns, 8 fF          349.5 ps      349.5 ps      2 %
fall delay, 0.5 ns, 8 fF          550.4 ps      550.4 ps      2 %
rise transition, 0.5 ns, 8 fF     190.1 ps      190.1 ps      2 %
fall transition, 0.5 ns, 8 fF     189.5 ps      189.5 ps      2 %
rise delay, 1 to 50 fF, 0.2 ns    233.8 ps      231.2 ps      25 %
fall delay, 1 to 50 fF, 0.2 ns    225.7 ps      199.5 ps      25 %
================================  ============  ============  =========

The first four rows are a separate deck with ngspice's ``.meas`` at a 0.5 ps
step, a quarter of the characteriser's. The fall delay exceeds the rise delay
by more than 20 %, so a swap of the two tables is caught as well as a factor
of 2. The last two rows are a hand calculation of the output inverter: the
added delay is ln 2 times the equivalent resistance of XMP4 (rise) or XMN4
(fall) times the added 49 fF, where the resistance is the mean of V/I of the
device with its gate at the rail while its drain moves from the rail to half
of VDDIO (6.81 kOhm for XMP4 and 5.87 kOhm for XMN4, from a DC sweep of each
device at tt, 27 C). The tolerance of a quarter either way is too wide to
tell these two resistances apart, so the swap is left to the first rows. The
values in this table were printed by the functions of that test file in a run
at the same commit.

The capacitance of the keeper's A, which sign-off does not simulate for an
output, is compared with a transient of the extracted keeper at typical with S
held. A is driven over its swing by linear ramps of 4 ns and 8 ns, and the
charge from its source over a ramp of length T is C times the swing plus the
keeper's own current over T, so C times the swing is 2 Q(4 ns) - Q(8 ns).

================================  ============  ============  =========
Comparison (typical corner)       ac runs       Two ramps     Tolerance
================================  ============  ============  =========
A capacitance, S held low         7.907 fF      7.898 fF      2 %
A capacitance, S held high        8.368 fF      8.337 fF      2 %
================================  ============  ============  =========

The ramp figure creeps up towards the ac figure as the ramps get longer (8.247,
8.307, 8.337 and 8.352 fF with S high for T of 1, 2, 4 and 8 ns), so the gap
is the circuit lagging a fast ramp rather than an error of the ac runs. A factor of 2 or a missing 2 pi falls far
outside the 2 %. The test also reads the Liberty written for the keeper and
finds the S-high value, the larger of the two. The figures were printed in a
run of that test on the extracted keeper of 728b040.

Against the kit
---------------

The kit's sg13g2_IOPadIn has no Schmitt stage, and its pad-to-p2c arc also
holds the level-down converter to VDD, so it is a bound on the whole input
path rather than a cell of the same function. Its typical Liberty
(``sg13g2_io_typ_1p2V_3p3V_25C.lib``) gives a rise of 83 ps and a fall of
450 ps at 0.12 ns and 24 fF, and a fall of 2.22 ns at 3.5 ns. Its rise delay
changes by less than 0.01 ps over input slews from 0.12 to 3.5 ns. At the
same load anp_schmitt33_x1 alone rises in 342 ps and falls in 511 ps at
0.2 ns (typical, 20 fF), and falls in 1.58 ns at 4 ns. The pad capacitance of
the kit cell is 221 fF, which includes its primary protection and the pad.
anp_down33_x1 is compared with the kit's sg13g2_LevelDown in
``doc/anp_down33_x1.rst``.
