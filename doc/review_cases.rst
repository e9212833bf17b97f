Review cases
============

Three properties of the planned cells are decided here on schematic decks with
the kit models, each with the smallest circuit that settles it. The decks are in
``benches/review`` and are not part of sign-off. Device sizes are those of hand
sketches, not of drawn cells.

Running a deck
--------------

Every deck is run by ngspice in batch mode from its own folder under
``build/review6``, which holds a copy of the kit's ``.spiceinit``. For example:

.. code-block:: sh

   mkdir -p build/review6/down33 && cd build/review6/down33
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/down33_polarity.sp > run.log

ngspice starts two OpenMP threads whatever ``OMP_NUM_THREADS`` says, so every
deck sets ``num_threads`` to 1 in its control block.

Down-converter polarity
-----------------------

The deck ``down33_polarity.sp`` builds the front end of anp_down33_x1 twice
from the same stages. The specified chain is a six-transistor hv Schmitt
trigger on VDDIO (NMOS 2/0.6 um, PMOS 4/0.5 um, feedback devices 1 um wide), an
hv-gate inverter on VDD (NMOS 1/0.6 um, PMOS 2/0.5 um) and an lv inverter on VDD
(NMOS 1/0.13 um, PMOS 2/0.13 um). The second chain adds an hv inverter on VDDIO
(NMOS 2/0.6 um, PMOS 4/0.5 um) between the trigger and the hv-gate inverter.

The operating point was taken at mos_tt, 27 C, VDDIO 3.3 V and VDD 1.2 V, with
A held at each level.

.. code-block:: sh

   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/down33_polarity.sp

=======  ===============================  ===============================
A        Y, trigger and two inverters     Y, trigger and three inverters
=======  ===============================  ===============================
0 V      1.200 V                          68 nV
3.3 V    68 nV                            1.200 V
=======  ===============================  ===============================

The case held, because the bare trigger inverts and the specified chain gives
Y = not A, while the chain with the added hv inverter gives Y = A.

Isolation resistor corners
--------------------------

The deck ``secprot_rppd.sp`` drives 1 mA into an rppd of w 1 um and l 2 um with
its far end and body on VSS, and reads the voltage at PAD. Each resistor corner
of the kit's ``cornerRES.lib`` is loaded inside its own wrapper subcircuit, so
the three corners run side by side. The kit names its low corner res_bcs and its
high corner res_wcs.

.. code-block:: sh

   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/secprot_rppd.sp

===========  ==============  ==============  ==============
Temperature  res_bcs (Ohm)   res_typ (Ohm)   res_wcs (Ohm)
===========  ==============  ==============  ==============
-40 C        532.5           583.4           634.3
27 C         532.5           583.9           635.3
125 C        535.4           587.9           640.3
===========  ==============  ==============  ==============

Every value lies inside the DC-resistance limit of 400 to 700 Ohm from PAD to Y.
The corner list varies only MOS process, temperature and the two supplies, so
every bench would load res_typ and the resistor would stay at 583 to 588 Ohm.
The case held. A bench whose result depends on the resistor must name res_bcs
and res_wcs itself to cover the 532 to 640 Ohm spread.

Up-converter edges
------------------

The deck ``up12_edges.sp`` holds a schematic of anp_up12_x1. An lv inverter on
VDD (NMOS 1/0.13 um, PMOS 2/0.13 um) makes in_b. hv NMOS pull-downs with their
gates on A and in_b pull the nodes n1 and n2, which carry hv PMOS loads
cross-coupled to VDDIO. An hv output inverter on VDDIO (NMOS 2/0.6 um, PMOS
4/0.5 um) drives Y from n1, so Y = A. The pull-downs are drawn at 2/0.6 um and
simulated at 0.8 of that width (1.6 um). Three copies with different loads share
the input, and each drives 20 fF.

A steps from 0 V to 1.08 V and back with 100 ps edges and 20 ns at each level.
The transient was run at mos_ss for both device families, VDD 1.08 V and VDDIO
3.6 V, at -40 C and 125 C. A delay runs from A at 50 % to Y at 90 % of VDDIO
(rising) or 10 % of VDDIO (falling). Y was checked at the settled opposite level
before each edge.

.. code-block:: sh

   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/up12_edges.sp

===============  ===============  ===============  ===============  ===============
Loads (w/l um)   Rise at -40 C    Fall at -40 C    Rise at 125 C    Fall at 125 C
===============  ===============  ===============  ===============  ===============
0.5/0.5          never            not measured     never            not measured
0.3/1            3.14 ns          2.54 ns          3.74 ns          3.39 ns
0.3/4            1.80 ns          5.47 ns          2.51 ns          9.65 ns
===============  ===============  ===============  ===============  ===============

With the 0.5/0.5 um loads the latch never flips. At the end of the high level n1
has only fallen to 3.11 V (-40 C) and 3.13 V (125 C), and Y is still at 0 V, so
this sizing fails the switching-margin row outright. With the 0.3/1 um loads
both edges pass. The 0.3/4 um copy was added to find a load weak enough to
separate the edges. The falling edge of Y waits for the load PMOS to pull n1 up
through the output inverter's threshold, so it slows as the load weakens while
the rising edge speeds up.

The case held for loads of 0.3/4 um, where the rising edge passes 5 ns at both
temperatures and the falling edge misses it at both, but not for the 0.3/1 um
loads, where the falling edge is the faster one.
