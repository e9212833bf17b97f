Slice QA deck
=============

The kit's DRC judges the process rules of a slice but knows nothing of the
template that lets two slices abut, sit under the ring bands and keep every
device group in its guard ring. Those conventions are checked by the KLayout
deck ``klayout/qa/slice_qa.lydrc``, which runs on the drawn GDS of every cell:

.. code-block:: sh

   python3 -m anpitch qa CELL...

The driver, ``anpitch/qa.py``, runs ``klayout -b -r`` on
``build/gds/CELL.gds`` and writes ``build/qa/CELL.lyrdb``, one category a
check. ``make qa`` runs it on every cell and ``make test`` calls ``make qa``
first. The command exits with 1 and prints one line naming the cell and the
failing checks with their marker counts (for example ``anp_schmitt33_x1: slice
QA fails side_margin (1)``). It fails in the same way, naming the cell and the
cause, when the GDS, the deck or a rule value is missing, when the deck stops
on a missing or garbled variable, and when the report lacks a check or cannot
be read.

anp_schmitt33_x1 passes every check. In the run of ``.ci/run`` on a clean
clone at commit 6ec253a, ``make qa`` reported no marker for it, and CI fails
on the first marker of any cell.

Checks
------

The deck types no value of its own. The driver passes every value it compares
as a ``-rd`` variable in um, taken from ``rules/sg13g2_rules.toml``,
``template/slice.toml`` or the cell's recipe and netlist.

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
     - NWell closer than half of NW_b1 to the top or bottom edge
     - NW_b1, template ``edges.nwell_from_edge``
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
     - NWell 0.895 um from the bottom or top edge
     - NWell at 0.9 um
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
fail.
