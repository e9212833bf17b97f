Slice QA deck
=============

The kit's DRC judges the process rules of a slice but knows nothing of the
template that lets two slices abut, sit under the ring bands and keep every
device group in its guard ring. Those conventions are checked by the KLayout
deck ``klayout/qa/slice_qa.lydrc``, which runs on the drawn GDS of every cell:

.. code-block:: sh

   python3 -m anpitch qa CELL...

The driver, ``anpitch/layout/qa.py``, runs ``klayout -b -r`` on
``build/gds/CELL.gds`` and writes ``build/qa/CELL.lyrdb``, one category a
check. ``make qa`` runs it on every cell and ``make test`` calls ``make qa``
first. The command exits with 1 and prints one line naming the cell and the
failing checks with their marker counts (for example ``anp_schmitt33_x1: slice
QA fails side_margin (1)``). It fails in the same way, naming the cell and the
cause, when the GDS, the deck, a rule value or the kit's rule file is missing,
when the deck stops on a missing or garbled variable or kit rule, and when the
report lacks a check or cannot be read.

Every cell passes every check. In the run of ``.ci/run`` on a clean clone at
commit d7761b9, ``make qa`` reported no marker for anp_schmitt33_x1,
anp_down33_x1, anp_up12_x1 or anp_keeper33, and CI fails on the first marker
of any cell.

Checks
------

The driver passes every value it compares as a ``-rd`` variable in um, taken
from ``rules/sg13g2_rules.toml``, ``template/slice.toml`` or the cell's recipe
and netlist, with one exception. The NWell edge margin is half of NW_b1, and
the deck reads NW_b1 and the grid from the kit's own rule file, the
``sg13g2_tech_default.json`` that the kit's DRC deck reads and
``rules/read_kit_rules.py`` copies into the rule table. The driver passes only
the file's path, as ``kit_rules``; the file lies in
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/``. The planner
draws by the rule table, so a lowered NW_b1 in the table would lower its own
margin but not the deck's. Half, rounded up to the grid, is the deck's one
value of its own: with every slice's NWell that far from its edges, two
slices that abut keep their wells NW_b1 apart whatever their supplies.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Check
     - Violation
     - Values from
   * - guard_ring
     - MOS diffusion outside the hole of a closed ring of its kind: a p+ ring
       (Activ under pSD, outside NWell) for diffusion outside NWell, an n+ ring
       (Activ without pSD, inside NWell) for diffusion in NWell. A gap of one
       grid step opens a ring.
     - the layout only
   * - ring_metal
     - ring Activ not covered by Metal1, or a ring with no contact
     - the layout only
   * - ring_net
     - ring Metal1 not on the net of its group's strap. Nets are traced on
       Metal1, Via1 and Metal2 and named by the Metal2 labels. A ring under
       ThickGateOx belongs to an hv group.
     - recipe groups, ring kinds of the template
   * - thick_oxide
     - a gate partly under ThickGateOx, a thin gate in a ring under ThickGateOx
       or a thick gate in any other ring, or hv and lv gate counts that differ
       from the netlist
     - hv and lv gate counts of the netlist, a finger each
   * - nwell_edge
     - NWell closer than half of NW_b1, rounded up to the grid, to the top or
       bottom edge (0.9 um with the kit's 1.8 um)
     - NW_b1 and grid of the kit's rule file, never the rule table
   * - edge_band
     - along each edge, a strip of ``band_width`` that is not all tie (Activ
       under pSD), not all Metal1 of the VSS net or has no contact, or pSD that
       does not reach ``psd_past_edge`` beyond the edge
     - template ``edges``, pSD_c1
   * - side_margin
     - any shape of any layer within ``side_margin`` of the left or right edge
     - template ``slice.side_margin``
   * - strap
     - a strap column of a port not covered over the full slice height by
       Metal2 of that port's net
     - template ``strap``, recipe ports
   * - port_pin
     - a Metal2 pin labelled with a port that leaves its track, or a track edge
       of the port not covered by such a pin
     - template ``track``, recipe ports
   * - free_track
     - Metal2 in a track or strap column that no port of the recipe uses
     - template ``track`` and ``strap``, recipe ports

Device kind is taken from the layout, by NWell, and the kit's LVS judges the
model of each device against the schematic. The deck therefore does not catch
two groups of the same kind and supply whose oxide is swapped whole, rings
included, with equal gate counts. LVS does.

Tests
-----

``tests/test_qa.py`` edits copies of the drawn anp_schmitt33_x1 with KLayout's
Python module and runs the deck on each, with no GDS committed. Every check has
a layout one 5 nm grid step past its limit, which must fail, and the drawn
slice or an edited layout exactly at the limit, which must pass:

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Check
     - Past the limit (fails)
     - At the limit (passes)
   * - guard_ring
     - a one-step gap in the Activ of either ring or in the pSD of the p+ ring,
       a p+ ring without pSD, an n+ ring under pSD
     - the drawn rings
   * - ring_metal
     - a one-step gap in the Metal1 of the n+ ring, a ring without contacts
     - the drawn rings
   * - ring_net
     - the Via1 from the p+ ring to its branch removed, and three recipe ring
       nets that differ from the drawing
     - the drawn slice
   * - thick_oxide
     - ThickGateOx edge one step into an hv gate or over an lv gate, an lv gate
       under it, an hv group without it, a thin gate in an hv ring
     - ThickGateOx edge exactly at the hv gate, or touching the lv gate
   * - nwell_edge
     - NWell 0.895 um from the bottom or top edge; with a kit file that gives
       NW_b1 as 1.81, 1.805 or 1.79 um, NWell one step inside 0.905, 0.905 or
       0.895 um; with the kit's file and a rule table whose NW_b1 is 1.44 um,
       NWell 0.72 or 0.895 um from an edge
     - NWell at 0.9 um, or at 0.905, 0.905 or 0.895 um with the edited kit
       files
   * - edge_band
     - band missing at either edge, Activ one step short of either edge, Metal1
       one step short of the top edge, pSD one step short of its distance past
       the edge, vias from the VSS strap removed
     - pSD exactly 0.03 um past both edges
   * - side_margin
     - Metal1, NWell or Metal2 5 nm into the left or right margin
     - the same shapes touching it
   * - strap
     - a strap one step short of the bottom or top edge or one step narrow, the
       VDDIO label removed
     - the drawn straps
   * - port_pin
     - the Y pin 5 nm left or right of its track, the A pin one step short of
       the bottom edge or missing at the top
     - the drawn pins
   * - free_track
     - Metal2 one step into a spare track or the free VDD strap column from
       either side
     - Metal2 touching each column

The same file checks a missing GDS, deck, rule value and variable, a garbled
variable, and a truncated, garbled or incomplete report, all of which must
fail. A kit rule file that is missing, cut in half, not an object, without
``drc_rules``, without NW_b1 or grid, or with an NW_b1 that is text, zero,
negative or null stops the deck with its own message and leaves no report.

Planted faults
--------------

The fault ``nwell_edge`` of ``signoff/slices.toml`` lowers NW_b1 in
``rules/sg13g2_rules.toml`` from the kit's 1.8 um to 1.44 um
(``tests/faults/nwell_edge.patch``). Its build, ``make layouts``, plans and
draws every cell, and its command, ``make qa``, must fail and print
``nwell_edge``. It is not caught, and ``signoff/pending`` lists it. In the
faults run of sign-off at d7761b9 the command exited with 0 on the faulted
copy. The planner keeps the margin only by refusing a plan that comes closer,
and NW_b1 moves groups side by side and sets the NWell clearance between
rows, so the lowered table moves no well toward an edge. The nearest NWell
of the four slices is 5.59 um from an edge in both builds, read from the
NWell boxes of ``build/gds`` after ``make layouts`` in a copy with the patch
applied. The deck does catch the well that the lowered table would allow,
0.72 um from an edge, in ``tests/test_qa.py``. In the faulted copy the
committed rule table differs from ``build/views/rules/sg13g2_rules.toml``,
which ``make`` reads from the kit, in NW_b1 alone, and that pair is what
sign-off's rebuilt check compares; the fault's own command does not run that
check.

The fault ``planner_edge`` (``tests/faults/planner_edge.patch``) draws a well
into the edge margin, which ``nwell_edge`` cannot. The bottom row of every
slice holds only p+ rings, so the patch moves the top row, where every NWell
lies: it places each top-row group against the inner edge of the top band
instead of just above the channel, drops the planner's refusal of a well
within half of NW_b1 of an edge, and judges the budget on the top band
against the channel alone. Every NWell of the five slices then lies 0.6 um
from the top edge, against the 0.9 um that the deck reads from the kit. Its
build plans and draws anp_schmitt33_x1, and its command, ``make qa``, plans and
draws the other slices with the same planner and must fail and print
``nwell_edge``. In a scratch clone of 2d4ed52 with the patch applied,
``make qa`` exited with 2 and reported nwell_edge on all five slices, and it
exited with 0 without the patch. Sign-off's faults check passes the fault
(``signoff run signoff/slices.toml --only faults`` in the same clone).
