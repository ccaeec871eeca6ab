.. Written by axstil montecarlo --samples 200 (inputs d3e65c85f06f); do not edit.
.. ----------------------------------------------------------------------
.. montecarlo.rst    Monte Carlo spread of standby current
.. ----------------------------------------------------------------------

Monte Carlo spread of standby current
=====================================

Subthreshold current depends exponentially on the threshold voltage, so the standby current of a cell spreads with device mismatch and process variation, and styles whose nominal figures are close can swap places. Each style's full adder and the kit reference adder were sampled with the statistical sections of the kit's corner library, holding the worst and the best state by leakage and the parking state of each corner in one deck. Every current below is the current drawn from VDD. The pseudo-NMOS adder's VDD current also carries the static current of its loads, so its leakage (VDD current less static current) is given apart.

1. Method
---------

The sets are given in the table below. In a local set every device instance draws its own threshold, mobility, width and length shifts, scaled by one over the square root of W L. In the global set one draw moves every device alike. The kit has no statistical section at a skewed corner, so the global set runs at the typical corner only.

=====================  ===============  ===============  ===============
set                    corner           sampled section  nominal section
=====================  ===============  ===============  ===============
local typ_1p20V_25C    typ_1p20V_25C    mos_tt_mismatch  mos_tt
local slow_1p08V_125C  slow_1p08V_125C  mos_ss_mismatch  mos_ss
global typ_1p20V_25C   typ_1p20V_25C    mos_tt_stat      mos_tt
=====================  ===============  ===============  ===============

Each set holds 200 samples of every style. Sample k of every style is drawn with seed k (``setseed k`` before a ``reset``, which parses the deck again and draws anew), so the styles of one sample in the global set share one process draw, as on one die. Every sample's ``.op`` starts from the nominal solution of the same deck, given as a ``.nodeset`` of every node, with the options of the nominal standby run (reltol=1e-6 abstol=1e-15 gmin=1e-15 gminsteps=0). A sample whose ``.op`` does not converge, or whose outputs leave their logic levels, is counted and named in Section 5, and more than 1% of them in any set and style fails the run, as does a repeated sample. The run that made these figures took 354 s on 8 worker processes, one ngspice thread each. Every sample is listed in ``samples.csv``, the nominal ``.op`` as sample 0.

The mean, the standard deviation of the natural logarithm (sd ln) and the 5th and 95th percentiles (linear between order statistics) are taken over the converged samples. A share is given with its 95% Wilson score interval.

2. Standby current
------------------

The VDD current of the worst, best and parking state of every style in the local typ_1p20V_25C set is given in pA in the table below, beside its nominal value.

=========  =====  ======  =======  ======  =====  ======  ======
style      state  inputs  nominal  mean    sd ln  5th     95th
=========  =====  ======  =======  ======  =====  ======  ======
SCMOS      worst  000     458.34   468.08  0.040  437.97  498.06
SCMOS      best   010     374.18   382.54  0.047  356.85  412.32
SCMOS      park   010     374.18   382.54  0.047  356.85  412.32
DCVSL      worst  101     162.85   170.12  0.055  157.13  186.94
DCVSL      best   100     157.24   164.26  0.053  150.74  180.43
DCVSL      park   100     157.24   164.26  0.053  150.74  180.43
DCVSPG     worst  010     328.36   340.69  0.048  313.97  369.10
DCVSPG     best   000     289.98   296.45  0.049  274.80  320.42
DCVSPG     park   000     289.98   296.45  0.049  274.80  320.42
PPCL       worst  001     220.43   237.04  0.061  215.09  263.34
PPCL       best   111     206.10   218.35  0.059  199.37  240.98
PPCL       park   111     206.10   218.35  0.059  199.37  240.98
reference  worst  000     732.23   741.17  0.032  701.00  780.46
reference  best   111     591.53   598.03  0.036  562.10  633.53
reference  park   001     612.25   619.94  0.040  578.92  661.27
=========  =====  ======  =======  ======  =====  ======  ======

The VDD current of the worst, best and parking state of every style in the local slow_1p08V_125C set is given in pA in the table below, beside its nominal value.

=========  =====  ======  =======  =======  =====  =======  =======
style      state  inputs  nominal  mean     sd ln  5th      95th
=========  =====  ======  =======  =======  =====  =======  =======
SCMOS      worst  111     2994.92  3021.82  0.033  2878.32  3203.89
SCMOS      best   001     2392.04  2426.38  0.043  2273.76  2618.59
SCMOS      park   001     2392.04  2426.38  0.043  2273.76  2618.59
DCVSL      worst  001     984.42   1025.00  0.059  928.14   1130.45
DCVSL      best   111     944.99   980.23   0.060  895.72   1083.41
DCVSL      park   111     944.99   980.23   0.060  895.72   1083.41
DCVSPG     worst  110     2156.15  2220.88  0.043  2057.37  2371.79
DCVSPG     best   000     1883.08  1912.87  0.042  1785.67  2047.98
DCVSPG     park   000     1883.08  1912.87  0.042  1785.67  2047.98
PPCL       worst  001     1343.03  1420.07  0.057  1304.33  1557.41
PPCL       best   111     1250.15  1308.58  0.057  1200.32  1430.81
PPCL       park   111     1250.15  1308.58  0.057  1200.32  1430.81
reference  worst  111     4183.29  4236.66  0.029  4022.59  4425.90
reference  best   010     3408.29  3455.12  0.038  3241.62  3660.90
reference  park   010     3408.29  3455.12  0.038  3241.62  3660.90
=========  =====  ======  =======  =======  =====  =======  =======

The VDD current of the worst, best and parking state of every style in the global typ_1p20V_25C set is given in pA in the table below, beside its nominal value.

=========  =====  ======  =======  ======  =====  ======  =======
style      state  inputs  nominal  mean    sd ln  5th     95th
=========  =====  ======  =======  ======  =====  ======  =======
SCMOS      worst  000     458.34   525.13  0.312  299.65  812.37
SCMOS      best   010     374.18   433.94  0.324  252.57  685.83
SCMOS      park   010     374.18   433.94  0.324  252.57  685.83
DCVSL      worst  101     162.85   210.40  0.405  112.88  400.29
DCVSL      best   100     157.24   203.96  0.410  109.12  391.74
DCVSL      park   100     157.24   203.96  0.410  109.12  391.74
DCVSPG     worst  010     328.36   406.79  0.360  224.54  703.42
DCVSPG     best   000     289.98   336.30  0.286  209.74  516.45
DCVSPG     park   000     289.98   336.30  0.286  209.74  516.45
PPCL       worst  001     220.43   312.83  0.541  132.79  713.02
PPCL       best   111     206.10   287.03  0.512  128.30  630.01
PPCL       park   111     206.10   287.03  0.512  128.30  630.01
reference  worst  000     732.23   862.82  0.303  533.69  1351.38
reference  best   111     591.53   693.94  0.328  393.84  1103.41
reference  park   001     612.25   744.32  0.345  423.22  1281.56
=========  =====  ======  =======  ======  =====  ======  =======

The VDD current of the pseudo-NMOS adder is mostly the static current of its loads. It is given in uA in the table below.

=====================  ===========  =====  ======  =======  =====  =====  =====  =====
set                    style        state  inputs  nominal  mean   sd ln  5th    95th
=====================  ===========  =====  ======  =======  =====  =====  =====  =====
local typ_1p20V_25C    pseudo-NMOS  worst  110     51.91    51.87  0.007  51.26  52.55
local typ_1p20V_25C    pseudo-NMOS  best   101     62.29    62.27  0.006  61.61  62.91
local typ_1p20V_25C    pseudo-NMOS  park   000     51.90    51.90  0.007  51.33  52.41
local slow_1p08V_125C  pseudo-NMOS  worst  001     28.29    28.30  0.008  27.95  28.67
local slow_1p08V_125C  pseudo-NMOS  best   000     28.29    28.27  0.008  27.93  28.64
local slow_1p08V_125C  pseudo-NMOS  park   000     28.29    28.27  0.008  27.93  28.64
global typ_1p20V_25C   pseudo-NMOS  worst  110     51.91    51.79  0.032  49.08  54.83
global typ_1p20V_25C   pseudo-NMOS  best   101     62.29    62.15  0.032  58.89  65.80
global typ_1p20V_25C   pseudo-NMOS  park   000     51.90    51.79  0.032  49.07  54.83
=====================  ===========  =====  ======  =======  =====  =====  =====  =====

The leakage of the same states, the VDD current less the static current of the loads, is given in pA in the table below.

=====================  ===========  =====  ======  =======  ======  =====  ======  ======
set                    style        state  inputs  nominal  mean    sd ln  5th     95th
=====================  ===========  =====  ======  =======  ======  =====  ======  ======
local typ_1p20V_25C    pseudo-NMOS  worst  110     250.66   261.36  0.071  235.04  295.59
local typ_1p20V_25C    pseudo-NMOS  best   101     228.13   237.80  0.084  214.60  276.38
local typ_1p20V_25C    pseudo-NMOS  park   000     229.53   235.14  0.048  219.16  255.66
local slow_1p08V_125C  pseudo-NMOS  worst  001     574.09   617.00  0.130  502.80  765.37
local slow_1p08V_125C  pseudo-NMOS  best   000     444.57   469.79  0.109  390.06  566.39
local slow_1p08V_125C  pseudo-NMOS  park   000     444.57   469.79  0.109  390.06  566.39
global typ_1p20V_25C   pseudo-NMOS  worst  110     250.66   316.80  0.428  158.99  637.30
global typ_1p20V_25C   pseudo-NMOS  best   101     228.13   285.05  0.408  148.22  546.36
global typ_1p20V_25C   pseudo-NMOS  park   000     229.53   280.14  0.382  150.40  490.19
=====================  ===========  =====  ======  =======  ======  =====  ======  ======

.. figure:: montecarlo_typ_1p20V_25C.svg

   Leakage of the worst state of every style at typ_1p20V_25C, nominal and the 5th to 95th percentile of each set.

.. figure:: montecarlo_slow_1p08V_125C.svg

   Leakage of the worst state of every style at slow_1p08V_125C, nominal and the 5th to 95th percentile of each set.

3. Ranking of the worst states
------------------------------

The styles are ranked by the leakage of their nominal worst state, from least to most. For every pair of styles the share of samples in which the nominal order of their worst states holds is given below. Adjacent pairs in the ranking are marked.

In the local typ_1p20V_25C set the nominal ranking is DCVSL, PPCL, pseudo-NMOS, DCVSPG, SCMOS, reference. The shares are given in percent in the table below.

===========  ===========  ========  ==========  =====  =============
lower        higher       adjacent  samples     share  95% interval
===========  ===========  ========  ==========  =====  =============
DCVSL        PPCL         yes       200 of 200  100.0  98.1 to 100.0
DCVSL        pseudo-NMOS            200 of 200  100.0  98.1 to 100.0
DCVSL        DCVSPG                 200 of 200  100.0  98.1 to 100.0
DCVSL        SCMOS                  200 of 200  100.0  98.1 to 100.0
DCVSL        reference              200 of 200  100.0  98.1 to 100.0
PPCL         pseudo-NMOS  yes       180 of 200  90.0   85.1 to 93.4
PPCL         DCVSPG                 200 of 200  100.0  98.1 to 100.0
PPCL         SCMOS                  200 of 200  100.0  98.1 to 100.0
PPCL         reference              200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  DCVSPG       yes       200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  SCMOS                  200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  reference              200 of 200  100.0  98.1 to 100.0
DCVSPG       SCMOS        yes       200 of 200  100.0  98.1 to 100.0
DCVSPG       reference              200 of 200  100.0  98.1 to 100.0
SCMOS        reference    yes       200 of 200  100.0  98.1 to 100.0
===========  ===========  ========  ==========  =====  =============

In the local slow_1p08V_125C set the nominal ranking is pseudo-NMOS, DCVSL, PPCL, DCVSPG, SCMOS, reference. The shares are given in percent in the table below.

===========  =========  ========  ==========  =====  =============
lower        higher     adjacent  samples     share  95% interval
===========  =========  ========  ==========  =====  =============
pseudo-NMOS  DCVSL      yes       200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  PPCL                 200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  DCVSPG               200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  SCMOS                200 of 200  100.0  98.1 to 100.0
pseudo-NMOS  reference            200 of 200  100.0  98.1 to 100.0
DCVSL        PPCL       yes       200 of 200  100.0  98.1 to 100.0
DCVSL        DCVSPG               200 of 200  100.0  98.1 to 100.0
DCVSL        SCMOS                200 of 200  100.0  98.1 to 100.0
DCVSL        reference            200 of 200  100.0  98.1 to 100.0
PPCL         DCVSPG     yes       200 of 200  100.0  98.1 to 100.0
PPCL         SCMOS                200 of 200  100.0  98.1 to 100.0
PPCL         reference            200 of 200  100.0  98.1 to 100.0
DCVSPG       SCMOS      yes       200 of 200  100.0  98.1 to 100.0
DCVSPG       reference            200 of 200  100.0  98.1 to 100.0
SCMOS        reference  yes       200 of 200  100.0  98.1 to 100.0
===========  =========  ========  ==========  =====  =============

In the global typ_1p20V_25C set the nominal ranking is DCVSL, PPCL, pseudo-NMOS, DCVSPG, SCMOS, reference. The shares are given in percent in the table below.

===========  ===========  ========  ==========  =====  =============
lower        higher       adjacent  samples     share  95% interval
===========  ===========  ========  ==========  =====  =============
DCVSL        PPCL         yes       200 of 200  100.0  98.1 to 100.0
DCVSL        pseudo-NMOS            198 of 200  99.0   96.4 to 99.7
DCVSL        DCVSPG                 200 of 200  100.0  98.1 to 100.0
DCVSL        SCMOS                  196 of 200  98.0   95.0 to 99.2
DCVSL        reference              200 of 200  100.0  98.1 to 100.0
PPCL         pseudo-NMOS  yes       131 of 200  65.5   58.7 to 71.7
PPCL         DCVSPG                 177 of 200  88.5   83.3 to 92.2
PPCL         SCMOS                  178 of 200  89.0   83.9 to 92.6
PPCL         reference              199 of 200  99.5   97.2 to 99.9
pseudo-NMOS  DCVSPG       yes       179 of 200  89.5   84.5 to 93.0
pseudo-NMOS  SCMOS                  187 of 200  93.5   89.2 to 96.2
pseudo-NMOS  reference              200 of 200  100.0  98.1 to 100.0
DCVSPG       SCMOS        yes       180 of 200  90.0   85.1 to 93.4
DCVSPG       reference              200 of 200  100.0  98.1 to 100.0
SCMOS        reference    yes       200 of 200  100.0  98.1 to 100.0
===========  ===========  ========  ==========  =====  =============

4. Parking state
----------------

The parking state was picked by standby power over every source, so in each sample it is compared with the worst and the best state by that power. The share of samples in which it still draws the least of the three and the mean extra power when it does not, as a current at VDD in pA, are given in the table below.

=====================  ===========  =====  ==========  =====  =============  ==========
set                    style        state  samples     share  95% interval   extra (pA)
=====================  ===========  =====  ==========  =====  =============  ==========
local typ_1p20V_25C    SCMOS        010    198 of 200  99.0   96.4 to 99.7   7.4
local typ_1p20V_25C    DCVSL        100    131 of 200  65.5   58.7 to 71.7   7.8
local typ_1p20V_25C    DCVSPG       000    195 of 200  97.5   94.3 to 98.9   11.4
local typ_1p20V_25C    PPCL         111    170 of 200  85.0   79.4 to 89.3   11.0
local typ_1p20V_25C    pseudo-NMOS  000    91 of 200   45.5   38.7 to 52.4   409927.8
local typ_1p20V_25C    reference    001    198 of 200  99.0   96.4 to 99.7   9.7
local slow_1p08V_125C  SCMOS        001    200 of 200  100.0  98.1 to 100.0  none
local slow_1p08V_125C  DCVSL        111    141 of 200  70.5   63.8 to 76.4   60.3
local slow_1p08V_125C  DCVSPG       000    199 of 200  99.5   97.2 to 99.9   0.4
local slow_1p08V_125C  PPCL         111    173 of 200  86.5   81.1 to 90.6   63.2
local slow_1p08V_125C  pseudo-NMOS  000    105 of 200  52.5   45.6 to 59.3   243915.6
local slow_1p08V_125C  reference    010    200 of 200  100.0  98.1 to 100.0  none
global typ_1p20V_25C   SCMOS        010    200 of 200  100.0  98.1 to 100.0  none
global typ_1p20V_25C   DCVSL        100    200 of 200  100.0  98.1 to 100.0  none
global typ_1p20V_25C   DCVSPG       000    200 of 200  100.0  98.1 to 100.0  none
global typ_1p20V_25C   PPCL         111    200 of 200  100.0  98.1 to 100.0  none
global typ_1p20V_25C   pseudo-NMOS  000    200 of 200  100.0  98.1 to 100.0  none
global typ_1p20V_25C   reference    001    169 of 200  84.5   78.8 to 88.9   136.1
=====================  ===========  =====  ==========  =====  =============  ==========

5. Samples that did not converge
--------------------------------

Every sample converged.

Figures from ``axstil montecarlo --samples 200``, input digest d3e65c85f06f.
