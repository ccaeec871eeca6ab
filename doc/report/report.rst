.. Written by axstil study (inputs 16fc1bbb6c45); do not edit.
.. ----------------------------------------------------------------------
.. report.rst    Logic-style study of the library's full adders
.. ----------------------------------------------------------------------

=================
Logic-style study
=================

The full adders of the five logic styles of the library and the kit reference adder are compared in the carry-chain testbench of "Comparison of Static Logic Styles for Low-Voltage Digital Design" (its Fig. 2b), on the extracted netlists at tt and 25 C. The supply is lowered from 1.20 V in steps of 0.05 V, down to 0.40 V at most, and each style is followed until it stops working.

1. Testbench
------------

Four full adders of one style are chained from CO to CI, and a differential chain also from CO_N to CI_N. A is held high and B low in every adder, so each stage passes the carry on. CI of the first adder is driven by an ideal ramp of 50 ps (20% to 80%), low to high and back, with its complement on CI_N, and every adder output, complement rails included, carries 20 fF to VSS. The kit reference adder is built from sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_inv_1 as the library's SCMOS adder is built from its gates.

The settings of the study are given in the table below.

===============================  =============================================
setting                          value
===============================  =============================================
process, temperature             tt, 25 C (sweep_tt_25C)
supplies (V)                     1.20 to 0.40 in steps of 0.05
bench periods                    20 ns x 2^k, k = 0 to 8
frequency of every power figure  10 MHz
valid level                      within 10% of VDD of the logically right rail
CI edge                          50 ps, 20% to 80%
load on every output             20 fF
===============================  =============================================

The ripple delay runs from CI of the first adder crossing 50% of VDD to CO of the fourth crossing 50%, for the rising and for the falling carry. The larger of the two is reported and both are kept. The energy per cycle is the energy that VDD and every input source deliver over one full period of CI, less the static power of each carry state over its half period. The static power of a state comes from an ``.op`` of the chain and counts every source too. The average power is the energy per cycle times the stated frequency plus the mean static power of the two states, PDP is that power times the ripple delay, and PDD2P is that power times the square of the ripple delay.

Each supply runs at one bench period of the ladder, the shortest one at least 4 times the ripple delay expected from the supply above, lengthened until every output is valid at the end of each half period. The bench period only lets the chain settle and enters no power figure. The time step of a run is at most 1/500 of its period and, below 1.20 V, 1/100 of the expected ripple delay.

2. Ripple delay at 1.20 V
-------------------------

The ripple delay of each chain is given in ps in the table below, with ideal wiring and in the routed block. The routed chain is built from the block's netlist, the OpenRCX parasitics of the block and the extracted cells, with both rails of every stage. Its inputs are driven by the bench's sources at their driving pins, so the two columns differ by the routed wiring, and its carry is taken from the CI input port to the CO output port.

===========  ======  =======  ======  =============  ==============  =============  ==============
style        rising  falling  ripple  routed rising  routed falling  routed ripple  routed / ideal
===========  ======  =======  ======  =============  ==============  =============  ==============
SCMOS        1226.8  2023.5   2023.5  1254.8         2094.9          2094.9         1.035
DCVSL        8740.3  9152.2   9152.2  9012.5         9361.5          9361.5         1.023
DCVSPG       6461.5  5621.7   6461.5  7009.5         6022.4          7009.5         1.085
PPCL         5546.2  6157.8   6157.8  5706.4         6347.2          6347.2         1.031
pseudo-NMOS  8053.8  2927.0   8053.8  8700.2         3077.7          8700.2         1.080
reference    724.0   854.5    854.5   808.2          957.2           957.2          1.120
===========  ======  =======  ======  =============  ==============  =============  ==============

3. Supply sweep
---------------

The figures of every style at every supply at which its chain works are given in the tables below, and with more digits in ``sweep.csv``. Energy is in fJ per cycle, static power in nW, power in uW at the stated frequency, PDP in fJ and PDD2P in fJ ns.

The figures of the SCMOS chain are given in the table below.

==========  ===========  ===========  ============  ===========  ======  ======  ======  =====  =========
supply (V)  period (ns)  rising (ps)  falling (ps)  ripple (ps)  energy  static  power   PDP    PDD2P
==========  ===========  ===========  ============  ===========  ======  ======  ======  =====  =========
1.20        20           1226.8       2023.5        2023.5       453.99  2       4.542   9.191  18.6
1.15        20           1339.1       2249.4        2249.4       415.24  1.75    4.154   9.344  21.02
1.10        20           1487.2       2532.3        2532.3       379.26  1.53    3.794   9.608  24.33
1.05        20           1671.1       2891.7        2891.7       345.16  1.34    3.453   9.985  28.87
1.00        20           1903.5       3355.9        3355.9       312.71  1.18    3.128   10.5   35.23
0.95        20           2205.6       3973.7        3973.7       282.25  1.04    2.824   11.22  44.58
0.90        20           2602.9       4810.6        4810.6       253.34  0.911   2.534   12.19  58.65
0.85        40           3145.9       5983.1        5983.1       226.08  0.801   2.262   13.53  80.96
0.80        40           3919.2       7699.1        7699.1       200.49  0.704   2.006   15.44  118.9
0.75        40           5043.3       10300.5       10300.5      176.38  0.617   1.764   18.17  187.2
0.70        80           6812.2       14505.1       14505.1      153.74  0.54    1.538   22.31  323.6
0.65        160          9738.1       21753.9       21753.9      132.68  0.472   1.327   28.87  628.1
0.60        160          15033.7      35447.5       35447.5      113.11  0.41    1.132   40.11  1422
0.55        320          25784.9      64534.5       64534.5      95.08   0.355   0.9511  61.38  3961
0.50        640          51018.2      135916.5      135916.5     78.57   0.305   0.786   106.8  1.452e+04
0.45        1280         121073.9     341319.4      341319.4     63.57   0.26    0.636   217.1  7.409e+04
0.40        5120         346175.0     1004673.3     1004673.3    50.14   0.219   0.5017  504    5.064e+05
==========  ===========  ===========  ============  ===========  ======  ======  ======  =====  =========

The figures of the DCVSL chain are given in the table below.

==========  ===========  ===========  ============  ===========  ========  ======  =====  =========  =========
supply (V)  period (ns)  rising (ps)  falling (ps)  ripple (ps)  energy    static  power  PDP        PDD2P
==========  ===========  ===========  ============  ===========  ========  ======  =====  =========  =========
1.20        40           8740.3       9152.2        9152.2       1696.22   0.89    16.96  155.2      1421
1.15        40           9631.2       10161.4       10161.4      1585.76   0.727   15.86  161.1      1637
1.10        80           10721.7      11412.8       11412.8      1477.83   0.598   14.78  168.7      1925
1.05        80           12092.3      13010.3       13010.3      1383.01   0.496   13.83  179.9      2341
1.00        80           13849.0      15087.1       15087.1      1300.03   0.415   13     196.1      2959
0.95        80           16185.3      17893.1       17893.1      1237.58   0.35    12.38  221.4      3962
0.90        160          19384.3      21826.0       21826.0      1204.38   0.297   12.04  262.9      5738
0.85        160          24110.2      27688.8       27688.8      1280.76   0.254   12.81  354.6      9819
0.80        160          32296.0      37250.7       37250.7      1806.12   0.219   18.06  672.8      2.506e+04
0.75        640          56386.0      55089.6       56386.0      3830.70   0.19    38.31  2160       1.218e+05
0.70        2560         261728.5     103791.5      261728.5     9553.27   0.165   95.53  2.5e+04    6.544e+06
0.65        5120         2074184.6    513888.6      2074184.6    23582.61  0.144   235.8  4.891e+05  1.015e+09
==========  ===========  ===========  ============  ===========  ========  ======  =====  =========  =========

The figures of the DCVSPG chain are given in the table below.

==========  ===========  ===========  ============  ===========  ======  ======  =====  =====  =========
supply (V)  period (ns)  rising (ps)  falling (ps)  ripple (ps)  energy  static  power  PDP    PDD2P
==========  ===========  ===========  ============  ===========  ======  ======  =====  =====  =========
1.20        20           6461.5       5621.7        6461.5       991.01  1.66    9.912  64.04  413.8
1.15        40           7237.4       6278.2        7237.4       902.95  1.42    9.031  65.36  473
1.10        40           8194.7       7092.1        8194.7       820.99  1.23    8.211  67.29  551.4
1.05        40           9394.7       8117.3        9394.7       744.97  1.07    7.451  70     657.6
1.00        80           10928.2      9436.3        10928.2      673.13  0.928   6.732  73.57  804
0.95        80           12930.6      11164.5       12930.6      606.48  0.81    6.066  78.43  1014
0.90        80           15609.4      13488.2       15609.4      544.18  0.709   5.443  84.95  1326
0.85        80           19313.9      16703.0       19313.9      486.47  0.621   4.865  93.97  1815
0.80        160          24625.5      21322.2       24625.5      431.87  0.545   4.319  106.4  2619
0.75        160          32602.9      28254.4       32602.9      381.35  0.478   3.814  124.3  4054
0.70        320          45293.0      39265.0       45293.0      334.68  0.419   3.347  151.6  6867
0.65        320          66981.8      58038.2       66981.8      291.44  0.366   2.915  195.2  1.308e+04
0.60        640          107691.1     93163.7       107691.1     251.81  0.319   2.518  271.2  2.921e+04
0.55        1280         194006.6     167145.7      194006.6     215.24  0.277   2.153  417.6  8.102e+04
0.50        2560         407250.3     348880.8      407250.3     181.54  0.239   1.816  739.4  3.011e+05
0.45        5120         1030633.8    877567.0      1030633.8    150.03  0.204   1.501  1546   1.594e+06
==========  ===========  ===========  ============  ===========  ======  ======  =====  =====  =========

The figures of the PPCL chain are given in the table below.

==========  ===========  ===========  ============  ===========  =======  ======  =====  =====  =========
supply (V)  period (ns)  rising (ps)  falling (ps)  ripple (ps)  energy   static  power  PDP    PDD2P
==========  ===========  ===========  ============  ===========  =======  ======  =====  =====  =========
1.20        20           5546.2       6157.8        6157.8       1164.56  1.18    11.65  71.72  441.6
1.15        40           6177.9       6869.9        6869.9       1069.68  0.981   10.7   73.49  504.9
1.10        40           6944.4       7741.3        7741.3       978.27   0.823   9.784  75.74  586.3
1.05        40           7884.1       8816.6        8816.6       891.04   0.696   8.911  78.57  692.7
1.00        80           9073.0       10187.6       10187.6      808.36   0.593   8.084  82.36  839
0.95        80           10594.8      11961.4       11961.4      729.85   0.509   7.299  87.31  1044
0.90        80           12594.8      14317.2       14317.2      655.74   0.439   6.558  93.89  1344
0.85        80           15291.9      17539.0       17539.0      585.95   0.382   5.86   102.8  1803
0.80        160          19087.5      22144.8       22144.8      521.02   0.333   5.21   115.4  2555
0.75        160          24612.4      28993.0       28993.0      460.31   0.292   4.603  133.5  3870
0.70        160          33055.9      39711.7       39711.7      403.79   0.255   4.038  160.4  6368
0.65        320          47040.9      58053.6       58053.6      352.65   0.224   3.527  204.7  1.189e+04
0.60        640          71992.9      92167.5       92167.5      306.06   0.195   3.061  282.1  2.6e+04
0.55        640          121957.0     164166.2      164166.2     264.08   0.17    2.641  433.6  7.117e+04
0.50        1280         239272.5     344029.1      344029.1     227.00   0.147   2.27   781    2.687e+05
0.45        5120         570862.2     881838.8      881838.8     192.95   0.126   1.93   1702   1.501e+06
==========  ===========  ===========  ============  ===========  =======  ======  =====  =====  =========

The figures of the pseudo-NMOS chain are given in the table below.

==========  ===========  ===========  ============  ===========  ======  ========  =====  =====  =========
supply (V)  period (ns)  rising (ps)  falling (ps)  ripple (ps)  energy  static    power  PDP    PDD2P
==========  ===========  ===========  ============  ===========  ======  ========  =====  =====  =========
1.20        20           8053.8       2927.0        8053.8       176.24  2.74e+05  275.8  2222   1.789e+04
1.15        40           8767.3       3182.3        8767.3       157.64  2.35e+05  236.5  2073   1.818e+04
1.10        40           9609.0       3457.0        9609.0       138.34  1.99e+05  200.6  1928   1.853e+04
1.05        80           10623.6      3804.2        10623.6      120.63  1.67e+05  168.3  1788   1.899e+04
1.00        80           11850.0      4223.2        11850.0      103.97  1.38e+05  139.3  1651   1.956e+04
0.95        80           13363.6      4749.9        13363.6      88.54   1.13e+05  113.6  1518   2.029e+04
0.90        80           15264.2      5428.0        15264.2      74.35   9.03e+04  91.03  1389   2.121e+04
0.85        80           17694.8      6315.3        17694.8      61.31   7.09e+04  71.47  1265   2.238e+04
0.80        160          20882.5      7547.9        20882.5      49.74   5.43e+04  54.78  1144   2.389e+04
0.75        160          25177.6      9300.7        25177.6      39.27   4.04e+04  40.79  1027   2.586e+04
0.70        160          31159.7      11955.0       31159.7      30.05   2.9e+04   29.32  913.5  2.846e+04
0.65        160          39782.7      16262.8       39782.7      22.13   1.99e+04  20.17  802.2  3.191e+04
0.60        320          52767.4      24241.6       52767.4      15.83   1.3e+04   13.12  692.2  3.653e+04
==========  ===========  ===========  ============  ===========  ======  ========  =====  =====  =========

The figures of the reference chain are given in the table below.

==========  ===========  ===========  ============  ===========  ======  ======  ======  =====  ========
supply (V)  period (ns)  rising (ps)  falling (ps)  ripple (ps)  energy  static  power   PDP    PDD2P
==========  ===========  ===========  ============  ===========  ======  ======  ======  =====  ========
1.20        20           724.0        854.5         854.5        437.23  3.13    4.375   3.739  3.195
1.15        20           786.2        943.8         943.8        400.26  2.67    4.005   3.78   3.568
1.10        20           869.6        1054.7        1054.7       365.59  2.28    3.658   3.858  4.069
1.05        20           972.6        1194.0        1194.0       332.59  1.96    3.328   3.973  4.744
1.00        20           1102.0       1372.7        1372.7       301.24  1.7     3.014   4.137  5.679
0.95        20           1268.2       1607.0        1607.0       271.52  1.47    2.717   4.366  7.016
0.90        20           1486.8       1922.4        1922.4       243.39  1.28    2.435   4.681  9
0.85        20           1782.1       2360.2        2360.2       216.84  1.11    2.169   5.12   12.09
0.80        20           2196.2       2991.7        2991.7       191.87  0.971   1.92    5.743  17.18
0.75        20           2800.7       3941.2        3941.2       168.39  0.847   1.685   6.64   26.17
0.70        40           3726.8       5459.8        5459.8       146.76  0.739   1.468   8.017  43.77
0.65        40           5249.4       8055.7        8055.7       126.34  0.642   1.264   10.18  82.03
0.60        80           7962.9       12925.5       12925.5      107.61  0.557   1.077   13.92  179.9
0.55        160          13364.8      23202.0       23202.0      90.35   0.48    0.904   20.98  486.7
0.50        320          25790.0      48510.0       48510.0      74.59   0.411   0.7463  36.2   1756
0.45        640          59690.5      122208.7      122208.7     60.34   0.35    0.6037  73.78  9016
0.40        1280         166638.2     363986.6      363986.6     47.60   0.294   0.4763  173.4  6.31e+04
==========  ===========  ===========  ============  ===========  ======  ======  ======  =====  ========

The figures are plotted against supply below, as they are and normalised to SCMOS at the same supply, as in Figs. 3 to 5 of the paper.

.. figure:: delay.svg

   Ripple delay against supply.

.. figure:: delay_normalised.svg

   Ripple delay normalised to SCMOS.

.. figure:: power.svg

   Average power against supply.

.. figure:: power_normalised.svg

   Average power normalised to SCMOS.

.. figure:: pdp.svg

   Power-delay product against supply.

.. figure:: pdp_normalised.svg

   Power-delay product normalised to SCMOS.

.. figure:: pdd2p.svg

   Power-delay-squared product against supply.

.. figure:: pdd2p_normalised.svg

   Power-delay-squared product normalised to SCMOS.

The lowest PDP and PDD2P of each style over the sweep are given in the table below, with the supply at which each is reached.

===========  ===============  ======  ====================  ======
style        lowest PDP (fJ)  at (V)  lowest PDD2P (fJ ns)  at (V)
===========  ===============  ======  ====================  ======
SCMOS        9.191            1.20    18.6                  1.20
DCVSL        155.2            1.20    1421                  1.20
DCVSPG       64.04            1.20    413.8                 1.20
PPCL         71.72            1.20    441.6                 1.20
pseudo-NMOS  692.2            0.60    1.789e+04             1.20
reference    3.739            1.20    3.195                 1.20
===========  ===============  ======  ====================  ======

4. Supply floors
----------------

Two floors are found for each style. The level floor is the lowest supply at which an ``.op`` of the chain in both carry states gives valid levels on every output. The speed floor is the lowest supply at which the chain settles within the longest bench period, 5120 ns. Each floor is the last step of an unbroken run of passes from 1.20 V and is bracketed by the step below it, which fails. They are given in V in the table below.

===========  =============  =================  =============  =================
style        level floor    fails at           speed floor    fails at
===========  =============  =================  =============  =================
SCMOS        0.40 or lower  none down to 0.40  0.40 or lower  none down to 0.40
DCVSL        0.40 or lower  none down to 0.40  0.65           0.60
DCVSPG       0.40 or lower  none down to 0.40  0.45           0.40
PPCL         0.40 or lower  none down to 0.40  0.45           0.40
pseudo-NMOS  0.60           0.55               0.60           0.55
reference    0.40 or lower  none down to 0.40  0.40 or lower  none down to 0.40
===========  =============  =================  =============  =================

The reason each failing step fails is given in the table below.

===========  =========  ========  ===============================================================================================================================================
style        floor      step (V)  reason
===========  =========  ========  ===============================================================================================================================================
DCVSL        speed      0.60      not settled within 5120 ns: v(s_0) at 100.0% of VDD, expected VSS; v(s_n_0) at 0.0% of VDD, expected VDD; v(ci_1) at -0.0% of VDD, expected VDD
DCVSPG       speed      0.40      not settled within 5120 ns: v(s_2) at 91.0% of VDD, expected VSS; v(s_n_2) at 26.0% of VDD, expected VDD; v(s_3) at 100.0% of VDD, expected VSS
PPCL         speed      0.40      not settled within 5120 ns: v(s_2) at 18.9% of VDD, expected VDD; v(s_n_2) at 45.7% of VDD, expected VSS; v(s_3) at -0.0% of VDD, expected VDD
pseudo-NMOS  DC levels  0.55      ci_1 at 12.7% of VDD with CI low, expected VSS; ci_2 at 12.7% of VDD with CI low, expected VSS
pseudo-NMOS  speed      0.55      DC levels invalid: ci_1 at 12.7% of VDD with CI low, expected VSS; ci_2 at 12.7% of VDD with CI low, expected VSS
===========  =========  ========  ===============================================================================================================================================

Each floor is checked once by a second method at the floor and at the failing step below it. The level floor is checked by the DC transfer curve of one gate of the style, swept up and down, whose output must be valid at both ends. The speed floor is checked by a run of the chain at the longest bench period. Their verdicts are given in the table below.

===========  ======================  ==========  ===============  ==============
style        second method           supply (V)  floor's verdict  second verdict
===========  ======================  ==========  ===============  ==============
SCMOS        ``axs_nand2_scmos_1``   0.40        pass             pass
SCMOS        chain at 5120 ns        0.40        pass             pass
DCVSL        ``axs_and2_dcvsl_1``    0.40        pass             pass
DCVSL        chain at 5120 ns        0.65        pass             pass
DCVSL        chain at 5120 ns        0.60        fail             fail
DCVSPG       ``axs_and2_dcvspg_1``   0.40        pass             pass
DCVSPG       chain at 5120 ns        0.45        pass             pass
DCVSPG       chain at 5120 ns        0.40        fail             fail
PPCL         ``axs_and2_ppcl_1``     0.40        pass             pass
PPCL         chain at 5120 ns        0.45        pass             pass
PPCL         chain at 5120 ns        0.40        fail             fail
pseudo-NMOS  ``axs_nand2_pseudo_1``  0.60        pass             pass
pseudo-NMOS  ``axs_nand2_pseudo_1``  0.55        fail             fail
pseudo-NMOS  chain at 5120 ns        0.60        pass             pass
pseudo-NMOS  chain at 5120 ns        0.55        fail             fail
reference    ``sg13g2_nand2_1``      0.40        pass             pass
reference    chain at 5120 ns        0.40        pass             pass
===========  ======================  ==========  ===============  ==============

5. Area and transistors
-----------------------

The area of each style's full adder, from its LEF abstract, and its transistor count are given in the table below, beside the kit reference, whose area is the sum of its kit cells (74.39 um2), and beside the counts of Table 1 of the paper.

===========  ====================  ==========  ================  ====  ====  ===========  =====
style        cell                  area (um2)  area / reference  NMOS  PMOS  transistors  paper
===========  ====================  ==========  ================  ====  ====  ===========  =====
SCMOS        ``axs_fa_scmos_1``    83.46       1.122             19    19    38           40
DCVSL        ``axs_fa_dcvsl_1``    119.75      1.610             32    16    48           54
DCVSPG       ``axs_fa_dcvspg_1``   174.18      2.341             38    22    60           60
PPCL         ``axs_fa_ppcl_1``     188.70      2.537             64    16    80           92
pseudo-NMOS  ``axs_fa_pseudo_1``   108.86      1.463             19    11    30           29
reference    ``axs_reference_fa``  74.39       1.000             19    19    38
===========  ====================  ==========  ================  ====  ====  ===========  =====

The device counts and total widths of each adder, as in Table 1 of the paper, are given in the table below. The library adders are taken from their schematics and the kit reference from the kit's CDL of its cells, whose devices are wider. W/L gives every device size used, in um.

===========  ====  ====  ===========  ===========  ============  =========  =======================
style        NMOS  PMOS  NMOS W (um)  PMOS W (um)  total W (um)  NMOS W/L   PMOS W/L
===========  ====  ====  ===========  ===========  ============  =========  =======================
SCMOS        19    19    5.70         17.10        22.80         0.30/0.13  0.90/0.13
DCVSL        32    16    9.60         4.80         14.40         0.30/0.13  0.30/0.30
DCVSPG       38    22    11.40        10.20        21.60         0.30/0.13  0.30/0.30 and 0.90/0.13
PPCL         64    16    19.20        4.80         24.00         0.30/0.13  0.30/0.30
pseudo-NMOS  19    11    5.70         3.30         9.00          0.30/0.13  0.30/1.00
reference    19    19    14.06        21.28        35.34         0.74/0.13  1.12/0.13
===========  ====  ====  ===========  ===========  ============  =========  =======================

6. Cross-checks
---------------

Each kind of figure that the sign-off does not simulate again is compared once with a hand calculation or a second simulation, as the table below gives.

==========================================================  =================  =================  =======  =====  =======
check                                                       figure             against            error    limit  verdict
==========================================================  =================  =================  =======  =====  =======
routed SCMOS chain against write_path_spice                 853.6 / 1153.4 ps  852.1 / 1156.4 ps  -0.25%   5%     pass
SCMOS chain power against C V^2 f                           4.542 uW           4.926 uW           -7.81%   30%    pass
OpenSTA power of the DCVSL adder against its supply energy  3.131 uW           3.718 uW           -15.78%  30%    pass
power ratio SCMOS/DCVSL against energy ratio at 1.20 V      0.2678             0.2676             +0.04%   1%     pass
==========================================================  =================  =================  =======  =====  =======

The hand calculation takes every net whose ``.op`` voltage differs between the two carry states and charges, per cycle, the study's loads on it, the extracted capacitors to it weighted by their swing, the gate capacitance of the devices it drives (oxide and overlap) and the zero-bias junction capacitance of the diffusions on it, with the oxide and junction values of the kit's lv models. The DCVSL adder's supply energy is taken from one adder run at exactly 10 MHz, against OpenSTA's ``report_power`` of the typical Liberty with CI and CI_N toggling once each way per cycle. write_path_spice writes the SCMOS chain's path from the same SPEF, and the study's own routed deck of that chain is run without the bench loads for it.

7. Findings of the paper on SG13G2
----------------------------------

The findings of Sections 4 and 5 of the paper are judged below on the figures of Sections 2 to 5. As in the paper, the five library styles are compared, and the kit reference is named where it differs. A style works at a supply when its chain settles there and has figures in Section 3. The terms judged are defined in the table below.

===========================  ========================================================================================================================================================
term                         definition
===========================  ========================================================================================================================================================
most, least, fastest         the highest or lowest figure of the five styles at one supply, among those that work there
little distinction in speed  the slowest of SCMOS, DCVSPG and PPCL within 1.5 times the fastest at every supply at which all three work
unequal rise and fall        the slower carry edge more than 1.5 times the faster
about twice                  a ratio from 1.5 to 2.5
knee of the delay            the highest supply from which one step down (0.05 V) raises the ripple delay more than 1.5 times
near the threshold sum       within 0.10 V of the sum of the threshold magnitudes of sg13_lv_nmos and sg13_lv_pmos
threshold                    VGS at which the drain current is 100 nA x W/L at a drain-source voltage of 50 mV magnitude, tt, 25 C, W/L = 0.30/0.13 um (NMOS) and 0.90/0.13 um (PMOS)
PDP falls                    PDP lower at every step down, at every supply at which the style works
PDD2P nearly constant        PDD2P within 1.25 times its 1.20 V value, from 1.20 V down without a break
PDD2P rises below            PDD2P higher at every further step down, to the last working supply
almost everywhere            at 90% or more of the supplies at which at least two of the five work
where the delay triples      the highest supply at which the SCMOS ripple delay is at least 3 times its 1.20 V value
power less by an order       power at most 0.32 times its 1.20 V value, nearer a tenth than one on a log scale
holds                        true for every style judged, or at every supply judged
holds in part                true for some of the styles or supplies judged
does not hold                true for none of them
===========================  ========================================================================================================================================================

The thresholds are taken from DC sweeps of one device of each type in ngspice on the kit's models. Each is compared with the threshold that the kit's PSP model itself reports at the same bias (its operating-point vth), and the two must agree within 15%.

The thresholds are given in the table below.

============  =========  =============  =============  ==========  =====
device        W/L (um)   threshold (V)  model vth (V)  difference  limit
============  =========  =============  =============  ==========  =====
sg13_lv_nmos  0.30/0.13  0.459          0.457          +0.5%       15%
sg13_lv_pmos  0.90/0.13  0.451          0.438          +3.0%       15%
============  =========  =============  =============  ==========  =====

The verdicts are given in the table below, and the figures behind each follow it.

=======  ===================================================================  ================
section  finding of the paper                                                 on SG13G2
=======  ===================================================================  ================
4.2      Pseudo-NMOS draws the most power                                     holds in part
4.2      DCVSPG, DCVSL and SCMOS draw the least power                         does not hold
4.2      PPCL draws about twice the power of SCMOS                            does not hold
4.1      SCMOS, DCVSPG and PPCL differ little in speed                        does not hold
4.1      Pseudo-NMOS is the fastest style above some supply                   does not hold
4.1      Pseudo-NMOS rises and falls at unequal speeds                        holds
4.1      The delay rises sharply near the sum of the threshold magnitudes     does not hold
4.2      PDP falls as the supply is lowered                                   holds in part
4.2      PDD2P is nearly constant down to some supply and rises below it      holds
4.2      SCMOS has the best PDP and PDD2P almost everywhere                   holds
5        SCMOS has the best speed and power at low supply                     holds
5        Single DCVSPG, DCVSL or PPCL gates can outperform their SCMOS gates  cannot be judged
5        Where the delay triples, the power falls by an order of magnitude    does not hold
=======  ===================================================================  ================

Pseudo-NMOS draws the most power (Section 4.2 of the paper). This holds in part. At 1.20 V the most is drawn by pseudo-NMOS, 275.8 uW, 16.3 times DCVSL, the next (16.96 uW). Another style draws more than pseudo-NMOS at 0.70 V (DCVSL, 95.53 uW against 29.32 uW) and 0.65 V (DCVSL, 235.8 uW against 20.17 uW). There the power of DCVSL exceeds its own at 1.20 V, as its energy per cycle grows while the supply falls.

DCVSPG, DCVSL and SCMOS draw the least power (Section 4.2 of the paper). This does not hold. SCMOS draws the least of the five at every supply, 1.20 to 0.45 V. The three lowest at 1.20 V are SCMOS (4.542 uW), DCVSPG (9.912 uW) and PPCL (11.65 uW). The paper's three, SCMOS, DCVSPG and DCVSL, are the three lowest at 0 of the 12 supplies at which all five work, 1.20 to 0.65 V. At 1.20 V DCVSL takes 1696 fJ per cycle against 454 fJ of SCMOS, 991 fJ of DCVSPG and 1165 fJ of PPCL. Below 0.90 V its energy per cycle grows as the supply falls, to 23583 fJ at 0.65 V, which points at current through its loads while its pull-down trees fight them.

PPCL draws about twice the power of SCMOS (Section 4.2 of the paper). This does not hold. PPCL draws 2.56 to 3.03 times the power of SCMOS over 1.20 to 0.45 V, 2.56 at 1.20 V, and the ratio lies within 1.5 to 2.5 at 0 of the 16 supplies. The study does not split the energy of a cycle among the nets of the adder, so the difference cannot be traced from its figures.

SCMOS, DCVSPG and PPCL differ little in speed (Section 4.1 of the paper). This does not hold. Over 1.20 to 0.45 V the slowest of the three takes 3.00 to 3.26 times the fastest. At 1.20 V DCVSPG takes 6461.5 ps and SCMOS 2023.5 ps, 3.19 times as long. The figures do not separate the causes, but the device table of Section 5 points at the pull-up. Every output of a DCVSPG or PPCL gate is held high by a cross-coupled load of W/L = 0.30/0.30 um, which has 0.14 times the W/L of an SCMOS PMOS (0.90/0.13 um). The PMOS of these adders in Table 1 of the paper are 1.2 to 2.4 um wide on average, against 1.8 um for an SCMOS PMOS.

Pseudo-NMOS is the fastest style above some supply (Section 4.1 of the paper). This does not hold. Pseudo-NMOS is the fastest of the five at no supply of the sweep. At 1.20 V its ripple delay is 8053.8 ps, 3.98 times that of SCMOS. Even its faster carry edge, 2927.0 ps, is slower than the slower SCMOS edge, 2023.5 ps. Each carry edge passes one rising gate output per stage, and a pseudo-NMOS output rises only through its load of W/L = 0.30/1.00 um, which is sized for a valid low level at every corner.

Pseudo-NMOS rises and falls at unequal speeds (Section 4.1 of the paper). This holds. The slower carry edge of the pseudo-NMOS chain takes 2.18 to 2.81 times the faster over 1.20 to 0.60 V, 2.75 at 1.20 V, and the slower edge is the rising carry. The ratio exceeds 1.5 at 13 of the 13 supplies. The SCMOS chain's ratio is 1.65 to 2.90, so unequal carry edges are not peculiar to pseudo-NMOS. Each carry edge passes one rising and one falling gate output per stage, so which gate edge is the slow one, the high-to-low edge in the paper, cannot be told from the chain's figures.

The delay rises sharply near the sum of the threshold magnitudes (Section 4.1 of the paper). This does not hold. The threshold sum is 0.459 + 0.451 = 0.910 V. The knee lies at 0.80 V for DCVSL and at 0.65 V for SCMOS, DCVSPG, PPCL and the kit reference. The pseudo-NMOS chain reaches no knee above its last working supply, 0.60 V, its largest step being 1.33. Every one of the 4 knees of the library styles lies more than 0.10 V from the sum. From 0.90 V, the step nearest the sum, the SCMOS delay rises by only 24% in one step down. The sum marks where a gate's pull-up and pull-down can no longer conduct at once, which ends their short-circuit current but not the drive of the switching device, whose overdrive is VDD less its own threshold, and the knees lie between the single thresholds and their sum.

PDP falls as the supply is lowered (Section 4.2 of the paper). This holds in part. PDP is least at 1.20 V for SCMOS, DCVSL, DCVSPG and PPCL and at 0.60 V for pseudo-NMOS. It falls at every step down for pseudo-NMOS only. From 1.20 to 1.15 V the SCMOS power falls to 0.915 of its value while the delay rises 1.112 times, so their product rises. The sweep starts at 1.32 times the threshold sum of SG13G2, where the paper's starts at 2.82 times its own, so the delay already climbs at the top of the sweep.

PDD2P is nearly constant down to some supply and rises below it (Section 4.2 of the paper). This holds. PDD2P is least at 1.20 V for SCMOS, DCVSL, DCVSPG, PPCL and pseudo-NMOS. It stays within 1.25 times its 1.20 V value down to 1.15 V for SCMOS, DCVSL, DCVSPG and PPCL and 0.90 V for pseudo-NMOS. Below that it rises at every step down for SCMOS, DCVSL, DCVSPG, PPCL and pseudo-NMOS. The paper's flat range ends at 1.5 V, 1.28 times its threshold sum, and the same multiple of the SG13G2 sum is 1.17 V.

SCMOS has the best PDP and PDD2P almost everywhere (Section 4.2 of the paper). This holds. SCMOS has the least PDP of the five at 100% and the least PDD2P at 100% of the 16 supplies at which at least two of them work, 1.20 to 0.45 V. The kit reference is lower still, 3.739 fJ against 9.191 fJ at 1.20 V, with 2.47 times the NMOS width of the SCMOS adder.

SCMOS has the best speed and power at low supply (Section 5 of the paper). This holds. SCMOS has both the least ripple delay and the least power of the five at 16 of the 16 supplies, 1.20 to 0.45 V.

Single DCVSPG, DCVSL or PPCL gates can outperform their SCMOS gates (Section 5 of the paper). This cannot be judged from the study's figures. The study compares whole adders, not single gates. At the adder level none of DCVSPG, DCVSL and PPCL beats SCMOS in ripple delay, power, PDP or PDD2P at any supply.

Where the delay triples, the power falls by an order of magnitude (Section 5 of the paper). This does not hold. The SCMOS delay first reaches 3 times its 1.20 V value at 0.80 V (3.80 times), where its power is 0.44 of the 1.20 V value. At the fixed frequency of the study the power falls about as VDD squared, (0.80/1.20)^2 = 0.44, and the delay triples already at 0.67 of the top supply, against 0.45 in the paper, because the SG13G2 supply starts closer to its threshold sum (0.910 V).

.. include:: standby.rst

.. include:: parking.rst

Figures from ``axstil study``, input digest 16fc1bbb6c45.
