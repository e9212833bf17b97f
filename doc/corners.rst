Corner runs
===========

This page is written by ``make corners``
(``python3 -m anpitch report signoff/slices_pvt.toml``) from the run of
``signoff run signoff/slices_pvt.toml``. Do not edit it: run ``make corners``
again and commit the new page.

:Sign-off: version 1.6c
:Configuration: ``slices_pvt``
:Commit: 5731818
:Date: 2026-12-20
:Verdict: OPEN

Checks
------

========  ======  ============
check     status  items passed
========  ======  ============
lock      pass    1 of 1
drc       pass    3 of 3
abutment  n/a     no items
lvs       pass    6 of 6
pex       pass    3 of 3
lef       pass    9 of 9
original  pass    3 of 3
routed    n/a     no items
logic     pass    112 of 112
liberty   pass    41 of 41
arcs      pass    54 of 54
spec      open    23 of 51
rebuilt   pass    9 of 9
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
typical           tt       27        1.20     3.30       1.62  1.16  0.44        0.0072         0.0041         4.41797e-07   0.000220378  1.5921     0.0        0.0
slow              ss       125       1.08     3.00       1.53  1.09  0.42        0.0022         0.0054         9.54769e-05   0.00154317   1.4445     0.0        0.0
tt_m40            tt       -40       1.20     3.30       1.6   1.14  0.44        0.0047         0.0019         6.76148e-08   4.1791e-05   1.59601    0.0        0.0
tt_125            tt       125       1.20     3.30       1.63  1.19  0.42        0.0022         0.0038         0.000172339   0.00992356   1.56729    0.0        0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.52  1.05  0.45        0.0028         0.0069         4.52747e-08   8.69775e-06  1.47338    0.0        0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.71  1.23  0.46        0.0018         0.0            4.76008e-08   8.69786e-06  1.51948    0.0        0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       1.52  1.05  0.45        0.0029         0.007          4.53473e-08   1.88822e-05  1.68127    0.0        0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       1.71  1.23  0.46        0.0019         0.0002         4.74781e-08   1.88821e-05  1.73366    0.0        0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       1.76  1.29  0.45        0.0059         0.0031         0.000107423   0.00154317   1.50262    0.0        0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       1.53  1.09  0.42        0.0022         0.0055         9.54769e-05   0.0019012    1.64511    0.0        0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       1.76  1.29  0.45        0.0059         0.003          0.000107423   0.0019012    1.71184    0.0        0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       1.48  1.04  0.42        0.0058         0.0073         5.35285e-07   0.000127445  1.45265    0.0        0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       1.68  1.22  0.44        0.0035         0.0053         1.96703e-06   0.000127445  1.50367    0.0        0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       1.48  1.04  0.42        0.0059         0.0074         5.35292e-07   0.000336375  1.65446    0.0        0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       1.68  1.22  0.44        0.0035         0.0053         1.96703e-06   0.000336375  1.71436    0.0        0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       1.5   1.09  0.39        0.0062         0.0044         0.000401112   0.0462121    1.42406    0.0        0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       1.73  1.29  0.42        0.0008         0.0019         0.000440705   0.0462121    1.48485    0.0        0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       1.5   1.09  0.39        0.0062         0.0044         0.000401112   0.0553314    1.62701    0.0        0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       1.73  1.29  0.42        0.0008         0.0019         0.000440705   0.0553314    1.69536    0.0        0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       1.52  1.08  0.42        0.0012         0.0028         1.06318e-07   4.80623e-05  1.47422    0.0        0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.72  1.26  0.44        0.0008         0.0053         3.95981e-07   4.82261e-05  1.51937    0.0        0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       1.52  1.08  0.42        0.0012         0.0029         1.06242e-07   9.64238e-05  1.67273    0.0        0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       1.72  1.26  0.44        0.0008         0.0054         3.95993e-07   9.66258e-05  1.7287     0.0        0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       1.54  1.12  0.4         0.0032         0.0065         0.000219016   0.0204997    1.43839    0.0        0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       1.77  1.33  0.42        0.0028         0.0023         0.000239683   0.0204997    1.499      0.0        0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       1.54  1.12  0.4         0.0032         0.0066         0.000219016   0.0244864    1.64141    0.0        0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       1.77  1.33  0.42        0.0028         0.0023         0.000239683   0.0244864    1.70669    0.0        0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       1.48  1.02  0.44        0.0067         0.0016         4.42349e-08   3.91278e-05  1.45939    0.0        0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       1.67  1.19  0.46        0.0047         0.0004         4.90957e-08   3.91278e-05  1.50542    0.0        0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       1.48  1.02  0.44        0.0067         0.0017         4.42169e-08   0.000139408  1.66389    0.0        0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       1.67  1.19  0.46        0.0047         0.0005         4.91072e-08   0.000139408  1.7185     0.0        0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       1.49  1.06  0.41        0.0043         0.0035         0.000144131   0.00615465   1.42982    0.0        0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       1.71  1.25  0.44        0.0022         0.0021         0.000163233   0.00615542   1.48782    0.0        0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       1.49  1.06  0.41        0.0043         0.0036         0.000144131   0.00708331   1.63504    0.0        0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       1.71  1.25  0.44        0.0022         0.0022         0.000163233   0.00708426   1.69748    0.0        0.0
================  =======  ========  =======  =========  ====  ====  ==========  =============  =============  ============  ===========  =========  =========  ==============

The columns after VDDIO are the rows ``down33_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in V, except
``static_vddio`` and ``static_vdd`` in uA and ``windows_missed``, which has no
unit.

anp_up12_x1
-----------

================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========
corner            process  temp (C)  VDD (V)  VDDIO (V)  margin_rise  margin_fall  static_vddio  static_vdd   stress_lv  stress_hv
================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========
typical           tt       27        1.20     3.30       0.6973       1.3265       3.55669e-07   7.99507e-05  none       none
slow              ss       125       1.08     3.00       1.4267       2.3546       5.63884e-05   0.000764543  none       none
tt_m40            tt       -40       1.20     3.30       0.5643       1.067        3.29257e-08   2.02658e-05  none       none
tt_125            tt       125       1.20     3.30       0.8569       1.7222       0.000140566   0.00490939   none       none
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.0388       1.5415       1.28917e-08   4.33598e-06  none       none
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.2615       1.5474       1.67549e-08   4.33598e-06  none       none
ss_m40_1v32_3v00  ss       -40       1.32     3.00       0.5645       1.244        1.28941e-08   8.90622e-06  none       none
ss_m40_1v32_3v60  ss       -40       1.32     3.60       0.5628       1.098        1.67564e-08   8.90622e-06  none       none
ss_125_1v08_3v60  ss       125       1.08     3.60       1.7389       2.3158       6.30533e-05   0.000764543  none       none
ss_125_1v32_3v00  ss       125       1.32     3.00       0.8245       1.9967       5.63884e-05   0.000926467  none       none
ss_125_1v32_3v60  ss       125       1.32     3.60       0.84         1.7433       6.30533e-05   0.000926467  none       none
ff_m40_1v08_3v00  ff       -40       1.08     3.00       0.6012       1.0745       3.63478e-07   4.72012e-05  none       none
ff_m40_1v08_3v60  ff       -40       1.08     3.60       0.6857       1.0069       1.31911e-06   4.72012e-05  none       none
ff_m40_1v32_3v00  ff       -40       1.32     3.00       0.404        0.9512       3.6348e-07    9.06519e-05  none       none
ff_m40_1v32_3v60  ff       -40       1.32     3.60       0.3937       0.831        1.31913e-06   9.06519e-05  none       none
ff_125_1v08_3v00  ff       125       1.08     3.00       0.9039       1.745        0.000357597   0.0229946    none       none
ff_125_1v08_3v60  ff       125       1.08     3.60       1.0449       1.6193       0.000403508   0.0229946    none       none
ff_125_1v32_3v00  ff       125       1.32     3.00       0.6062       1.5737       0.000357597   0.0272918    none       none
ff_125_1v32_3v60  ff       125       1.32     3.60       0.6049       1.3611       0.000403508   0.0272918    none       none
sf_m40_1v08_3v00  sf       -40       1.08     3.00       0.9211       1.3266       6.26196e-08   2.39936e-05  none       none
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.1754       1.3815       2.70233e-07   2.39936e-05  none       none
sf_m40_1v32_3v00  sf       -40       1.32     3.00       0.4745       1.0672       6.26234e-08   4.81679e-05  none       none
sf_m40_1v32_3v60  sf       -40       1.32     3.60       0.4809       0.9423       2.70232e-07   4.81679e-05  none       none
sf_125_1v08_3v00  sf       125       1.08     3.00       1.2796       2.0762       0.000162095   0.0102335    none       none
sf_125_1v08_3v60  sf       125       1.08     3.60       1.617        2.1009       0.000179339   0.0102335    none       none
sf_125_1v32_3v00  sf       125       1.32     3.00       0.7115       1.7509       0.000162095   0.0121914    none       none
sf_125_1v32_3v60  sf       125       1.32     3.60       0.7382       1.5308       0.000179339   0.0121914    none       none
fs_m40_1v08_3v00  fs       -40       1.08     3.00       0.6927       1.2508       1.29632e-08   9.4462e-06   none       none
fs_m40_1v08_3v60  fs       -40       1.08     3.60       0.7694       1.1605       1.87991e-08   9.4462e-06   none       none
fs_m40_1v32_3v00  fs       -40       1.32     3.00       0.4796       1.1011       1.29656e-08   1.81645e-05  none       none
fs_m40_1v32_3v60  fs       -40       1.32     3.60       0.4623       0.9601       1.88073e-08   1.81645e-05  none       none
fs_125_1v08_3v00  fs       125       1.08     3.00       1.0229       1.9831       0.000138777   0.00306625   none       none
fs_125_1v08_3v60  fs       125       1.08     3.60       1.1582       1.8233       0.000159136   0.00306625   none       none
fs_125_1v32_3v00  fs       125       1.32     3.00       0.7028       1.7854       0.000138777   0.00352872   none       none
fs_125_1v32_3v60  fs       125       1.32     3.60       0.6924       1.5408       0.000159136   0.00352872   none       none
================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========

The columns after VDDIO are the rows ``up12_*``, with the values that sign-off
printed in ``spec/values.csv``. Values are in ns, except ``static_vddio`` and
``static_vdd`` in uA and ``stress_lv`` and ``stress_hv`` in V.

``up12_contention_rise`` is run at the points of its ``at`` key, which replace
the corner's own temperature and supplies, one column a point, with values in
ns:

================  =======  ===========================  ===========================
corner            process  temp=-40 vdd=1.08 vddio=3.6  temp=125 vdd=1.08 vddio=3.6
================  =======  ===========================  ===========================
typical           tt       0.9191                       1.343
slow              ss       1.2615                       1.7389
tt_m40            tt       0.9191                       1.343
tt_125            tt       0.9191                       1.343
ss_m40_1v08_3v00  ss       1.2615                       1.7389
ss_m40_1v08_3v60  ss       1.2615                       1.7389
ss_m40_1v32_3v00  ss       1.2615                       1.7389
ss_m40_1v32_3v60  ss       1.2615                       1.7389
ss_125_1v08_3v60  ss       1.2615                       1.7389
ss_125_1v32_3v00  ss       1.2615                       1.7389
ss_125_1v32_3v60  ss       1.2615                       1.7389
ff_m40_1v08_3v00  ff       0.6857                       1.0449
ff_m40_1v08_3v60  ff       0.6857                       1.0449
ff_m40_1v32_3v00  ff       0.6857                       1.0449
ff_m40_1v32_3v60  ff       0.6857                       1.0449
ff_125_1v08_3v00  ff       0.6857                       1.0449
ff_125_1v08_3v60  ff       0.6857                       1.0449
ff_125_1v32_3v00  ff       0.6857                       1.0449
ff_125_1v32_3v60  ff       0.6857                       1.0449
sf_m40_1v08_3v00  sf       1.1754                       1.617
sf_m40_1v08_3v60  sf       1.1754                       1.617
sf_m40_1v32_3v00  sf       1.1754                       1.617
sf_m40_1v32_3v60  sf       1.1754                       1.617
sf_125_1v08_3v00  sf       1.1754                       1.617
sf_125_1v08_3v60  sf       1.1754                       1.617
sf_125_1v32_3v00  sf       1.1754                       1.617
sf_125_1v32_3v60  sf       1.1754                       1.617
fs_m40_1v08_3v00  fs       0.7694                       1.1582
fs_m40_1v08_3v60  fs       0.7694                       1.1582
fs_m40_1v32_3v00  fs       0.7694                       1.1582
fs_m40_1v32_3v60  fs       0.7694                       1.1582
fs_125_1v08_3v00  fs       0.7694                       1.1582
fs_125_1v08_3v60  fs       0.7694                       1.1582
fs_125_1v32_3v00  fs       0.7694                       1.1582
fs_125_1v32_3v60  fs       0.7694                       1.1582
================  =======  ===========================  ===========================

``up12_contention_fall`` is run at the points of its ``at`` key, which replace
the corner's own temperature and supplies, one column a point, with values in
ns:

================  =======  ===========================  ===========================
corner            process  temp=-40 vdd=1.08 vddio=3.6  temp=125 vdd=1.08 vddio=3.6
================  =======  ===========================  ===========================
typical           tt       1.2286                       1.9198
slow              ss       1.5474                       2.3158
tt_m40            tt       1.2286                       1.9198
tt_125            tt       1.2286                       1.9198
ss_m40_1v08_3v00  ss       1.5474                       2.3158
ss_m40_1v08_3v60  ss       1.5474                       2.3158
ss_m40_1v32_3v00  ss       1.5474                       2.3158
ss_m40_1v32_3v60  ss       1.5474                       2.3158
ss_125_1v08_3v60  ss       1.5474                       2.3158
ss_125_1v32_3v00  ss       1.5474                       2.3158
ss_125_1v32_3v60  ss       1.5474                       2.3158
ff_m40_1v08_3v00  ff       1.0069                       1.6193
ff_m40_1v08_3v60  ff       1.0069                       1.6193
ff_m40_1v32_3v00  ff       1.0069                       1.6193
ff_m40_1v32_3v60  ff       1.0069                       1.6193
ff_125_1v08_3v00  ff       1.0069                       1.6193
ff_125_1v08_3v60  ff       1.0069                       1.6193
ff_125_1v32_3v00  ff       1.0069                       1.6193
ff_125_1v32_3v60  ff       1.0069                       1.6193
sf_m40_1v08_3v00  sf       1.3815                       2.1009
sf_m40_1v08_3v60  sf       1.3815                       2.1009
sf_m40_1v32_3v00  sf       1.3815                       2.1009
sf_m40_1v32_3v60  sf       1.3815                       2.1009
sf_125_1v08_3v00  sf       1.3815                       2.1009
sf_125_1v08_3v60  sf       1.3815                       2.1009
sf_125_1v32_3v00  sf       1.3815                       2.1009
sf_125_1v32_3v60  sf       1.3815                       2.1009
fs_m40_1v08_3v00  fs       1.1605                       1.8233
fs_m40_1v08_3v60  fs       1.1605                       1.8233
fs_m40_1v32_3v00  fs       1.1605                       1.8233
fs_m40_1v32_3v60  fs       1.1605                       1.8233
fs_125_1v08_3v00  fs       1.1605                       1.8233
fs_125_1v08_3v60  fs       1.1605                       1.8233
fs_125_1v32_3v00  fs       1.1605                       1.8233
fs_125_1v32_3v60  fs       1.1605                       1.8233
================  =======  ===========================  ===========================

Cells without values
--------------------

No row of these cells has a value at any corner of the run.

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

- ``spec`` ``down33_stress_lv``, fail: 1.73366 V (at most 1.65) at ss_m40_1v32_3v60; 35 values from 1.4241 to 1.7337, 12 outside (open in ``signoff/pending``: Missed at 12 of the 16 corners at VDD 1.32 V, up to 1.734 V at ss, -40 C, VDDIO 3.6 V. When B falls, the gate-drain capacitance of XMP5 pulls C to about -0.4 V for a fraction of a ns, and XMP6 sees VDD plus that from gate to source. The held figure is VDD at every corner.)
- ``spec`` ``up12_stress_lv``, error: 11 of 35 runs gave no value: at tt_m40, the command of bench up12_stress exited with 1: anpitch: error: the hold at 0.72 V has not settled by 2800 us; see build/signoff/slices_pvt/spec/up12_stress/tt_m40/command.log (open in ``signoff/pending``: No figure at the 11 corners at -40 C where the stress bench fails because n2 has not settled (see up12_stress_hv). At the other 24 corners lv_max_v is VDD, at most 1.32 V.)
- ``spec`` ``up12_stress_hv``, error: 11 of 35 runs gave no value: at tt_m40, the command of bench up12_stress exited with 1: anpitch: error: the hold at 0.72 V has not settled by 2800 us; see build/signoff/slices_pvt/spec/up12_stress/tt_m40/command.log (open in ``signoff/pending``: Missed at 13 of the 17 corners at -40 C. Between the fall of in_b and the flip of the latch, n2 is driven by neither XMN3 nor XMP3, the falling in_b couples it below ground, and leakage at -40 C does not bring it back within a hold. At ss, VDD 1.08 V the bench prints 0.205 V (VDDIO 3.0 V) and 0.207 V (3.6 V), with n2 at -0.2 V; at 11 corners n2 is still moving at the end of the 0.4 ms hold and the bench fails without a figure. Only ff and fs at VDD 1.32 V pass.)
- ``spec`` ``up12dd_margin_rise``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_margin_fall``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_contention_rise``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_contention_fall``, fail: there is no [[bench]] named up12dd_margin yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_static_vddio``, fail: there is no [[bench]] named up12dd_static yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_static_vdd``, fail: there is no [[bench]] named up12dd_static yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_stress_lv``, fail: there is no [[bench]] named up12dd_stress yet (open in ``signoff/pending``: The cell is not built yet.)
- ``spec`` ``up12dd_stress_hv``, fail: there is no [[bench]] named up12dd_stress yet (open in ``signoff/pending``: The cell is not built yet.)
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
- ``spec`` ``instack_stress_lv``, fail: there is no [[bench]] named instack_stress yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_stress_hv``, fail: there is no [[bench]] named instack_stress yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``up12_stress_lv`` has no value at any corner.
- ``up12_stress_hv`` has no value at any corner.
