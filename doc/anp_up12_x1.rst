anp_up12_x1
===========

Against the kit
---------------

The kit's own up-converter is sg13g2_LevelUp, a latch of the same kind as
anp_up12_x1: an lv input inverter on VDD, two hv pull-downs with cross-coupled
hv PMOS loads on VDDIO, and an hv output inverter. The table compares the two
at tt, 27 C, VDD 1.2 V and VDDIO 3.3 V, with Y loaded by 20 fF and A driven by
a linear edge of 50 ps from 10 to 90 % in both. It was printed by
``python3 benches/levelup_compare.py`` at commit 5969817 with uncommitted
changes, on the extracted anp_up12_x1 in the build tree at the time of the run.

=============================  =============================  ===========================
Figure                         anp_up12_x1                    sg13g2_LevelUp
                               (extracted)                    (extracted)
=============================  =============================  ===========================
rise delay                     443 ps                         567 ps
fall delay                     1137 ps                        653 ps
rise slew                      321 ps                         234 ps
fall slew                      411 ps                         222 ps
VDD current, A low             54.8 pA                        168 pA
VDD current, A high            80 pA                          171 pA
VDDIO current, A low           356 fA                         799 fA
VDDIO current, A high          171 fA                         621 fA
energy from VDD, A rising      -1.76 fJ                       -4.01 fJ
energy from VDDIO, A rising    527 fJ                         542 fJ
energy from VDD, A falling     41.3 fJ                        24.3 fJ
energy from VDDIO, A falling   356 fJ                         294 fJ
energy per cycle               923 fJ                         857 fJ
outline                        4800 um² (80 by 60 um)         95.2 um² (4.75 by 20.04 um)
box of the guard rings         258.3 um² (20.50 by 12.60 um)  no guard ring
margin, tt, 27 C, 1.2/3.3 V    0.70 / 1.33 ns                 0.89 / 0.82 ns
margin, ss, 125 C, 1.08/3.0 V  1.43 / 2.35 ns                 2.28 / 2.02 ns
margin, ss, -40 C, 1.08/3.6 V  1.26 / 1.55 ns                 2.82 / 3.09 ns
margin, ss, 125 C, 1.08/3.6 V  1.74 / 2.32 ns                 2.96 / 3.39 ns
=============================  =============================  ===========================

Both netlists are Magic extractions by ``signoff extract``. The kit cell is
extracted from the kit's GDS against its SPICE netlist with the configuration
``benches/levelup_kit.toml``, into ``build/bench/levelup_compare/kit_extract/``.
If ``signoff extract`` refuses the kit cell, the bench simulates the kit's
SPICE netlist instead and its table says so.

The delays run from A at 0.6 V to Y at 1.65 V, and the slews are those of Y
from 10 to 90 %. The static currents are operating points with A at 0 V and at
1.2 V, with gmin and abstol at 1e-18 so that the solver adds no current of its
own. The switching energy of an edge is the charge that a supply gives from
1 ns before the edge to 1 ns before the next one, times the supply voltage,
less the static current of the state before and after the middle of the input
edge over its part of that window. It includes the 218 fJ (C V²) that VDDIO
gives to charge the load, and it leaves out the charge of the source on A.
On the rising edge of A, VDD takes back the charge that A couples into it
through the input inverter and the wiring, and gives it again on the falling
edge, so the VDD energy of that edge is negative.

The margin rows give the rise and the fall of Y, from A at 50 % to Y at 90 %
and at 10 % of VDDIO, each from the settled opposite state, with the hv
pull-downs at 0.8 of their width, as in the switching-margin row of the
specification. The bench weakens every hv NMOS whose gate is on a VDD net and
whose drain or source is on a VDDIO net, which are the two pull-downs of either
cell. Both cells meet the row's limit at all four points.

The two cells differ in their sizes. The kit draws every hv device on VDDIO at
L 0.45 um, while anp_up12_x1 keeps 0.6 um on its NMOS and 0.5 um on its output
PMOS, with its loads at 0.7 um. The kit's pull-downs are 1.9 um wide,
anp_up12_x1's 5 um in two fingers. A drives the pull-down of n1 directly, so
the wider device flips the latch sooner on the rising edge (443 ps against 567
ps) and keeps the weakened rise under 1.8 ns at VDDIO 3.6 V, where the kit's
needs up to 2.96 ns. The falling edge is slower in anp_up12_x1 (1137 ps
against 653 ps). Y falls only after the 0.4 um wide load has pulled n1 up
against the drain capacitance of the 5 um pull-down, and the load is then
discharged by a 1 um output NMOS at L 0.6 um, where the kit has 1.9 um at 0.45
um, which also gives the longer fall slew. The larger pull-downs cost energy
on the falling edge of A. The net in_b drives the gate of the second pull-down
from VDD (41.3 fJ against 24.3 fJ), and VDDIO gives 356 fJ against 294 fJ.
Over a cycle anp_up12_x1 takes 923 fJ and the kit cell 857 fJ. The kit's input
inverter is 4.75 and 2.75 um wide against 2 and 1 um, and it leaks two to
three times as much from VDD. From VDDIO both cells take less than 1 pA.

The outline of anp_up12_x1 is the 80 by 60 um slice of the template, and the
box around its four guard rings covers 258.3 um² of it. The kit cell has no
guard ring of its own, and its outline is its bounding box in the kit GDS.
