Design review
=============

The plan was given to three reviewers who had no part in it, each looking for
one kind of failure across the whole design: ordinary operation (O), limits,
errors and mode changes (L), and the budgets (B). A second review, made by
reading the plan alone, raised five cases without a severity, so the
severities given to them here are the project's own. Every case held for the
plan, and cases 1, 2 and 4 were confirmed on the schematic decks in
``benches/review`` (see ``review_cases.rst``).

.. list-table::
   :header-rows: 1
   :widths: 24 9 37 30

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - O1. Stack too short, so the VDD strap meets no vdd band
     - high
     - A stack is exactly 180 um and the planner refuses any other sum.
       anp_down33_x1 is the top slice (y = 120 to 180 um), and its VDD strap
       joins the Metal3 vdd band at 160 to 178 um.
     - ``tests/test_template.py`` reads the height and the ring bands from the
       kit LEF. The ``strap`` check of the slice QA deck holds every strap on
       its template column over the full slice height (``tests/test_qa.py``),
       and it passes on anp_down33_x1, whose VDD strap
       ``test_vdd_strap_is_a_full_height_pin`` in ``tests/test_plan.py`` also
       holds at x = 9.5 to 11.5 um over all 60 um. The stack sum and the strap vias to the bands are covered by a later
       part (the demonstrator and its own QA rule).
   * - O2. Ramp agreement failed by construction
     - high
     - The first ramp crossings are compared with the stepped Vt+ and Vt-
       within one 10 mV step. VIH and VIL keep their guard step against the
       LVCMOS33 limits.
     - The rows ``schmitt33_ramp_gap_rise`` and ``schmitt33_ramp_gap_fall`` of
       anp_schmitt33_x1 at both CI corners and at every corner of ``make
       corners``, and the ramp tests in ``tests/test_thresholds.py``.
   * - O3. Pad landing shorts the Metal2 straps
     - medium
     - The landing is drawn on Metal3 and above, with a Via2 down to the PAD
       track.
     - Covered by a later part (the demonstrator's LVS).
   * - O4. Two-supply cells not judged at PVT corners
     - medium
     - ``bias = {VDDIO = "vddio"}`` is set in ``signoff/cells.toml``, and every
       corner carries a ``vddio`` parameter. The bias alone was not enough. At
       the corners without Liberty the logic check drove A to VDD, below Vt+,
       and failed 33 of 38 items, so the cell also carries ``levels`` that
       drive A to VDDIO and judge Y against VDDIO.
     - Sign-off's logic check of anp_schmitt33_x1, which passed all 38 items
       at the 35 corners of ``make corners`` (``doc/corners.rst``), and its
       arcs check at the typical and slow corners. anp_down33_x1 carries
       ``levels`` that drive A to VDDIO and judge Y against VDD, and its logic
       and arcs pass at both CI corners (``signoff run signoff/slices.toml`` at
       39115a2).
   * - L1. Worst cases never run
     - high
     - ``make corners`` runs ss, ff, sf and fs at -40 and 125 C with every
       pairing of VDD (1.08 V, 1.32 V) and VDDIO (3.0 V, 3.6 V). The
       switching-margin row runs in CI at VDD 1.08 V and VDDIO 3.6 V, at -40
       and 125 C.
     - ``make corners`` ran every row of anp_schmitt33_x1 and anp_down33_x1
       at the 35 corners (``doc/corners.rst``, run at 2bb7fb3), where the
       highest VIH of both was 1.77 V at sf, 125 C, VDDIO 3.6 V. The
       switching-margin and contention rows of anp_up12_x1 passed at all 35
       corners of ``make corners`` at d5f3b40 (slowest rise 1.77 ns, slowest
       fall 2.31 ns), and the contention rows run in CI.
   * - L2. hv voltage stress neither bounded nor checked
     - medium
     - The recipe tags each net with its domain, and the planner refuses an hv
       device on a VDDIO-domain net shorter than 0.6 um (NMOS) or 0.5 um
       (PMOS). The stress row bounds hv devices too, and the datasheets state
       that the 3.6 V corner exceeds the 3.3 V gate rating.
     - In part by the bad-input cases ``short_hv_nmos_on_vddio`` (0.59 um),
       ``short_hv_pmos_on_vddio`` (0.49 um) and ``lv_gate_on_vddio`` (an lv
       gate of anp_down33_x1 moved to a VDDIO-domain net) in ``tests/cases``,
       and by ``test_hv_length_at_the_vddio_limit_is_accepted`` in
       ``tests/test_plan.py`` (0.6 um and 0.5 um). The device stress bench
       (``doc/stress.rst``) measures the stress rows of anp_down33_x1 and
       anp_up12_x1, which pass at both CI corners. In ``make corners`` at
       d5f3b40 the rows of anp_down33_x1 pass at every corner (lv at most
       1.560 V), and ``up12_stress_hv`` misses at -40 C (0.216 V over VDDIO,
       or no figure) and stands in ``signoff/pending``.
   * - L3. Gate-cut fault lost or turned into no catch
     - medium
     - The cut is made in the recipe of anp_schmitt33_x1 with its CDL
       unchanged, and the fault's build only plans and draws.
     - The fault ``schmitt_gate_cut`` in ``signoff/slices.toml``, caught by
       the row ``schmitt33_hysteresis`` (0.07 V at both CI corners in the
       faulted copy, ``signoff run signoff/slices.toml`` at 39115a2). The
       threshold bench's ``rshunt`` is 1 GOhm. At 1 TOhm the slow run of the
       faulted copy stopped with "timestep too small" once the rings were
       placed by their own reach, so the fault gave no value and was not
       caught. The recipe names the
       netlist that the slice is drawn from, which the patch points at a copy
       with the feedback gates on a net of their own
       (``tests/test_plan.py`` covers that key).
   * - L4. Rebuilt check compared views with themselves
     - medium
     - Views are built under ``build/views/``, only ``make views`` copies them
       to their committed paths, and each ``[[rebuilt]]`` entry names both.
     - Sign-off's rebuilt check on the LEF, Liberty and Verilog views, the rule
       table and the template, and the fault ``stale_liberty`` in
       ``signoff/slices.toml``. Its patch edits the area in the committed
       Liberty of a copy, and rebuilt must fail there.
   * - L5. Stack budget does not add up
     - medium
     - As O1.
     - As O1.
   * - B1. Stack too short
     - high
     - As O1.
     - As O1.
   * - B2. Keeper behind the isolation resistor collapses the hysteresis
     - high
     - The keeper senses the receiver's output on S, so its current widens the
       hysteresis at the pad. It must hold 25 uA and be overdriven by at most
       150 uA, and anp_instack has its own threshold rows at PAD.
     - The rows ``keeper33_sink``, ``keeper33_source`` and
       ``keeper33_overdrive`` of anp_keeper33, whose S is its sense input
       (``doc/anp_keeper33.rst``), at both CI corners and at the 35 corners of
       ``make corners`` at 728b040. The demonstrator's rows at PAD are a later
       part and stand in ``signoff/pending``.
   * - B3. Static-current limit below lv leakage
     - medium
     - The static-current row catches contention at 1 uA, and lv leakage is
       reported in the datasheets.
     - The rows ``down33_static_vddio`` and ``down33_static_vdd`` at both CI
       corners and in ``make corners``. Leakage is printed as it is by the
       bench ``down33_static`` and is listed in ``as_printed``. The Liberty
       leakage of anp_down33_x1 is in ``doc/characterisation.rst``, and the
       datasheets are a later part.
   * - B4. Straps against the pad landing and the neighbouring kit cells
     - medium
     - The landing is as in O3. No drawn shape enters a 3 um side margin, which
       clears the kit cells' NWell overhang of 0.62 um plus NW_b1.
     - ``tests/test_template.py`` checks that no strap or track lies in the
       side margin. The ``side_margin`` check of the slice QA deck
       (``klayout/qa/slice_qa.lydrc``) runs on every drawn slice in ``make
       test``, and ``tests/test_qa.py`` holds its cases 5 nm into and exactly
       at the margin on both sides. The DRC of anp_ringseam beside the kit's
       cells is a later part.
   * - Case 1. The down-converter inverts, and no row fixes its polarity
     - high
     - anp_down33_x1 must give Y = A, with an hv inverter on VDDIO between the
       trigger and the hv-gate inverter, and anp_instack must give Y = PAD.
     - Sign-off's logic check of anp_down33_x1 (Y = A) at both CI corners.
       The demonstrator's Y = PAD is a later part, and stands in
       ``signoff/pending`` as ``anpitch:review:case1``.
   * - Case 2. No corner moves the rppd resistor
     - medium
     - The anp_secprot bench prints its resistance at res_bcs, res_typ and
       res_wcs whatever the corner loads, and the slow corner loads res_wcs,
       at which the stack's thresholds are worst (Lock L2 below).
     - The locked rows ``secprot_resistance_bcs``, ``secprot_resistance_typ``
       and ``secprot_resistance_wcs`` of the bench ``secprot_dc``, which
       prints all three sections at every corner (``doc/anp_secprot.rst``).
       They pass at both CI corners (``.ci/run`` at c98b7ff) and at the 35
       corners of ``make corners`` at c98b7ff, from 497.97 Ohm (res_bcs,
       -40 C) to 611.99 Ohm (res_wcs, 125 C). The demonstrator's rows at the
       slow corner wait for anp_instack, which is not built, and stand in
       ``signoff/pending`` with ``anpitch:review:case2``.
   * - Case 3. The pad node cannot pass through the Schmitt slice
     - high
     - A of anp_schmitt33_x1 has a pin on both the bottom and the top edge,
       joined by continuous Metal2 on the pad-node track, as set in its recipe.
     - ``tests/test_plan.py`` (the pad-node track runs the full height with a
       pin at each edge), and sign-off's lvs and lef of anp_schmitt33_x1.
   * - Case 4. The switching margin tests only the rising output
     - medium
     - Both edges must settle within 5 ns, rising to 90 % and falling to 10 %
       of VDDIO, each from the settled opposite state, with each pull-down at
       0.8 of its drawn width.
     - The rows ``up12_margin_rise``, ``up12_margin_fall``,
       ``up12_contention_rise`` and ``up12_contention_fall``, whose bench
       ``up12_margin`` times each edge from the settled opposite state with
       the pull-downs at 0.8 of their width (``doc/anp_up12_x1.rst``). They
       passed at both CI corners and at the 35 corners of ``make corners`` at
       d5f3b40, where the fall was the slower edge at every corner.
       ``tests/test_margin.py`` holds each edge under its own name in both
       orders, Y 1 % either side of settled before an edge, an output that
       stops at 89.9 %, and a second simulation at a finer time step. The
       ``up12dd`` rows pass at both CI corners and at the 35 corners of
       ``make corners`` at e35a753.
   * - Case 5. Schmitt, keeper and resistor pass alone while the stack fails
     - high
     - anp_schmitt33_x1 alone must hold VIH at most 1.88 V and VIL at least
       0.92 V, which reserves 105 mV plus one step for the keeper's current
       through the isolation resistor. The PAD limits are unchanged.
     - The rows ``schmitt33_vih_budget`` and ``schmitt33_vil_budget`` on the
       extracted netlist at both CI corners, and at the 35 corners of ``make
       corners``, which reached 1.77 V and 1.02 V. The schematic was sized to
       them at 19 points with ``python3 benches/schmitt_dc.py --all``, a design
       run and no pass mark. ``doc/anp_keeper33.rst`` (Stack budget) adds the
       keeper's measured currents through 700 Ohm to the trigger's thresholds
       at each corner of the run at 728b040, and ``doc/anp_secprot.rst``
       (Stack budget) through the measured resistance of anp_secprot at each
       corner of the run at c98b7ff, with ``benches/stack_budget.py``.

Review of the locked rows
-------------------------

The locked file ``signoff/slices.limits.toml`` was reviewed once more before it
was handed on, against the specification and sign-off's rules, with each row
worked at its worst corner ("Design review of the first plan", section
"Review of the locked rows"). Its findings are named L1 to L5 there, and are
prefixed with "Lock" here to keep them apart from the findings above. The file
was fixed before it was copied into the project, so each fix below is in the
locked rows.

.. list-table::
   :header-rows: 1
   :widths: 24 9 37 30

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - Lock L1. The margin rows never ran at a corner's own supplies
     - medium
     - The margin rows run at every corner's own temperature and supplies, and
       the contention rows on the same figures keep the points VDD 1.08 V and
       VDDIO 3.6 V at -40 and 125 C.
     - The rows ``up12_margin_rise``, ``up12_margin_fall``,
       ``up12_contention_rise`` and ``up12_contention_fall`` and their
       ``up12dd`` pairs. The rows of both up-converters pass at both CI
       corners and at every corner of ``make corners`` (e35a753).
   * - Lock L2. The low resistor corner was never loaded
     - medium
     - The protection bench prints the resistance at res_bcs, res_typ and
       res_wcs itself, one row each. The slow corner loads res_wcs, at which
       the stack's thresholds are worst.
     - The rows ``secprot_resistance_bcs``, ``secprot_resistance_typ`` and
       ``secprot_resistance_wcs``, which pass at every corner of ``make
       corners`` at c98b7ff (``doc/anp_secprot.rst``). Every
       deck of the characteriser and the threshold benches loads its corner's
       resistor section, and ``tests/test_configuration.py`` simulates an rppd
       of 1 by 2 um at each section against the kit's sheet resistances
       (within 2 %, with the sections about 10 % apart).
   * - Lock L3. The hv half of the stress rule had no row
     - medium
     - Every two-supply cell and the stack have an ``hv_over_v`` row, the
       largest terminal-pair voltage of any hv device less the corner's VDDIO,
       in whole mV, at most 0.
     - The rows ``down33_stress_hv``, ``up12_stress_hv``,
       ``up12dd_stress_hv`` and ``instack_stress_hv``. The device stress bench
       prints ``hv_over_v`` in ``as_printed``, and the rows of anp_down33_x1
       and the two up-converters print 0 at both CI corners.
       ``up12_stress_hv`` misses at -40 C in ``make corners`` and is listed in
       ``signoff/pending``, and ``up12dd_stress_hv`` prints 0 at all 35
       corners (e35a753). ``instack_stress_hv`` is pending with its cell.
   * - Lock L4. Liberty paths were locked
     - low
     - The locked corners name no Liberty file, and ``signoff/slices.toml``
       adds ``lib`` to each by a corner entry of the same name.
     - ``signoff/slices.toml`` and ``signoff/slices_pvt.toml``, sign-off's lock
       and rebuilt checks, and ``tests/test_configuration.py``, which holds a
       Liberty file added to an included corner and refuses any other key.
   * - Lock L5. Healthy leakage fails the unit check of the static rows
     - low
     - The static benches list their figures in ``as_printed``.
     - The benches ``down33_static`` and ``up12_static`` list their figures
       in ``as_printed``. Their rows pass with 0.44 pA and 0.44 nA
       (anp_down33_x1) and 0.36 pA and 80 pA (anp_up12_x1) at the typical
       corner (``signoff run signoff/slices.toml`` at fa80163). The bench
       ``up12dd_static`` lists them too, and its rows pass with 0.36 pA and
       262 pA at the typical corner (``signoff run signoff/slices.toml`` on the
       sources of e35a753).

Review of the up-converter and core-cell changes
------------------------------------------------

The change that gave anp_up12dd_x1 differential drive with the project's own
assist devices, added the undriven-node rule and the VDD-off rows, was
reviewed by reading the changed plan and the locked file and by schematic
decks with trial sizes ("Design review of the first plan", section "Review of
the up-converter and core-cell changes"). Its findings are U1 to U4 there.

.. list-table::
   :header-rows: 1
   :widths: 24 9 37 30

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - U1. The undriven n2 of anp_up12_x1 is not a -40 C effect
       alone
     - high for the trial sizes
     - The device stress bench holds each tenth of the input rail for 0.4 ms.
       The smallest change that leaves no node undriven was sought for
       anp_up12_x1, starting with a second lv inverter so that both
       pull-downs take full-swing in and in_b.
     - The stress rows at every corner of ``make corners``. The second
       inverter, drawn in a scratch clone of e3a18c1, moved the undriven node
       to n1 on the falling edge (``up12_stress_hv`` 0.082 V at ss, -40 C).
       The holding devices of the review below (H1 to H5) close it: anp_up12_x1's stress
       rows print 0 at all 35 corners of ``make corners`` at 25b5d17
       (``doc/anp_up12_x1.rst``). anp_up12dd_x1 joins each latch node to the
       low input through an hv NMOS that the other latch node gates, and its
       stress rows print 0 at every corner of the same run. Both notes table
       the node drivers.
   * - U2. With VDD off and VDDIO on, the latch is held by
       leakage alone
     - medium
     - Locked VDD-off rows for both up-converters, measured 20 ms after VDD
       falls with A following it: VDDIO current, Y at a rail and the hv
       terminal pairs.
     - The bench ``vddoff`` (``anpitch/benches/vddoff.py``, ``tests/test_vddoff.py``)
       and the rows ``up12_vddoff_*`` and ``up12dd_vddoff_*``. Both
       up-converters pass all three rows at both CI corners and at the 35
       corners of ``make corners`` at 25b5d17. As a plain latch anp_up12_x1
       missed ``up12_vddoff_hv`` at every corner and the current and Y rows at
       the sf, 125 C corners (``doc/anp_up12_x1.rst``).
   * - U3. The clamp's current row fails a healthy cell on
       sign-off's unit check
     - medium
     - The clamp bench lists its figures in ``as_printed``, as the static
       benches do.
     - The bench ``iso12_clamp`` (``anpitch/benches/clamp.py``,
       ``tests/test_clamp.py``) lists all eight of its figures in
       ``as_printed``, as the static and VDD-off benches do. Its rows
       ``iso12_clamp_y`` and ``iso12_clamp_vdd`` pass at both CI corners, where
       the cell prints 83.4 pA and 1.15 nA against the 1 uA limit
       (``doc/anp_iso12_x1.rst``).
   * - U4. The undriven-node rule as first written forbids every
       NAND
     - low
     - The rule covers nodes that drive a gate or hold a state, and a cell
       without a stress bench lists the driver of each gate-driving node in
       every input state in its design note.
     - The node-driver tables of ``doc/anp_up12dd_x1.rst``, whose cell also has
       a stress bench, and of ``doc/anp_iso12_x1.rst`` and
       ``doc/anp_schmitt12_x1.rst``, whose cells have none. anp_iso12_x1 is
       two NOR stages, and its only node that can be left undriven is p1
       between two series PMOS, which drives no gate.

Review of the holding devices of anp_up12_x1
--------------------------------------------

The change that gave anp_up12_x1 weak hv holding devices, stated when the
VDD-off rows count a dip below ground and recorded that the NWell edge fault
moves no well, was reviewed by reading the changed plan and by schematic decks
of the plain and the held latch ("Design review of the first plan", section
"Review of the holding devices of anp_up12_x1"). Its findings are H1 to H5
there.

.. list-table::
   :header-rows: 1
   :widths: 24 9 37 30

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - H1. The plan's anp_up12dd_x1 row still described a plain
       latch
     - high for that reading
     - The Cells row describes the drawn devices.
     - The circuit table of ``doc/anp_up12dd_x1.rst``, which lists the
       crossed devices XMN6 and XMN7 and the holders XMN8 and XMN9 of the
       drawn CDL, and the rows ``up12dd_vddoff_*``, which pass at all 35
       corners of ``make corners`` at 25b5d17 (no more than 0.43 nA from
       VDDIO, Y within 1.7e-7 of VDDIO from its rail, no hv pair over VDDIO).
   * - H2. Trapezoidal ringing can decide a row that has no margin
     - medium
     - The plan's figures are requoted from Gear runs, and the candidate deck
       of the repair integrates with Gear as the benches do.
     - ``benches/up12_holders.py`` runs the project's own stress, static and
       VDD-off benches, whose decks set ``method=gear``, on each candidate
       (``tests/test_up12_holders.py`` compares its least-node figure with a
       second deck at ss, -40 C). The margin bench keeps trapezoidal
       integration with a largest step of 10 ps, because it times edges and
       judges no held level. The stress rows of anp_up12_x1 pass at all 35
       corners of ``make corners`` at 25b5d17.
   * - H3. The VDD-off row and its paragraph named different windows
     - medium
     - The locked ``about`` of both hv rows counts hv pairs from the start of
       VDD's fall to 20 ms after it, and current and Y at 20 ms.
     - The lock copied at 1ec4c1d. ``anpitch/benches/vddoff.py`` takes every sample
       from the start of the fall. ``tests/test_vddoff.py`` counts a 20 mV
       excursion during the fall and a 7 mV dip late in the off window that
       is gone again at the end, and leaves out a dip before the fall. ``up12_vddoff_hv`` and ``up12dd_vddoff_hv`` print
       0 at all 35 corners of ``make corners`` at 25b5d17.
   * - H4. The NWell edge fault cannot exercise the QA deck's edge
       rule
     - medium
     - The lowered-table fault stays on the pending list, and a second fault
       patches a copy of the planner so that a well is drawn into the edge
       margin.
     - The fault ``planner_edge`` (``tests/faults/planner_edge.patch``). The
       bottom row of every slice holds only p+ rings and no NWell, so the
       patch moves the top row instead: it hangs each top-row group from the
       top band and drops the planner's own refusal, which draws every NWell
       0.6 um from the top edge against the 0.9 um that the deck takes from
       the kit, and ``make qa`` reports nwell_edge on all five slices.
       ``nwell_edge`` stays in ``signoff/pending``.
   * - H5. Y is undefined when VDDIO comes up with VDD off
     - low
     - The plan states that Y is undefined while VDD is off, and a power-on
       row comes with the next change of the locked rows.
     - Nothing yet. ``doc/anp_up12_x1.rst`` states it, and
       ``anpitch:review:H5`` in ``signoff/pending`` waits for the locked
       row.
