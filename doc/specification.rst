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
     - not built
     - A (bottom), Y (top)
   * - anp_up12_x1
     - 1.2 V to 3.3 V cross-coupled up-converter, Y = A.
     - not built
     - A (top), Y (bottom)
   * - anp_keeper33
     - Bus-hold keeper. S, tied to the receiver's output, drives a small hv inverter and then a weak
       long-L hv inverter onto A.
     - not built
     - A and S (bottom and top)
   * - anp_up12dd_x1
     - Up-converter with the differential-drive assist devices, Y = A.
     - not built
     - A (top), Y (bottom)
   * - anp_iso12_x1
     - Isolation cell, Y = A and not ISO.
     - not built
     - A (bottom), ISO and Y (top)
   * - anp_pullup33, anp_pulldown33
     - Long-L weak pull-up and pull-down on the pad node.
     - not built
     - A (bottom and top)
   * - anp_schmitt12_x1
     - 1.2 V Schmitt buffer from lv devices, Y = A.
     - not built
     - A (bottom), Y (top)
   * - anp_secprot
     - Secondary protection, an rppd from PAD to Y and an hv clamp NMOS from Y to VSS.
     - not built
     - PAD (bottom), Y (top)
   * - anp_instack
     - Demonstrator stack of anp_secprot, anp_schmitt33_x1, anp_keeper33 and anp_down33_x1, Y = PAD.
     - not built
     - PAD (bottom), Y (top)

Rows
----

Each row holds at every corner that is run, on extracted netlists. The LVCMOS33 limits come from the
input-level table of the input receiver lesson.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Row
     - Cell
     - Limit
   * - VIH, VIL, hysteresis
     - anp_schmitt33_x1
     - VIH at most 2.0 V, VIL at least 0.8 V (LVCMOS33), and within those VIH at most 1.88 V and
       VIL at least 0.92 V, hysteresis at least 0.2 V. The trigger alone keeps
       105 mV and one 10 mV step inside the LVCMOS33 limits, which is the widening that the keeper
       (at most 150 uA) can cause through the isolation resistor (at most 700 Ohm) in the stack.
   * - VIH, VIL, hysteresis
     - anp_down33_x1
     - VIH at most 2.0 V, VIL at least 0.8 V, hysteresis at least 0.2 V
   * - VIH, VIL, hysteresis at PAD
     - anp_instack
     - VIH at most 2.0 V, VIL at least 0.8 V, hysteresis at least 0.2 V, with rppd at its low
       (res_bcs) and high (res_wcs) corner combined with each MOS, temperature and supply corner
   * - ramp agreement
     - anp_schmitt33_x1, anp_down33_x1
     - the first crossings of a 10 mV per 2T ramp within 10 mV of the stepped Vt+ and Vt-
   * - DC resistance
     - anp_secprot
     - 400 Ohm to 700 Ohm from PAD to Y, at res_bcs, res_typ and res_wcs
   * - switching margin
     - anp_up12_x1, anp_up12dd_x1
     - both edges within 5 ns, the output rising to 90 % and falling to 10 % of VDDIO, each from the
       settled opposite state, with each pull-down at 0.8 of its drawn width, at VDD 1.08 V and
       VDDIO 3.6 V, at -40 C and 125 C
   * - hold current
     - anp_keeper33
     - at least 25 uA sunk at 0.8 V and sourced at 2.0 V, at most 150 uA to overdrive
   * - pull resistance
     - anp_pullup33, anp_pulldown33
     - 50 kOhm to 200 kOhm at the pad
   * - leakage
     - anp_secprot
     - at most 1 nA from Y at VDDIO and at 0 V
   * - static current
     - anp_up12_x1, anp_up12dd_x1, anp_down33_x1
     - at most 1 uA from each supply with the input held at either level
   * - device stress
     - every cell with lv devices on a two-supply slice
     - no lv device above 1.65 V gate to source or gate to drain, no hv device above the corner's
       VDDIO on any terminal pair
   * - VIH, VIL, hysteresis
     - anp_schmitt12_x1
     - VIH at most 0.65 VDD, VIL at least 0.35 VDD, hysteresis at least 0.1 V
   * - logic
     - every cell with logic
     - sign-off's logic check at the typical and the slow corner

The rows of built cells are ``[[spec]]`` entries of ``signoff/cells.toml``. The VIH, VIL,
hysteresis and ramp rows of anp_schmitt33_x1 are measured by the threshold benches of
``thresholds.rst``, which add a row that allows no missed window and stretch rows under ground
bounce. Rows of cells that are not built, and rows whose benches are not written, stand in
``signoff/pending``. The simulations behind the rules for anp_down33_x1, the rppd corners and the
switching margin are in ``doc/review_cases.rst``.
