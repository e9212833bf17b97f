Specification
=============

Anpitch builds input slices for the IHP SG13G2 pad ring. A slice is 80 um wide, as wide as the kit's
sg13g2_IOPadIn, and slices stacked on each other fill the 180 um height of that cell. The pad side is
the bottom edge and the core side is the top edge. Supplies are VDDIO (3.3 V nominal), VDD (1.2 V
nominal) and one ground, VSS. Thick-oxide devices are sg13_hv_nmos and sg13_hv_pmos, thin-oxide ones
sg13_lv_nmos and sg13_lv_pmos, and the isolation resistor is rppd. No lv gate may see a VDDIO-domain
net, and an hv device with any terminal on a VDDIO-domain net has L of at least 0.6 um (NMOS) or
0.5 um (PMOS), the lengths for which the process specification's HV-NMOS and HV-PMOS sections allow
3.3 V on the gate.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 50 12 20

   * - Cell
     - Function
     - State
     - Ports (edge)
   * - anp_schmitt33_x1
     - 3.3 V Schmitt buffer, Y = A. The six-transistor hv trigger on VDDIO is followed by an hv
       inverter. A runs on the pad-node track from the bottom edge to the top edge in one piece of
       Metal2, so that a slice above can reach the protected node.
     - built
     - A (bottom and top), Y (top)
   * - anp_down33_x1
     - 3.3 V to 1.2 V down-converter, Y = A. The six-transistor hv trigger on VDDIO drives an hv
       inverter on VDDIO, which drives an hv-gate inverter on VDD, which drives an lv output
       inverter. The inverter on VDDIO sets the polarity, because the trigger, the hv-gate inverter
       and the lv inverter alone give Y = not A.
     - built
     - A (bottom), Y (top)
   * - anp_up12_x1
     - 1.2 V to 3.3 V cross-coupled up-converter, Y = A. An lv inverter on VDD makes in_b, hv
       pull-downs driven by A and in_b pull the nodes of a cross-coupled hv PMOS pair on VDDIO, and
       an hv inverter on VDDIO drives Y. Weak hv holding devices that the latch nodes gate tie the
       low latch node and in_b to VSS.
     - built
     - A (top), Y (bottom)
   * - anp_keeper33
     - Bus-hold keeper, A = S through a weak driver. S, tied to the receiver's output, drives a small
       hv inverter on VDDIO and then a weak long-L hv inverter onto A, so the keeper flips only when
       the receiver does. A runs on the pad-node track and S on the chain track, each from the
       bottom edge to the top edge in one piece of Metal2.
     - built
     - A and S (bottom and top)
   * - anp_up12dd_x1
     - 1.2 V to 3.3 V up-converter with differential drive, Y = A. Two lv inverters on VDD give
       both hv pull-downs full-swing in and in_b, and hv devices that the latch nodes gate lift the
       released node during an edge and hold every node once VDD is off.
     - built
     - A (top), Y (bottom)
   * - anp_iso12_x1
     - Isolation cell, Y = A and not ISO, from two lv NOR stages on VDD. ISO clamps Y low and cuts
       the path from VDD through A's input stage, so a floating A draws no current while ISO is high.
     - built
     - A (bottom), ISO and Y (top)
   * - anp_pullup33, anp_pulldown33
     - Long-L weak pull-up and pull-down on the pad node. anp_pullup33 is one hv PMOS (2/4.9 um)
       from VDDIO to A with its gate on VSS, and anp_pulldown33 one hv NMOS (0.5/4.8 um) from A to
       VSS with its gate on VDDIO. A runs on the pad-node track from the bottom edge to the top
       edge in one piece of Metal2.
     - built
     - A (bottom and top)
   * - anp_schmitt12_x1
     - 1.2 V Schmitt buffer, Y = A. The six-transistor trigger of lv devices on VDD and an lv output
       inverter.
     - built
     - A (bottom), Y (top)
   * - anp_secprot
     - Secondary protection, an rppd (w 2 um, l 4 um) from PAD to Y and an hv clamp NMOS
       (10/0.6 um) from Y to VSS with its gate on VSS. PAD and Y are on the pad-node track.
     - built
     - PAD (bottom), Y (top)
   * - anp_instack
     - Demonstrator stack of anp_secprot, anp_schmitt33_x1, anp_keeper33 and anp_down33_x1, Y = PAD.
     - not built
     - PAD (bottom), Y (top)

Corners and rows
----------------

The CI corners and every row below that a bench measures are locked in
``signoff/slices.limits.toml``, a copy of the specification's locked file that is committed as it
is and never edited. Sign-off's lock check compares the copy with the specification's file, and
both ``signoff/slices.toml`` and ``signoff/slices_pvt.toml`` include it. This section is the reading
of the locked file. A limit that a cell cannot meet stays failing, with its figure in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 14 32

   * - Corner
     - Process
     - Temp
     - VDD
     - VDDIO
     - Resistors
     - Run
   * - typical
     - tt
     - 27 C
     - 1.2 V
     - 3.3 V
     - res_typ
     - CI and ``make corners``
   * - slow
     - ss
     - 125 C
     - 1.08 V
     - 3.0 V
     - res_wcs
     - CI and ``make corners``

The locked corners name no Liberty file, so the configurations add ``lib`` to each by a corner
entry of the same name. ``signoff/slices_pvt.toml`` adds the other 33 corners of ``make corners``:
tt at -40 and 125 C at nominal supplies, and each of ss, ff, sf and fs at -40 and 125 C with each
pairing of VDD (1.08 V, 1.32 V) and VDDIO (3.0 V, 3.6 V), all at res_typ. Every deck that anpitch
writes loads the resistor section of its corner from ``cornerRES.lib``.

Each row holds at every corner that is run, on extracted netlists. The LVCMOS33 limits come from the
input-level table of the input receiver lesson.

.. list-table::
   :header-rows: 1
   :widths: 20 20 35 25

   * - Row
     - Cell
     - Limit
     - Locked rows
   * - VIH, VIL, hysteresis
     - anp_schmitt33_x1
     - VIH at most 2.0 V, VIL at least 0.8 V (LVCMOS33), and within those VIH at most 1.88 V and
       VIL at least 0.92 V, hysteresis at least 0.2 V. The trigger alone keeps
       105 mV and one 10 mV step inside the LVCMOS33 limits, which is the widening that the keeper
       (at most 150 uA) can cause through the isolation resistor (at most 700 Ohm) in the stack.
     - ``schmitt33_vih``, ``schmitt33_vil``, ``schmitt33_vih_budget``, ``schmitt33_vil_budget``,
       ``schmitt33_hysteresis``
   * - VIH, VIL, hysteresis
     - anp_down33_x1
     - VIH at most 2.0 V, VIL at least 0.8 V, hysteresis at least 0.2 V
     - ``down33_vih``, ``down33_vil``, ``down33_hysteresis``
   * - VIH, VIL, hysteresis at PAD
     - anp_instack
     - VIH at most 2.0 V, VIL at least 0.8 V, hysteresis at least 0.2 V, with the keeper in place.
       The thresholds are worst at res_wcs, which the slow corner loads.
     - ``instack_vih``, ``instack_vil``, ``instack_hysteresis``
   * - ramp agreement
     - anp_schmitt33_x1, anp_down33_x1, anp_schmitt12_x1, anp_instack
     - the first crossings of a 10 mV per 2T ramp within 10 mV of the stepped Vt+ and Vt- (at PAD
       for anp_instack)
     - ``schmitt33_ramp_gap_rise``, ``schmitt33_ramp_gap_fall``, ``down33_ramp_gap_rise``,
       ``down33_ramp_gap_fall``, ``schmitt12_ramp_gap_rise``, ``schmitt12_ramp_gap_fall``,
       ``instack_ramp_gap_rise``, ``instack_ramp_gap_fall``
   * - DC resistance
     - anp_secprot
     - 400 Ohm to 700 Ohm from PAD to Y at res_bcs, res_typ and res_wcs. The bench prints all
       three, whatever section the corner loads, because no CI corner loads res_bcs.
     - ``secprot_resistance_bcs``, ``secprot_resistance_typ``, ``secprot_resistance_wcs``
   * - switching margin
     - anp_up12_x1, anp_up12dd_x1
     - both edges within 5 ns, the output rising to 90 % and falling to 10 % of VDDIO, each from the
       settled opposite state, with each pull-down at 0.8 of its drawn width, at every corner's own
       temperature and supplies
     - ``up12_margin_rise``, ``up12_margin_fall``, ``up12dd_margin_rise``, ``up12dd_margin_fall``
   * - contention
     - anp_up12_x1, anp_up12dd_x1
     - the same edges within 5 ns at the contention points, VDD 1.08 V and VDDIO 3.6 V at -40 C and
       at 125 C, at each corner
     - ``up12_contention_rise``, ``up12_contention_fall``, ``up12dd_contention_rise``,
       ``up12dd_contention_fall``
   * - hold current
     - anp_keeper33
     - at least 25 uA sunk at 0.8 V and sourced at 2.0 V with S following A, at most 150 uA to
       overdrive, the largest keeper current while A is swept to the LVCMOS33 limit with S at the
       level that the receiver gives until A crosses it
     - ``keeper33_sink``, ``keeper33_source``, ``keeper33_overdrive``
   * - pull resistance
     - anp_pullup33, anp_pulldown33
     - 50 kOhm to 200 kOhm at the pad, from the pad current at 0 V and at VDDIO
     - ``pullup33_resistance``, ``pulldown33_resistance``
   * - leakage
     - anp_secprot
     - at most 1 nA into Y, held at VDDIO and at 0 V
     - ``secprot_leakage``
   * - static current
     - anp_up12_x1, anp_up12dd_x1, anp_down33_x1
     - at most 1 uA from each supply with the input held at either level
     - ``*_static_vddio``, ``*_static_vdd``
   * - device stress
     - every cell with lv devices on a two-supply slice, and anp_instack
     - no lv device above 1.65 V gate to source or gate to drain over a full input swing, and no hv
       device above the corner's VDDIO on any terminal pair. The hv figure is the largest
       terminal-pair voltage less the corner's VDDIO, in volts rounded to the millivolt, at most 0.
     - ``*_stress_lv``, ``*_stress_hv``
   * - VDD off
     - anp_up12_x1, anp_up12dd_x1
     - VDD falls to 0 in 1 us with A following it, from either held state. 20 ms later at most
       1 uA flows from VDDIO and Y is within 0.1 VDDIO of a rail, and from the start of the fall
       to then no hv terminal pair is above VDDIO, the larger of the two states
     - ``up12_vddoff_vddio``, ``up12_vddoff_y``, ``up12_vddoff_hv``, ``up12dd_vddoff_vddio``,
       ``up12dd_vddoff_y``, ``up12dd_vddoff_hv``
   * - clamp
     - anp_iso12_x1
     - with ISO high and A held at 0, VDD/2 and VDD, Y at most 0.1 VDD and at most 1 uA from VDD
     - ``iso12_clamp_y``, ``iso12_clamp_vdd``
   * - VIH, VIL, hysteresis
     - anp_schmitt12_x1
     - VIH at most 0.65 VDD, VIL at least 0.35 VDD, hysteresis at least 0.1 V
     - ``schmitt12_vih``, ``schmitt12_vil``, ``schmitt12_hysteresis``
   * - logic
     - every cell with logic
     - sign-off's logic check at the typical and the slow corner
     - none, because logic is a check of its own

``signoff/cells.toml`` lists the cells, their benches and the project's own rows, which the locked
file does not hold: the rows that allow no missed threshold window (one for each cell with a
threshold bench), the stretch rows under ground bounce of ``thresholds.rst``, and the level of A
left open, at least 0.99 VDDIO for anp_pullup33 (``pullup33_open``) and at most 0.01 VDDIO for
anp_pulldown33 (``pulldown33_open``). Locked rows of cells and benches that are not built yet stand
in ``signoff/pending`` under ``slices:spec:ROW`` and ``slices_pvt:spec:ROW``. The simulations behind
the rules for anp_down33_x1, the rppd corners and the switching margin are in
``doc/review_cases.rst``.

anp_pullup33, anp_pulldown33 and anp_secprot have no logic. ``signoff/cells.toml`` names a bench
and a reason for each, and the bench's rows judge the cell in place of the logic and arcs checks.
The pull bench (``pullup33_pull`` and ``pulldown33_pull``, ``python3 -m anpitch pull``) gives
the pull resistance and the open level of A, and the dc bench (``secprot_dc``,
``python3 -m anpitch dc``) gives the DC resistance at each resistor section and the leakage into
Y. The three cells have no Liberty, and their Verilog models are the ``pullup``, ``pulldown`` and
``rtran`` primitives. Their design notes are ``doc/anp_pullup33.rst``, ``doc/anp_pulldown33.rst``
and ``doc/anp_secprot.rst``.
