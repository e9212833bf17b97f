Corner runs
===========

This page is written by ``make corners``
(``python3 -m anpitch report signoff/slices_pvt.toml``) from the run of
``signoff run signoff/slices_pvt.toml``. Do not edit it: run ``make corners``
again and commit the new page.

:Sign-off: version 1.6c
:Configuration: ``slices_pvt``
:Commit: 2bb7fb3
:Date: 2026-12-20
:Verdict: OPEN

Checks
------

========  ======  ============
check     status  items passed
========  ======  ============
lock      pass    1 of 1
drc       pass    2 of 2
abutment  n/a     no items
lvs       pass    4 of 4
pex       pass    2 of 2
lef       pass    6 of 6
original  pass    2 of 2
routed    n/a     no items
logic     pass    75 of 75
liberty   pass    30 of 30
arcs      pass    36 of 36
spec      open    16 of 51
rebuilt   pass    8 of 8
goals     n/a     no items
faults    n/a     no items
========  ======  ============

anp_schmitt33_x1
----------------

================  =======  ========  =======  =========  ====  ====  ==========  ==========  ==========  =============  =============  ==============  ==========  ==========  =================
corner            process  temp (C)  VDD (V)  VDDIO (V)  vih   vil   hysteresis  vih_budget  vil_budget  ramp_gap_rise  ramp_gap_fall  windows_missed  vih_bounce  vil_bounce  hysteresis_bounce
================  =======  ========  =======  =========  ====  ====  ==========  ==========  ==========  =============  =============  ==============  ==========  ==========  =================
typical           tt       27        1.20     3.30       1.62  1.16  0.44        1.62        1.16        0.0074         0.0045         0.0             1.58        1.2         0.36
slow              ss       125       1.08     3.00       1.53  1.09  0.42        1.53        1.09        0.0026         0.0061         0.0             1.5         1.12        0.36
tt_m40            tt       -40       1.20     3.30       1.6   1.14  0.44        1.6         1.14        0.005          0.0023         0.0             1.56        1.18        0.36
tt_125            tt       125       1.20     3.30       1.63  1.19  0.42        1.63        1.19        0.0026         0.0043         0.0             1.6         1.22        0.36
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.52  1.05  0.45        1.52        1.05        0.0031         0.0074         0.0             1.48        1.09        0.37
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.71  1.23  0.46        1.71        1.23        0.0021         0.0005         0.0             1.67        1.27        0.38
ss_m40_1v32_3v00  ss       -40       1.32     3.00       1.52  1.05  0.45        1.52        1.05        0.0031         0.0074         0.0             1.48        1.09        0.37
ss_m40_1v32_3v60  ss       -40       1.32     3.60       1.71  1.23  0.46        1.71        1.23        0.0021         0.0005         0.0             1.67        1.27        0.38
ss_125_1v08_3v60  ss       125       1.08     3.60       1.76  1.29  0.45        1.76        1.29        0.0063         0.0026         0.0             1.73        1.31        0.4
ss_125_1v32_3v00  ss       125       1.32     3.00       1.53  1.09  0.42        1.53        1.09        0.0026         0.0061         0.0             1.5         1.12        0.36
ss_125_1v32_3v60  ss       125       1.32     3.60       1.76  1.29  0.45        1.76        1.29        0.0063         0.0026         0.0             1.73        1.31        0.4
ff_m40_1v08_3v00  ff       -40       1.08     3.00       1.48  1.04  0.42        1.48        1.04        0.0061         0.0077         0.0             1.43        1.08        0.33
ff_m40_1v08_3v60  ff       -40       1.08     3.60       1.68  1.22  0.44        1.68        1.22        0.0037         0.0056         0.0             1.64        1.26        0.36
ff_m40_1v32_3v00  ff       -40       1.32     3.00       1.48  1.04  0.42        1.48        1.04        0.0061         0.0077         0.0             1.43        1.08        0.33
ff_m40_1v32_3v60  ff       -40       1.32     3.60       1.68  1.22  0.44        1.68        1.22        0.0037         0.0056         0.0             1.64        1.26        0.36
ff_125_1v08_3v00  ff       125       1.08     3.00       1.5   1.09  0.39        1.5         1.09        0.0065         0.0048         0.0             1.46        1.12        0.32
ff_125_1v08_3v60  ff       125       1.08     3.60       1.73  1.29  0.42        1.73        1.29        0.0011         0.0023         0.0             1.7         1.32        0.36
ff_125_1v32_3v00  ff       125       1.32     3.00       1.5   1.09  0.39        1.5         1.09        0.0065         0.0048         0.0             1.46        1.12        0.32
ff_125_1v32_3v60  ff       125       1.32     3.60       1.73  1.29  0.42        1.73        1.29        0.0011         0.0023         0.0             1.7         1.32        0.36
sf_m40_1v08_3v00  sf       -40       1.08     3.00       1.52  1.08  0.42        1.52        1.08        0.0014         0.0032         0.0             1.48        1.12        0.34
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.72  1.26  0.44        1.72        1.26        0.0006         0.0058         0.0             1.68        1.3         0.36
sf_m40_1v32_3v00  sf       -40       1.32     3.00       1.52  1.08  0.42        1.52        1.08        0.0014         0.0032         0.0             1.48        1.12        0.34
sf_m40_1v32_3v60  sf       -40       1.32     3.60       1.72  1.26  0.44        1.72        1.26        0.0006         0.0058         0.0             1.68        1.3         0.36
sf_125_1v08_3v00  sf       125       1.08     3.00       1.54  1.12  0.4         1.54        1.12        0.0036         0.007          0.0             1.51        1.15        0.34
sf_125_1v08_3v60  sf       125       1.08     3.60       1.77  1.33  0.42        1.77        1.33        0.0024         0.0018         0.0             1.74        1.36        0.36
sf_125_1v32_3v00  sf       125       1.32     3.00       1.54  1.12  0.4         1.54        1.12        0.0036         0.007          0.0             1.51        1.15        0.34
sf_125_1v32_3v60  sf       125       1.32     3.60       1.77  1.33  0.42        1.77        1.33        0.0024         0.0018         0.0             1.74        1.36        0.36
fs_m40_1v08_3v00  fs       -40       1.08     3.00       1.48  1.02  0.44        1.48        1.02        0.007          0.0021         0.0             1.43        1.06        0.35
fs_m40_1v08_3v60  fs       -40       1.08     3.60       1.67  1.19  0.46        1.67        1.19        0.0049         0.0009         0.0             1.63        1.23        0.38
fs_m40_1v32_3v00  fs       -40       1.32     3.00       1.48  1.02  0.44        1.48        1.02        0.007          0.0021         0.0             1.43        1.06        0.35
fs_m40_1v32_3v60  fs       -40       1.32     3.60       1.67  1.19  0.46        1.67        1.19        0.0049         0.0009         0.0             1.63        1.23        0.38
fs_125_1v08_3v00  fs       125       1.08     3.00       1.49  1.06  0.41        1.49        1.06        0.0046         0.004          0.0             1.46        1.09        0.35
fs_125_1v08_3v60  fs       125       1.08     3.60       1.71  1.25  0.44        1.71        1.25        0.0019         0.0026         0.0             1.68        1.28        0.38
fs_125_1v32_3v00  fs       125       1.32     3.00       1.49  1.06  0.41        1.49        1.06        0.0046         0.004          0.0             1.46        1.09        0.35
fs_125_1v32_3v60  fs       125       1.32     3.60       1.71  1.25  0.44        1.71        1.25        0.0019         0.0026         0.0             1.68        1.28        0.38
================  =======  ========  =======  =========  ====  ====  ==========  ==========  ==========  =============  =============  ==============  ==========  ==========  =================

The columns after VDDIO are the rows ``schmitt33_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in V, except
``windows_missed``, which has no unit. ``vih_bounce``, ``vil_bounce`` and
``hysteresis_bounce`` are stretch rows, which gate nothing.

anp_down33_x1
-------------

================  =======  ========  =======  =========  ====  ====  ==========  =============  =============  ============  ===========  =========  =========  ==============
corner            process  temp (C)  VDD (V)  VDDIO (V)  vih   vil   hysteresis  ramp_gap_rise  ramp_gap_fall  static_vddio  static_vdd   stress_lv  stress_hv  windows_missed
================  =======  ========  =======  =========  ====  ====  ==========  =============  =============  ============  ===========  =========  =========  ==============
typical           tt       27        1.20     3.30       1.62  1.16  0.44        0.0072         0.0041         4.41797e-07   0.000220378  none       none       0.0
slow              ss       125       1.08     3.00       1.53  1.09  0.42        0.0022         0.0054         9.54769e-05   0.00154317   none       none       0.0
tt_m40            tt       -40       1.20     3.30       1.6   1.14  0.44        0.0047         0.0019         6.76148e-08   4.1791e-05   none       none       0.0
tt_125            tt       125       1.20     3.30       1.63  1.19  0.42        0.0022         0.0038         0.000172339   0.00992356   none       none       0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.52  1.05  0.45        0.0028         0.0069         4.52747e-08   8.69775e-06  none       none       0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.71  1.23  0.46        0.0018         0.0            4.76008e-08   8.69786e-06  none       none       0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       1.52  1.05  0.45        0.0029         0.007          4.53473e-08   1.88822e-05  none       none       0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       1.71  1.23  0.46        0.0019         0.0002         4.74781e-08   1.88821e-05  none       none       0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       1.76  1.29  0.45        0.0059         0.0031         0.000107423   0.00154317   none       none       0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       1.53  1.09  0.42        0.0022         0.0055         9.54769e-05   0.0019012    none       none       0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       1.76  1.29  0.45        0.0059         0.003          0.000107423   0.0019012    none       none       0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       1.48  1.04  0.42        0.0058         0.0073         5.35285e-07   0.000127445  none       none       0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       1.68  1.22  0.44        0.0035         0.0053         1.96703e-06   0.000127445  none       none       0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       1.48  1.04  0.42        0.0059         0.0074         5.35292e-07   0.000336375  none       none       0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       1.68  1.22  0.44        0.0035         0.0053         1.96703e-06   0.000336375  none       none       0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       1.5   1.09  0.39        0.0062         0.0044         0.000401112   0.0462121    none       none       0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       1.73  1.29  0.42        0.0008         0.0019         0.000440705   0.0462121    none       none       0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       1.5   1.09  0.39        0.0062         0.0044         0.000401112   0.0553314    none       none       0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       1.73  1.29  0.42        0.0008         0.0019         0.000440705   0.0553314    none       none       0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       1.52  1.08  0.42        0.0012         0.0028         1.06318e-07   4.80623e-05  none       none       0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.72  1.26  0.44        0.0008         0.0053         3.95981e-07   4.82261e-05  none       none       0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       1.52  1.08  0.42        0.0012         0.0029         1.06242e-07   9.64238e-05  none       none       0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       1.72  1.26  0.44        0.0008         0.0054         3.95993e-07   9.66258e-05  none       none       0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       1.54  1.12  0.4         0.0032         0.0065         0.000219016   0.0204997    none       none       0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       1.77  1.33  0.42        0.0028         0.0023         0.000239683   0.0204997    none       none       0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       1.54  1.12  0.4         0.0032         0.0066         0.000219016   0.0244864    none       none       0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       1.77  1.33  0.42        0.0028         0.0023         0.000239683   0.0244864    none       none       0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       1.48  1.02  0.44        0.0067         0.0016         4.42349e-08   3.91278e-05  none       none       0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       1.67  1.19  0.46        0.0047         0.0004         4.90957e-08   3.91278e-05  none       none       0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       1.48  1.02  0.44        0.0067         0.0017         4.42169e-08   0.000139408  none       none       0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       1.67  1.19  0.46        0.0047         0.0005         4.91072e-08   0.000139408  none       none       0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       1.49  1.06  0.41        0.0043         0.0035         0.000144131   0.00615465   none       none       0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       1.71  1.25  0.44        0.0022         0.0021         0.000163233   0.00615542   none       none       0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       1.49  1.06  0.41        0.0043         0.0036         0.000144131   0.00708331   none       none       0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       1.71  1.25  0.44        0.0022         0.0022         0.000163233   0.00708426   none       none       0.0
================  =======  ========  =======  =========  ====  ====  ==========  =============  =============  ============  ===========  =========  =========  ==============

The columns after VDDIO are the rows ``down33_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in V, except
``static_vddio`` and ``static_vdd`` in uA and ``windows_missed``, which has no
unit.

Cells without values
--------------------

No row of these cells has a value at any corner of the run.

- anp_up12_x1: ``up12_margin_rise``, ``up12_margin_fall``,
  ``up12_contention_rise``, ``up12_contention_fall``, ``up12_static_vddio``,
  ``up12_static_vdd``, ``up12_stress_lv``, ``up12_stress_hv``
- anp_up12dd_x1: ``up12dd_margin_rise``, ``up12dd_margin_fall``,
  ``up12dd_contention_rise``, ``up12dd_contention_fall``,
  ``up12dd_static_vddio``, ``up12dd_static_vdd``, ``up12dd_stress_lv``,
  ``up12dd_stress_hv``
- anp_keeper33: ``keeper33_sink``, ``keeper33_source``, ``keeper33_overdrive``
- anp_pullup33: ``pullup33_resistance``
- anp_pulldown33: ``pulldown33_resistance``
- anp_schmitt12_x1: ``schmitt12_vih``, ``schmitt12_vil``,
  ``schmitt12_hysteresis``
- anp_secprot: ``secprot_resistance_bcs``, ``secprot_resistance_typ``,
  ``secprot_resistance_wcs``, ``secprot_leakage``
- anp_instack: ``instack_vih``, ``instack_vil``, ``instack_hysteresis``,
  ``instack_stress_lv``, ``instack_stress_hv``

Misses
------

- ``spec`` ``down33_stress_lv``, fail: there is no [[bench]] named down33_stress yet (open in ``signoff/pending``: The device stress bench is not built yet and comes with anp_up12_x1.)
- ``spec`` ``down33_stress_hv``, fail: there is no [[bench]] named down33_stress yet (open in ``signoff/pending``: The device stress bench is not built yet and comes with anp_up12_x1.)
- ``spec`` ``up12_margin_rise``, fail: there is no [[bench]] named up12_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12_margin_fall``, fail: there is no [[bench]] named up12_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12_contention_rise``, fail: there is no [[bench]] named up12_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12_contention_fall``, fail: there is no [[bench]] named up12_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12_static_vddio``, fail: there is no [[bench]] named up12_static yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12_static_vdd``, fail: there is no [[bench]] named up12_static yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12_stress_lv``, fail: there is no [[bench]] named up12_stress yet (open in ``signoff/pending``: The cell and the device stress bench are not built yet.)
- ``spec`` ``up12_stress_hv``, fail: there is no [[bench]] named up12_stress yet (open in ``signoff/pending``: The cell and the device stress bench are not built yet.)
- ``spec`` ``up12dd_margin_rise``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_margin_fall``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_contention_rise``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_contention_fall``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_static_vddio``, fail: there is no [[bench]] named up12dd_static yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_static_vdd``, fail: there is no [[bench]] named up12dd_static yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_stress_lv``, fail: there is no [[bench]] named up12dd_stress yet (open in ``signoff/pending``: The cell and the device stress bench are not built yet.)
- ``spec`` ``up12dd_stress_hv``, fail: there is no [[bench]] named up12dd_stress yet (open in ``signoff/pending``: The cell and the device stress bench are not built yet.)
- ``spec`` ``keeper33_sink``, fail: there is no [[bench]] named keeper33_hold yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``keeper33_source``, fail: there is no [[bench]] named keeper33_hold yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``keeper33_overdrive``, fail: there is no [[bench]] named keeper33_hold yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``pullup33_resistance``, fail: there is no [[bench]] named pullup33_pull yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``pulldown33_resistance``, fail: there is no [[bench]] named pulldown33_pull yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``schmitt12_vih``, fail: there is no [[bench]] named schmitt12_thresholds yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``schmitt12_vil``, fail: there is no [[bench]] named schmitt12_thresholds yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``schmitt12_hysteresis``, fail: there is no [[bench]] named schmitt12_thresholds yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``secprot_resistance_bcs``, fail: there is no [[bench]] named secprot_dc yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``secprot_resistance_typ``, fail: there is no [[bench]] named secprot_dc yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``secprot_resistance_wcs``, fail: there is no [[bench]] named secprot_dc yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``secprot_leakage``, fail: there is no [[bench]] named secprot_dc yet (open in ``signoff/pending``: The cell and its bench are not built yet.)
- ``spec`` ``instack_vih``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_vil``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_hysteresis``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_stress_lv``, fail: there is no [[bench]] named instack_stress yet (open in ``signoff/pending``: The demonstrator and the device stress bench are not built yet.)
- ``spec`` ``instack_stress_hv``, fail: there is no [[bench]] named instack_stress yet (open in ``signoff/pending``: The demonstrator and the device stress bench are not built yet.)
- ``down33_stress_lv`` has no value at any corner.
- ``down33_stress_hv`` has no value at any corner.
