Corner runs
===========

This page is written by ``make corners``
(``python3 -m anpitch report signoff/slices_pvt.toml``) from the run of
``signoff run signoff/slices_pvt.toml``. Do not edit it: run ``make corners``
again and commit the new page.

:Sign-off: version 1.6c
:Configuration: ``slices_pvt``
:Commit: c98b7ff
:Date: 2026-12-21
:Verdict: OPEN

Checks
------

========  ======  ============
check     status  items passed
========  ======  ============
lock      pass    1 of 1
drc       pass    10 of 10
abutment  n/a     no items
lvs       pass    20 of 20
pex       pass    10 of 10
lef       pass    30 of 30
original  pass    10 of 10
routed    n/a     no items
logic     pass    263 of 263
liberty   pass    85 of 85
arcs      pass    138 of 138
spec      open    59 of 66
rebuilt   pass    16 of 16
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
typical           tt       27        1.20     3.30       1.62  1.16  0.44        0.0071         0.0039         4.41748e-07   0.000440746  1.42835    0.0        0.0
slow              ss       125       1.08     3.00       1.53  1.09  0.42        0.002          0.0052         9.54768e-05   0.003084     1.29346    0.0        0.0
tt_m40            tt       -40       1.20     3.30       1.6   1.14  0.44        0.0046         0.0018         6.89495e-08   8.35807e-05  1.43036    0.0        0.0
tt_125            tt       125       1.20     3.30       1.63  1.19  0.42        0.0021         0.0037         0.000172339   0.0198403    1.42011    0.0        0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.52  1.05  0.45        0.0027         0.0067         4.66408e-08   1.73761e-05  1.3009     0.0        0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.71  1.23  0.46        0.0017         0.0002         4.89058e-08   1.73762e-05  1.33164    0.0        0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       1.52  1.05  0.45        0.0028         0.0069         4.67137e-08   3.77628e-05  1.52659    0.0        0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       1.71  1.23  0.46        0.0017         0.0            4.87821e-08   3.77628e-05  1.55999    0.0        0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       1.76  1.29  0.45        0.0058         0.0033         0.000107423   0.003084     1.3306     0.0        0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       1.53  1.09  0.42        0.002          0.0053         9.54769e-05   0.00379993   1.51254    0.0        0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       1.76  1.29  0.45        0.0058         0.0032         0.000107423   0.00379993   1.553      0.0        0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       1.48  1.04  0.42        0.0058         0.0072         5.35274e-07   0.000254889  1.29654    0.0        0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       1.68  1.22  0.44        0.0034         0.0052         1.96702e-06   0.000254889  1.33253    0.0        0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       1.48  1.04  0.42        0.0058         0.0073         5.35287e-07   0.00067275   1.51989    0.0        0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       1.68  1.22  0.44        0.0034         0.0052         1.96703e-06   0.00067275   1.55649    0.0        0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       1.5   1.09  0.39        0.006          0.0042         0.000401112   0.0924049    1.28594    0.0        0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       1.73  1.29  0.42        0.0007         0.0017         0.000440705   0.0924049    1.32611    0.0        0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       1.5   1.09  0.39        0.006          0.0043         0.000401112   0.110644     1.50408    0.0        0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       1.73  1.29  0.42        0.0007         0.0018         0.000440705   0.110644     1.54867    0.0        0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       1.52  1.08  0.42        0.0011         0.0026         1.07673e-07   9.60557e-05  1.30092    0.0        0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.72  1.26  0.44        0.0009         0.0052         3.96008e-07   9.62195e-05  1.33508    0.0        0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       1.52  1.08  0.42        0.0011         0.0027         1.07601e-07   0.000192766  1.52587    0.0        0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       1.72  1.26  0.44        0.0009         0.0053         3.96011e-07   0.000192968  1.56011    0.0        0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       1.54  1.12  0.4         0.003          0.0064         0.000219016   0.0409956    1.2912     0.0        0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       1.77  1.33  0.42        0.0029         0.0025         0.000239683   0.0409956    1.33197    0.0        0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       1.54  1.12  0.4         0.003          0.0064         0.000219016   0.0489688    1.50916    0.0        0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       1.77  1.33  0.42        0.0029         0.0024         0.000239683   0.0489688    1.55325    0.0        0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       1.48  1.02  0.44        0.0066         0.0015         4.55803e-08   7.82551e-05  1.29837    0.0        0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       1.67  1.19  0.46        0.0046         0.0003         5.04485e-08   7.82551e-05  1.32848    0.0        0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       1.48  1.02  0.44        0.0066         0.0016         4.55468e-08   0.000278815  1.52381    0.0        0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       1.67  1.19  0.46        0.0046         0.0004         5.0489e-08    0.000278815  1.55695    0.0        0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       1.49  1.06  0.41        0.0041         0.0033         0.000144131   0.0122869    1.28689    0.0        0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       1.71  1.25  0.44        0.0024         0.002          0.000163233   0.0122876    1.32571    0.0        0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       1.49  1.06  0.41        0.0041         0.0034         0.000144131   0.0141405    1.50714    0.0        0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       1.71  1.25  0.44        0.0024         0.002          0.000163233   0.0141414    1.54864    0.0        0.0
================  =======  ========  =======  =========  ====  ====  ==========  =============  =============  ============  ===========  =========  =========  ==============

The columns after VDDIO are the rows ``down33_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in V, except
``static_vddio`` and ``static_vdd`` in uA and ``windows_missed``, which has no
unit.

anp_up12_x1
-----------

================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========  ============  ===========  =========
corner            process  temp (C)  VDD (V)  VDDIO (V)  margin_rise  margin_fall  static_vddio  static_vdd   stress_lv  stress_hv  vddoff_vddio  vddoff_y     vddoff_hv
================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========  ============  ===========  =========
typical           tt       27        1.20     3.30       0.7237       1.471        3.66021e-07   0.000146058  1.20002    0.0        3.65938e-07   1.28003e-10  0.0
slow              ss       125       1.08     3.00       1.4704       2.6892       5.78809e-05   0.00149117   1.08003    0.0        5.78809e-05   3.5176e-08   0.0
tt_m40            tt       -40       1.20     3.30       0.5831       1.1743       3.64815e-08   4.08539e-05  1.20002    0.0        3.6385e-08    8.91971e-12  0.0
tt_125            tt       125       1.20     3.30       0.8979       1.9196       0.000145894   0.00933924   1.20002    0.0        0.000145894   6.32183e-08  0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.0395       1.7691       1.61556e-08   8.85894e-06  1.08002    0.0        1.65551e-08   3.6667e-12   0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.3005       1.9957       2.11333e-08   8.85894e-06  1.08003    0.0        2.1066e-08    4.16667e-12  0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       0.5741       1.3407       1.61554e-08   1.80831e-05  1.32002    0.0        1.65525e-08   3.6667e-12   0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       0.5808       1.1989       2.11456e-08   1.80831e-05  1.32002    0.0        2.10672e-08   4.16667e-12  0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       1.843        2.8656       6.48705e-05   0.00149117   1.08003    0.0        6.48704e-05   2.85253e-08  0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       0.8492       2.1763       5.78809e-05   0.00181004   1.32002    0.0        5.78809e-05   3.5176e-08   0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       0.8779       1.929        6.48705e-05   0.00181004   1.32002    0.0        6.48704e-05   2.85253e-08  0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       0.6184       1.1943       3.66593e-07   9.17934e-05  1.08001    0.0        3.66506e-07   1.45056e-10  0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       0.7114       1.183        1.32296e-06   9.17934e-05  1.08001    0.0        1.32284e-06   4.1411e-10   0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       0.4106       1.0282       3.666e-07     0.000178686  1.32001    0.0        3.66504e-07   1.45056e-10  0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       0.4064       0.9062       1.32295e-06   0.000178686  1.32001    0.0        1.32285e-06   4.1411e-10   0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       0.9471       1.9603       0.000374338   0.0428057    1.08001    0.0        0.000374338   1.67184e-07  0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       1.1085       1.9101       0.000423794   0.0428057    1.08001    0.0        0.000423794   1.34935e-07  0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       0.624        1.7265       0.000374338   0.0509431    1.32001    0.0        0.000374338   1.67184e-07  0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       0.6333       1.5093       0.000423794   0.0509431    1.32001    0.0        0.000423794   1.34935e-07  0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       0.9083       1.5224       6.58204e-08   4.93674e-05  1.08002    0.0        6.56686e-08   2.45565e-11  0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.2071       1.7773       2.74397e-07   4.93674e-05  1.08004    0.0        2.74255e-07   9.28497e-11  0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       0.4856       1.1563       6.58172e-08   9.85841e-05  1.32001    0.0        6.56648e-08   2.45565e-11  0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       0.4987       1.036        2.74397e-07   9.85841e-05  1.32001    0.0        2.74258e-07   9.28497e-11  0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       1.3128       2.3813       0.000164774   0.0192234    1.08002    0.0        0.000164774   1.15686e-07  0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       1.7247       2.6071       0.000182587   0.0192234    1.08002    0.0        0.000182587   9.38161e-08  0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       0.7375       1.9189       0.000164774   0.0229604    1.32002    0.0        0.000164774   1.15686e-07  0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       0.7756       1.7058       0.000182587   0.0229604    1.32002    0.0        0.000182587   9.38161e-08  0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       0.712        1.3822       1.60893e-08   1.75393e-05  1.08002    0.0        1.59892e-08   2.99997e-12  0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       0.7994       1.3607       2.26291e-08   1.75393e-05  1.08002    0.0        2.269e-08     3.05558e-12  0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       0.4838       1.1833       1.60888e-08   3.44586e-05  1.32002    0.0        1.59918e-08   2.99997e-12  0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       0.4734       1.0402       2.26289e-08   3.44586e-05  1.32002    0.0        2.26852e-08   3.05558e-12  0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       1.0687       2.2125       0.000147785   0.00344433   1.08002    0.0        0.000147785   4.53645e-08  0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       1.2246       2.139        0.000170044   0.00344433   1.08002    0.0        0.000170044   3.66272e-08  0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       0.7185       1.9474       0.000147785   0.00415401   1.32002    0.0        0.000147785   4.53645e-08  0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       0.7194       1.6972       0.000170044   0.00415401   1.32002    0.0        0.000170044   3.66272e-08  0.0
================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========  ============  ===========  =========

The columns after VDDIO are the rows ``up12_*``, with the values that sign-off
printed in ``spec/values.csv``. Values are in uA, except ``margin_rise`` and
``margin_fall`` in ns, ``stress_lv``, ``stress_hv`` and ``vddoff_hv`` in V and
``vddoff_y``, which has no unit.

``up12_contention_rise`` is run at the points of its ``at`` key, which replace
the corner's own temperature and supplies, one column a point, with values in
ns:

================  =======  ===========================  ===========================
corner            process  temp=-40 vdd=1.08 vddio=3.6  temp=125 vdd=1.08 vddio=3.6
================  =======  ===========================  ===========================
typical           tt       0.9426                       1.4176
slow              ss       1.3005                       1.843
tt_m40            tt       0.9426                       1.4176
tt_125            tt       0.9426                       1.4176
ss_m40_1v08_3v00  ss       1.3005                       1.843
ss_m40_1v08_3v60  ss       1.3005                       1.843
ss_m40_1v32_3v00  ss       1.3005                       1.843
ss_m40_1v32_3v60  ss       1.3005                       1.843
ss_125_1v08_3v60  ss       1.3005                       1.843
ss_125_1v32_3v00  ss       1.3005                       1.843
ss_125_1v32_3v60  ss       1.3005                       1.843
ff_m40_1v08_3v00  ff       0.7114                       1.1085
ff_m40_1v08_3v60  ff       0.7114                       1.1085
ff_m40_1v32_3v00  ff       0.7114                       1.1085
ff_m40_1v32_3v60  ff       0.7114                       1.1085
ff_125_1v08_3v00  ff       0.7114                       1.1085
ff_125_1v08_3v60  ff       0.7114                       1.1085
ff_125_1v32_3v00  ff       0.7114                       1.1085
ff_125_1v32_3v60  ff       0.7114                       1.1085
sf_m40_1v08_3v00  sf       1.2071                       1.7247
sf_m40_1v08_3v60  sf       1.2071                       1.7247
sf_m40_1v32_3v00  sf       1.2071                       1.7247
sf_m40_1v32_3v60  sf       1.2071                       1.7247
sf_125_1v08_3v00  sf       1.2071                       1.7247
sf_125_1v08_3v60  sf       1.2071                       1.7247
sf_125_1v32_3v00  sf       1.2071                       1.7247
sf_125_1v32_3v60  sf       1.2071                       1.7247
fs_m40_1v08_3v00  fs       0.7994                       1.2246
fs_m40_1v08_3v60  fs       0.7994                       1.2246
fs_m40_1v32_3v00  fs       0.7994                       1.2246
fs_m40_1v32_3v60  fs       0.7994                       1.2246
fs_125_1v08_3v00  fs       0.7994                       1.2246
fs_125_1v08_3v60  fs       0.7994                       1.2246
fs_125_1v32_3v00  fs       0.7994                       1.2246
fs_125_1v32_3v60  fs       0.7994                       1.2246
================  =======  ===========================  ===========================

``up12_contention_fall`` is run at the points of its ``at`` key, which replace
the corner's own temperature and supplies, one column a point, with values in
ns:

================  =======  ===========================  ===========================
corner            process  temp=-40 vdd=1.08 vddio=3.6  temp=125 vdd=1.08 vddio=3.6
================  =======  ===========================  ===========================
typical           tt       1.4954                       2.3091
slow              ss       1.9957                       2.8656
tt_m40            tt       1.4954                       2.3091
tt_125            tt       1.4954                       2.3091
ss_m40_1v08_3v00  ss       1.9957                       2.8656
ss_m40_1v08_3v60  ss       1.9957                       2.8656
ss_m40_1v32_3v00  ss       1.9957                       2.8656
ss_m40_1v32_3v60  ss       1.9957                       2.8656
ss_125_1v08_3v60  ss       1.9957                       2.8656
ss_125_1v32_3v00  ss       1.9957                       2.8656
ss_125_1v32_3v60  ss       1.9957                       2.8656
ff_m40_1v08_3v00  ff       1.183                        1.9101
ff_m40_1v08_3v60  ff       1.183                        1.9101
ff_m40_1v32_3v00  ff       1.183                        1.9101
ff_m40_1v32_3v60  ff       1.183                        1.9101
ff_125_1v08_3v00  ff       1.183                        1.9101
ff_125_1v08_3v60  ff       1.183                        1.9101
ff_125_1v32_3v00  ff       1.183                        1.9101
ff_125_1v32_3v60  ff       1.183                        1.9101
sf_m40_1v08_3v00  sf       1.7773                       2.6071
sf_m40_1v08_3v60  sf       1.7773                       2.6071
sf_m40_1v32_3v00  sf       1.7773                       2.6071
sf_m40_1v32_3v60  sf       1.7773                       2.6071
sf_125_1v08_3v00  sf       1.7773                       2.6071
sf_125_1v08_3v60  sf       1.7773                       2.6071
sf_125_1v32_3v00  sf       1.7773                       2.6071
sf_125_1v32_3v60  sf       1.7773                       2.6071
fs_m40_1v08_3v00  fs       1.3607                       2.139
fs_m40_1v08_3v60  fs       1.3607                       2.139
fs_m40_1v32_3v00  fs       1.3607                       2.139
fs_m40_1v32_3v60  fs       1.3607                       2.139
fs_125_1v08_3v00  fs       1.3607                       2.139
fs_125_1v08_3v60  fs       1.3607                       2.139
fs_125_1v32_3v00  fs       1.3607                       2.139
fs_125_1v32_3v60  fs       1.3607                       2.139
================  =======  ===========================  ===========================

anp_up12dd_x1
-------------

================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========  ============  ===========  =========
corner            process  temp (C)  VDD (V)  VDDIO (V)  margin_rise  margin_fall  static_vddio  static_vdd   stress_lv  stress_hv  vddoff_vddio  vddoff_y     vddoff_hv
================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========  ============  ===========  =========
typical           tt       27        1.20     3.30       0.9546       1.4519       3.60473e-07   0.000262477  1.20038    0.0        3.72514e-07   1.28003e-10  0.0
slow              ss       125       1.08     3.00       1.7688       2.5302       5.64637e-05   0.00169338   1.08051    0.0        5.87245e-05   3.5176e-08   0.0
tt_m40            tt       -40       1.20     3.30       0.8105       1.1834       3.53658e-08   6.35792e-05  1.20042    0.0        3.64571e-08   8.91967e-12  0.0
tt_125            tt       125       1.20     3.30       1.1405       1.881        0.000140649   0.0110684    1.20037    0.0        0.000148094   6.32183e-08  0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       1.3675       1.7144       1.51852e-08   1.15532e-05  1.08125    0.0        1.65574e-08   3.6667e-12   0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       1.5356       1.7572       2.02887e-08   1.15526e-05  1.08125    0.0        2.16206e-08   4.16667e-12  0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       0.799        1.385        1.49518e-08   2.79267e-05  1.32067    0.0        1.65583e-08   3.6667e-12   0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       0.8145       1.2194       2.00376e-08   2.79261e-05  1.32058    0.0        2.16156e-08   4.16667e-12  0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       1.9468       2.4531       6.31666e-05   0.00169338   1.08051    0.0        6.58609e-05   2.85253e-08  0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       1.1201       2.2012       5.64634e-05   0.00207636   1.32042    0.0        5.87245e-05   3.5176e-08   0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       1.148        1.9139       6.31663e-05   0.00207636   1.32041    0.0        6.58609e-05   2.85253e-08  0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       0.8362       1.1846       3.65501e-07   0.000173931  1.08034    0.0        3.66615e-07   1.45056e-10  0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       0.8991       1.1384       1.32181e-06   0.00017393   1.08037    0.0        1.32297e-06   4.1411e-10   0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       0.5597       1.0705       3.65255e-07   0.00037185   1.32029    0.0        3.66608e-07   1.45056e-10  0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       0.5605       0.927        1.32158e-06   0.00037185   1.32028    0.0        1.32295e-06   4.1411e-10   0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       1.1642       1.8966       0.000357743   0.0493366    1.08032    0.0        0.000379225   1.67184e-07  0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       1.2478       1.763        0.00040369    0.0493366    1.08032    0.0        0.000429423   1.34935e-07  0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       0.8062       1.7604       0.000357741   0.0588428    1.32031    0.0        0.000379225   1.67184e-07  0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       0.8145       1.5089       0.000403688   0.0588428    1.32031    0.0        0.000429423   1.34935e-07  0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       1.1179       1.4412       6.47382e-08   6.61435e-05  1.08055    0.0        6.57694e-08   2.45565e-11  0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       1.2443       1.4461       2.73524e-07   6.61429e-05  1.08055    0.0        2.74453e-07   9.28497e-11  0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       0.6667       1.1999       6.44902e-08   0.000133237  1.32033    0.0        6.57684e-08   2.45565e-11  0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       0.6791       1.0535       2.73287e-07   0.000133237  1.32033    0.0        2.74476e-07   9.28497e-11  0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       1.5002       2.2225       0.000162172   0.0198824    1.08039    0.0        0.000166105   1.15686e-07  0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       1.6473       2.1352       0.00017945    0.0198824    1.08039    0.0        0.000184145   9.38161e-08  0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       0.9545       1.9483       0.000162171   0.0238493    1.32036    0.0        0.000166105   1.15686e-07  0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       0.9799       1.6917       0.000179449   0.0238493    1.32035    0.0        0.000184145   9.38161e-08  0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       1.0169       1.3919       1.49923e-08   3.75536e-05  1.08055    0.0        1.61261e-08   2.99997e-12  0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       1.0991       1.3646       2.15471e-08   3.75531e-05  1.08055    0.0        2.27878e-08   3.05558e-12  0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       0.6687       1.2246       1.4746e-08    0.000105     1.32038    0.0        1.61603e-08   2.99997e-12  0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       0.6689       1.0619       2.13178e-08   0.000104999  1.32038    0.0        2.27737e-08   3.05558e-12  0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       1.3682       2.1423       0.000138841   0.00657992   1.0804     0.0        0.000150929   4.53645e-08  0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       1.4678       2.0087       0.000159225   0.00657992   1.0804     0.0        0.000173676   3.66273e-08  0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       0.9431       1.9726       0.000138841   0.0079038    1.32037    0.0        0.000150929   4.53645e-08  0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       0.95         1.6912       0.000159224   0.0079038    1.32037    0.0        0.000173676   3.66273e-08  0.0
================  =======  ========  =======  =========  ===========  ===========  ============  ===========  =========  =========  ============  ===========  =========

The columns after VDDIO are the rows ``up12dd_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in uA, except
``margin_rise`` and ``margin_fall`` in ns, ``stress_lv``, ``stress_hv`` and
``vddoff_hv`` in V and ``vddoff_y``, which has no unit.

``up12dd_contention_rise`` is run at the points of its ``at`` key, which
replace the corner's own temperature and supplies, one column a point, with
values in ns:

================  =======  ===========================  ===========================
corner            process  temp=-40 vdd=1.08 vddio=3.6  temp=125 vdd=1.08 vddio=3.6
================  =======  ===========================  ===========================
typical           tt       1.1603                       1.5464
slow              ss       1.5356                       1.9468
tt_m40            tt       1.1603                       1.5464
tt_125            tt       1.1603                       1.5464
ss_m40_1v08_3v00  ss       1.5356                       1.9468
ss_m40_1v08_3v60  ss       1.5356                       1.9468
ss_m40_1v32_3v00  ss       1.5356                       1.9468
ss_m40_1v32_3v60  ss       1.5356                       1.9468
ss_125_1v08_3v60  ss       1.5356                       1.9468
ss_125_1v32_3v00  ss       1.5356                       1.9468
ss_125_1v32_3v60  ss       1.5356                       1.9468
ff_m40_1v08_3v00  ff       0.8991                       1.2478
ff_m40_1v08_3v60  ff       0.8991                       1.2478
ff_m40_1v32_3v00  ff       0.8991                       1.2478
ff_m40_1v32_3v60  ff       0.8991                       1.2478
ff_125_1v08_3v00  ff       0.8991                       1.2478
ff_125_1v08_3v60  ff       0.8991                       1.2478
ff_125_1v32_3v00  ff       0.8991                       1.2478
ff_125_1v32_3v60  ff       0.8991                       1.2478
sf_m40_1v08_3v00  sf       1.2443                       1.6473
sf_m40_1v08_3v60  sf       1.2443                       1.6473
sf_m40_1v32_3v00  sf       1.2443                       1.6473
sf_m40_1v32_3v60  sf       1.2443                       1.6473
sf_125_1v08_3v00  sf       1.2443                       1.6473
sf_125_1v08_3v60  sf       1.2443                       1.6473
sf_125_1v32_3v00  sf       1.2443                       1.6473
sf_125_1v32_3v60  sf       1.2443                       1.6473
fs_m40_1v08_3v00  fs       1.0991                       1.4678
fs_m40_1v08_3v60  fs       1.0991                       1.4678
fs_m40_1v32_3v00  fs       1.0991                       1.4678
fs_m40_1v32_3v60  fs       1.0991                       1.4678
fs_125_1v08_3v00  fs       1.0991                       1.4678
fs_125_1v08_3v60  fs       1.0991                       1.4678
fs_125_1v32_3v00  fs       1.0991                       1.4678
fs_125_1v32_3v60  fs       1.0991                       1.4678
================  =======  ===========================  ===========================

``up12dd_contention_fall`` is run at the points of its ``at`` key, which
replace the corner's own temperature and supplies, one column a point, with
values in ns:

================  =======  ===========================  ===========================
corner            process  temp=-40 vdd=1.08 vddio=3.6  temp=125 vdd=1.08 vddio=3.6
================  =======  ===========================  ===========================
typical           tt       1.3938                       2.0606
slow              ss       1.7572                       2.4531
tt_m40            tt       1.3938                       2.0606
tt_125            tt       1.3938                       2.0606
ss_m40_1v08_3v00  ss       1.7572                       2.4531
ss_m40_1v08_3v60  ss       1.7572                       2.4531
ss_m40_1v32_3v00  ss       1.7572                       2.4531
ss_m40_1v32_3v60  ss       1.7572                       2.4531
ss_125_1v08_3v60  ss       1.7572                       2.4531
ss_125_1v32_3v00  ss       1.7572                       2.4531
ss_125_1v32_3v60  ss       1.7572                       2.4531
ff_m40_1v08_3v00  ff       1.1384                       1.763
ff_m40_1v08_3v60  ff       1.1384                       1.763
ff_m40_1v32_3v00  ff       1.1384                       1.763
ff_m40_1v32_3v60  ff       1.1384                       1.763
ff_125_1v08_3v00  ff       1.1384                       1.763
ff_125_1v08_3v60  ff       1.1384                       1.763
ff_125_1v32_3v00  ff       1.1384                       1.763
ff_125_1v32_3v60  ff       1.1384                       1.763
sf_m40_1v08_3v00  sf       1.4461                       2.1352
sf_m40_1v08_3v60  sf       1.4461                       2.1352
sf_m40_1v32_3v00  sf       1.4461                       2.1352
sf_m40_1v32_3v60  sf       1.4461                       2.1352
sf_125_1v08_3v00  sf       1.4461                       2.1352
sf_125_1v08_3v60  sf       1.4461                       2.1352
sf_125_1v32_3v00  sf       1.4461                       2.1352
sf_125_1v32_3v60  sf       1.4461                       2.1352
fs_m40_1v08_3v00  fs       1.3646                       2.0087
fs_m40_1v08_3v60  fs       1.3646                       2.0087
fs_m40_1v32_3v00  fs       1.3646                       2.0087
fs_m40_1v32_3v60  fs       1.3646                       2.0087
fs_125_1v08_3v00  fs       1.3646                       2.0087
fs_125_1v08_3v60  fs       1.3646                       2.0087
fs_125_1v32_3v00  fs       1.3646                       2.0087
fs_125_1v32_3v60  fs       1.3646                       2.0087
================  =======  ===========================  ===========================

anp_iso12_x1
------------

================  =======  ========  =======  =========  ===========  ===========
corner            process  temp (C)  VDD (V)  VDDIO (V)  y            vdd
================  =======  ========  =======  =========  ===========  ===========
typical           tt       27        1.20     3.30       4.21005e-08  8.33676e-05
slow              ss       125       1.08     3.00       7.99833e-07  0.00115233
tt_m40            tt       -40       1.20     3.30       5.52496e-09  1.65971e-06
tt_125            tt       125       1.20     3.30       2.70761e-06  0.00549358
ss_m40_1v08_3v00  ss       -40       1.08     3.00       9.58477e-10  3.61735e-08
ss_m40_1v08_3v60  ss       -40       1.08     3.60       9.58477e-10  3.61735e-08
ss_m40_1v32_3v00  ss       -40       1.32     3.00       1.9449e-09   6.91417e-08
ss_m40_1v32_3v60  ss       -40       1.32     3.60       1.9449e-09   6.91417e-08
ss_125_1v08_3v60  ss       125       1.08     3.60       7.99833e-07  0.00115233
ss_125_1v32_3v00  ss       125       1.32     3.00       5.74914e-07  0.00137888
ss_125_1v32_3v60  ss       125       1.32     3.60       5.74914e-07  0.00137888
ff_m40_1v08_3v00  ff       -40       1.08     3.00       2.53708e-08  2.79988e-05
ff_m40_1v08_3v60  ff       -40       1.08     3.60       2.53708e-08  2.79988e-05
ff_m40_1v32_3v00  ff       -40       1.32     3.00       3.66493e-08  3.49691e-05
ff_m40_1v32_3v60  ff       -40       1.32     3.60       3.66493e-08  3.49691e-05
ff_125_1v08_3v00  ff       125       1.08     3.00       1.52266e-05  0.0251818
ff_125_1v08_3v60  ff       125       1.08     3.60       1.52266e-05  0.0251818
ff_125_1v32_3v00  ff       125       1.32     3.00       1.15978e-05  0.0291657
ff_125_1v32_3v60  ff       125       1.32     3.60       1.15978e-05  0.0291657
sf_m40_1v08_3v00  sf       -40       1.08     3.00       5.58461e-09  6.70536e-06
sf_m40_1v08_3v60  sf       -40       1.08     3.60       5.58461e-09  6.70536e-06
sf_m40_1v32_3v00  sf       -40       1.32     3.00       6.43042e-09  8.44213e-06
sf_m40_1v32_3v60  sf       -40       1.32     3.60       6.43042e-09  8.44213e-06
sf_125_1v08_3v00  sf       125       1.08     3.00       7.45516e-06  0.0112597
sf_125_1v08_3v60  sf       125       1.08     3.60       7.45516e-06  0.0112597
sf_125_1v32_3v00  sf       125       1.32     3.00       5.29624e-06  0.0130993
sf_125_1v32_3v60  sf       125       1.32     3.60       5.29624e-06  0.0130993
fs_m40_1v08_3v00  fs       -40       1.08     3.00       6.43233e-09  2.43694e-07
fs_m40_1v08_3v60  fs       -40       1.08     3.60       6.43233e-09  2.43694e-07
fs_m40_1v32_3v00  fs       -40       1.32     3.00       1.37483e-08  3.17883e-07
fs_m40_1v32_3v60  fs       -40       1.32     3.60       1.37483e-08  3.17883e-07
fs_125_1v08_3v00  fs       125       1.08     3.00       1.39846e-06  0.00223324
fs_125_1v08_3v60  fs       125       1.08     3.60       1.39846e-06  0.00223324
fs_125_1v32_3v00  fs       125       1.32     3.00       1.08942e-06  0.00263931
fs_125_1v32_3v60  fs       125       1.32     3.60       1.08942e-06  0.00263931
================  =======  ========  =======  =========  ===========  ===========

The columns after VDDIO are the rows ``iso12_clamp_*``, with the values that
sign-off printed in ``spec/values.csv``. Values have no unit, except ``vdd`` in
uA.

anp_keeper33
------------

================  =======  ========  =======  =========  =======  =======  =========
corner            process  temp (C)  VDD (V)  VDDIO (V)  sink     source   overdrive
================  =======  ========  =======  =========  =======  =======  =========
typical           tt       27        1.20     3.30       49.739   53.9999  72.2567
slow              ss       125       1.08     3.00       29.532   28.9049  41.4849
tt_m40            tt       -40       1.20     3.30       65.5621  65.2124  92.2885
tt_125            tt       125       1.20     3.30       35.8659  42.1792  54.1427
ss_m40_1v08_3v00  ss       -40       1.08     3.00       53.8076  44.4006  70.3096
ss_m40_1v08_3v60  ss       -40       1.08     3.60       63.9714  71.8027  92.7245
ss_m40_1v32_3v00  ss       -40       1.32     3.00       53.8076  44.4006  70.3096
ss_m40_1v32_3v60  ss       -40       1.32     3.60       63.9714  71.8027  92.7245
ss_125_1v08_3v60  ss       125       1.08     3.60       35.9442  47.3264  55.7086
ss_125_1v32_3v00  ss       125       1.32     3.00       29.532   28.9049  41.4849
ss_125_1v32_3v60  ss       125       1.32     3.60       35.9442  47.3264  55.7086
ff_m40_1v08_3v00  ff       -40       1.08     3.00       65.6874  54.6226  89.1417
ff_m40_1v08_3v60  ff       -40       1.08     3.60       78.4813  89.3012  117.632
ff_m40_1v32_3v00  ff       -40       1.32     3.00       65.6874  54.6226  89.1417
ff_m40_1v32_3v60  ff       -40       1.32     3.60       78.4813  89.3012  117.632
ff_125_1v08_3v00  ff       125       1.08     3.00       35.3209  34.853   51.4207
ff_125_1v08_3v60  ff       125       1.08     3.60       42.9334  57.5857  68.8177
ff_125_1v32_3v00  ff       125       1.32     3.00       35.3209  34.853   51.4207
ff_125_1v32_3v60  ff       125       1.32     3.60       42.9334  57.5857  68.8177
sf_m40_1v08_3v00  sf       -40       1.08     3.00       56.5073  52.2247  74.66
sf_m40_1v08_3v60  sf       -40       1.08     3.60       67.1499  85.3439  98.4159
sf_m40_1v32_3v00  sf       -40       1.32     3.00       56.5073  52.2247  74.66
sf_m40_1v32_3v60  sf       -40       1.32     3.60       67.1499  85.3439  98.4159
sf_125_1v08_3v00  sf       125       1.08     3.00       30.8311  33.4423  43.7596
sf_125_1v08_3v60  sf       125       1.08     3.60       37.4766  55.2228  61.354
sf_125_1v32_3v00  sf       125       1.32     3.00       30.8311  33.4423  43.7596
sf_125_1v32_3v60  sf       125       1.32     3.60       37.4766  55.2228  61.354
fs_m40_1v08_3v00  fs       -40       1.08     3.00       62.4388  47.1145  84.0786
fs_m40_1v08_3v60  fs       -40       1.08     3.60       74.3847  76.6329  110.867
fs_m40_1v32_3v00  fs       -40       1.32     3.00       62.4388  47.1145  84.0786
fs_m40_1v32_3v60  fs       -40       1.32     3.60       74.3847  76.6329  110.867
fs_125_1v08_3v00  fs       125       1.08     3.00       33.7165  30.4764  48.7193
fs_125_1v08_3v60  fs       125       1.08     3.60       40.9564  50.1278  65.2316
fs_125_1v32_3v00  fs       125       1.32     3.00       33.7165  30.4764  48.7193
fs_125_1v32_3v60  fs       125       1.32     3.60       40.9564  50.1278  65.2316
================  =======  ========  =======  =========  =======  =======  =========

The columns after VDDIO are the rows ``keeper33_*``, with the values that
sign-off printed in ``spec/values.csv``. All values are in uA.

anp_pullup33
------------

================  =======  ========  =======  =========  ==========  ====
corner            process  temp (C)  VDD (V)  VDDIO (V)  resistance  open
================  =======  ========  =======  =========  ==========  ====
typical           tt       27        1.20     3.30       96.2379     1.0
slow              ss       125       1.08     3.00       147.846     1.0
tt_m40            tt       -40       1.20     3.30       80.6026     1.0
tt_125            tt       125       1.20     3.30       121.082     1.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       99.0967     1.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       79.1668     1.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       99.0967     1.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       79.1668     1.0
ss_125_1v08_3v60  ss       125       1.08     3.60       118.616     1.0
ss_125_1v32_3v00  ss       125       1.32     3.00       147.846     1.0
ss_125_1v32_3v60  ss       125       1.32     3.60       118.616     1.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       83.7131     1.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       68.0482     1.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       83.7131     1.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       68.0482     1.0
ff_125_1v08_3v00  ff       125       1.08     3.00       125.495     1.0
ff_125_1v08_3v60  ff       125       1.08     3.60       102.113     1.0
ff_125_1v32_3v00  ff       125       1.32     3.00       125.495     1.0
ff_125_1v32_3v60  ff       125       1.32     3.60       102.113     1.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       87.0879     1.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       70.4425     1.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       87.0879     1.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       70.4425     1.0
sf_125_1v08_3v00  sf       125       1.08     3.00       130.516     1.0
sf_125_1v08_3v60  sf       125       1.08     3.60       105.775     1.0
sf_125_1v32_3v00  sf       125       1.32     3.00       130.516     1.0
sf_125_1v32_3v60  sf       125       1.32     3.60       105.775     1.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       94.7467     1.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       75.9616     1.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       94.7467     1.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       75.9616     1.0
fs_125_1v08_3v00  fs       125       1.08     3.00       141.653     1.0
fs_125_1v08_3v60  fs       125       1.08     3.60       113.979     1.0
fs_125_1v32_3v00  fs       125       1.32     3.00       141.653     1.0
fs_125_1v32_3v60  fs       125       1.32     3.60       113.979     1.0
================  =======  ========  =======  =========  ==========  ====

The columns after VDDIO are the rows ``pullup33_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in kOhm, except ``open``,
which has no unit.

anp_pulldown33
--------------

================  =======  ========  =======  =========  ==========  ====
corner            process  temp (C)  VDD (V)  VDDIO (V)  resistance  open
================  =======  ========  =======  =========  ==========  ====
typical           tt       27        1.20     3.30       97.4656     0.0
slow              ss       125       1.08     3.00       170.62      0.0
tt_m40            tt       -40       1.20     3.30       72.1779     0.0
tt_125            tt       125       1.20     3.30       139.175     0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       90.3664     0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       74.3547     0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       90.3664     0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       74.3547     0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       141.189     0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       170.62      0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       141.189     0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       71.153      0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       58.3408     0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       71.153      0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       58.3408     0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       138.086     0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       114.453     0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       138.086     0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       114.453     0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       85.33       0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       70.2101     0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       85.33       0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       70.2101     0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       162.238     0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       134.377     0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       162.238     0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       134.377     0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       75.7026     0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       62.1768     0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       75.7026     0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       62.1768     0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       145.946     0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       120.982     0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       145.946     0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       120.982     0.0
================  =======  ========  =======  =========  ==========  ====

The columns after VDDIO are the rows ``pulldown33_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in kOhm, except ``open``,
which has no unit.

anp_schmitt12_x1
----------------

================  =======  ========  =======  =========  ========  ========  ==========  =============  =============  ==============
corner            process  temp (C)  VDD (V)  VDDIO (V)  vih       vil       hysteresis  ramp_gap_rise  ramp_gap_fall  windows_missed
================  =======  ========  =======  =========  ========  ========  ==========  =============  =============  ==============
typical           tt       27        1.20     3.30       0.591667  0.408333  0.2         0.0012         0.0016         0.0
slow              ss       125       1.08     3.00       0.592593  0.416667  0.17        0.0006         0.0037         0.0
tt_m40            tt       -40       1.20     3.30       0.6       0.4       0.22        0.0071         0.0055         0.0
tt_125            tt       125       1.20     3.30       0.591667  0.425     0.18        0.0002         0.0008         0.0
ss_m40_1v08_3v00  ss       -40       1.08     3.00       0.611111  0.388889  0.22        0.0026         0.0021         0.0
ss_m40_1v08_3v60  ss       -40       1.08     3.60       0.611111  0.388889  0.22        0.0026         0.0021         0.0
ss_m40_1v32_3v00  ss       -40       1.32     3.00       0.606061  0.409091  0.24        0.0012         0.0008         0.0
ss_m40_1v32_3v60  ss       -40       1.32     3.60       0.606061  0.409091  0.24        0.0012         0.0008         0.0
ss_125_1v08_3v60  ss       125       1.08     3.60       0.592593  0.416667  0.17        0.0006         0.0037         0.0
ss_125_1v32_3v00  ss       125       1.32     3.00       0.598485  0.424242  0.21        0.0017         0.0066         0.0
ss_125_1v32_3v60  ss       125       1.32     3.60       0.598485  0.424242  0.21        0.0017         0.0066         0.0
ff_m40_1v08_3v00  ff       -40       1.08     3.00       0.583333  0.398148  0.18        0.0014         0.0012         0.0
ff_m40_1v08_3v60  ff       -40       1.08     3.60       0.583333  0.398148  0.18        0.0014         0.0012         0.0
ff_m40_1v32_3v00  ff       -40       1.32     3.00       0.590909  0.409091  0.22        0.0062         0.0061         0.0
ff_m40_1v32_3v60  ff       -40       1.32     3.60       0.590909  0.409091  0.22        0.0062         0.0061         0.0
ff_125_1v08_3v00  ff       125       1.08     3.00       0.583333  0.416667  0.16        0.0013         0.0064         0.0
ff_125_1v08_3v60  ff       125       1.08     3.60       0.583333  0.416667  0.16        0.0013         0.0064         0.0
ff_125_1v32_3v00  ff       125       1.32     3.00       0.598485  0.431818  0.2         0.0036         0.0006         0.0
ff_125_1v32_3v60  ff       125       1.32     3.60       0.598485  0.431818  0.2         0.0036         0.0006         0.0
sf_m40_1v08_3v00  sf       -40       1.08     3.00       0.611111  0.407407  0.2         0.0013         0.0008         0.0
sf_m40_1v08_3v60  sf       -40       1.08     3.60       0.611111  0.407407  0.2         0.0013         0.0008         0.0
sf_m40_1v32_3v00  sf       -40       1.32     3.00       0.613636  0.424242  0.23        0.0071         0.0009         0.0
sf_m40_1v32_3v60  sf       -40       1.32     3.60       0.613636  0.424242  0.23        0.0071         0.0009         0.0
sf_125_1v08_3v00  sf       125       1.08     3.00       0.601852  0.435185  0.16        0.0028         0.0001         0.0
sf_125_1v08_3v60  sf       125       1.08     3.60       0.601852  0.435185  0.16        0.0028         0.0001         0.0
sf_125_1v32_3v00  sf       125       1.32     3.00       0.613636  0.439394  0.21        0.0035         0.0037         0.0
sf_125_1v32_3v60  sf       125       1.32     3.60       0.613636  0.439394  0.21        0.0035         0.0037         0.0
fs_m40_1v08_3v00  fs       -40       1.08     3.00       0.583333  0.37963   0.2         0.0047         0.0026         0.0
fs_m40_1v08_3v60  fs       -40       1.08     3.60       0.583333  0.37963   0.2         0.0047         0.0026         0.0
fs_m40_1v32_3v00  fs       -40       1.32     3.00       0.583333  0.401515  0.22        0.0035         0.0003         0.0
fs_m40_1v32_3v60  fs       -40       1.32     3.60       0.583333  0.401515  0.22        0.0035         0.0003         0.0
fs_125_1v08_3v00  fs       125       1.08     3.00       0.574074  0.407407  0.16        0.0044         0.0012         0.0
fs_125_1v08_3v60  fs       125       1.08     3.60       0.574074  0.407407  0.16        0.0044         0.0012         0.0
fs_125_1v32_3v00  fs       125       1.32     3.00       0.583333  0.416667  0.2         0.0009         0.0014         0.0
fs_125_1v32_3v60  fs       125       1.32     3.60       0.583333  0.416667  0.2         0.0009         0.0014         0.0
================  =======  ========  =======  =========  ========  ========  ==========  =============  =============  ==============

The columns after VDDIO are the rows ``schmitt12_*``, with the values that
sign-off printed in ``spec/values.csv``. Values have no unit, except
``hysteresis``, ``ramp_gap_rise`` and ``ramp_gap_fall`` in V.

anp_secprot
-----------

================  =======  ========  =======  =========  ==============  ==============  ==============  ===========
corner            process  temp (C)  VDD (V)  VDDIO (V)  resistance_bcs  resistance_typ  resistance_wcs  leakage
================  =======  ========  =======  =========  ==============  ==============  ==============  ===========
typical           tt       27        1.20     3.30       500.209         551.899         603.589         0.000199114
slow              ss       125       1.08     3.00       506.488         559.238         611.987         0.0339429
tt_m40            tt       -40       1.20     3.30       497.973         549.167         600.361         1.43031e-05
tt_125            tt       125       1.20     3.30       506.488         559.238         611.987         0.103769
ss_m40_1v08_3v00  ss       -40       1.08     3.00       497.973         549.167         600.361         1.29218e-05
ss_m40_1v08_3v60  ss       -40       1.08     3.60       497.973         549.167         600.361         1.62739e-05
ss_m40_1v32_3v00  ss       -40       1.32     3.00       497.973         549.167         600.361         1.29218e-05
ss_m40_1v32_3v60  ss       -40       1.32     3.60       497.973         549.167         600.361         1.62739e-05
ss_125_1v08_3v60  ss       125       1.08     3.60       506.488         559.238         611.987         0.0401916
ss_125_1v32_3v00  ss       125       1.32     3.00       506.488         559.238         611.987         0.0339429
ss_125_1v32_3v60  ss       125       1.32     3.60       506.488         559.238         611.987         0.0401916
ff_m40_1v08_3v00  ff       -40       1.08     3.00       497.973         549.167         600.361         1.38846e-05
ff_m40_1v08_3v60  ff       -40       1.08     3.60       497.973         549.167         600.361         1.68877e-05
ff_m40_1v32_3v00  ff       -40       1.32     3.00       497.973         549.167         600.361         1.38846e-05
ff_m40_1v32_3v60  ff       -40       1.32     3.60       497.973         549.167         600.361         1.68877e-05
ff_125_1v08_3v00  ff       125       1.08     3.00       506.488         559.238         611.987         0.283439
ff_125_1v08_3v60  ff       125       1.08     3.60       506.488         559.238         611.987         0.336941
ff_125_1v32_3v00  ff       125       1.32     3.00       506.488         559.238         611.987         0.283439
ff_125_1v32_3v60  ff       125       1.32     3.60       506.488         559.238         611.987         0.336941
sf_m40_1v08_3v00  sf       -40       1.08     3.00       497.973         549.167         600.361         1.28639e-05
sf_m40_1v08_3v60  sf       -40       1.08     3.60       497.973         549.167         600.361         1.5925e-05
sf_m40_1v32_3v00  sf       -40       1.32     3.00       497.973         549.167         600.361         1.28639e-05
sf_m40_1v32_3v60  sf       -40       1.32     3.60       497.973         549.167         600.361         1.5925e-05
sf_125_1v08_3v00  sf       125       1.08     3.00       506.488         559.238         611.987         0.0568978
sf_125_1v08_3v60  sf       125       1.08     3.60       506.488         559.238         611.987         0.0674272
sf_125_1v32_3v00  sf       125       1.32     3.00       506.488         559.238         611.987         0.0568978
sf_125_1v32_3v60  sf       125       1.32     3.60       506.488         559.238         611.987         0.0674272
fs_m40_1v08_3v00  fs       -40       1.08     3.00       497.973         549.167         600.361         1.31557e-05
fs_m40_1v08_3v60  fs       -40       1.08     3.60       497.973         549.167         600.361         1.59937e-05
fs_m40_1v32_3v00  fs       -40       1.32     3.00       497.973         549.167         600.361         1.31557e-05
fs_m40_1v32_3v60  fs       -40       1.32     3.60       497.973         549.167         600.361         1.59937e-05
fs_125_1v08_3v00  fs       125       1.08     3.00       506.488         559.238         611.987         0.164515
fs_125_1v08_3v60  fs       125       1.08     3.60       506.488         559.238         611.987         0.195356
fs_125_1v32_3v00  fs       125       1.32     3.00       506.488         559.238         611.987         0.164515
fs_125_1v32_3v60  fs       125       1.32     3.60       506.488         559.238         611.987         0.195356
================  =======  ========  =======  =========  ==============  ==============  ==============  ===========

The columns after VDDIO are the rows ``secprot_*``, with the values that
sign-off printed in ``spec/values.csv``. Values are in Ohm, except ``leakage``
in nA.

Cells without values
--------------------

No row of these cells has a value at any corner of the run.

- anp_instack: ``instack_vih``, ``instack_vil``, ``instack_hysteresis``,
  ``instack_ramp_gap_rise``, ``instack_ramp_gap_fall``, ``instack_stress_lv``,
  ``instack_stress_hv``

Misses
------

- ``spec`` ``instack_vih``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_vil``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_hysteresis``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_ramp_gap_rise``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_ramp_gap_fall``, fail: there is no [[bench]] named instack_thresholds yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_stress_lv``, fail: there is no [[bench]] named instack_stress yet (open in ``signoff/pending``: The demonstrator is not built yet.)
- ``spec`` ``instack_stress_hv``, fail: there is no [[bench]] named instack_stress yet (open in ``signoff/pending``: The demonstrator is not built yet.)
