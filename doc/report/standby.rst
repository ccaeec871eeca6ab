.. Written by axstil standby (inputs 8ee4cfd60a7f); do not edit.
.. ----------------------------------------------------------------------
.. standby.rst    Standby current of every cell and input state
.. ----------------------------------------------------------------------

Standby current
===============

The standby current of a cell is the current it draws from VDD while its inputs stand still. It was taken from an ``.op`` of the extracted netlist in every legal input state at each sign-off corner. The standby power counts what VDD and every input source deliver, the sum of V times I over all sources, because an off pass device of a DCVSPG cell is fed by an input.

A pseudo-NMOS cell also draws static current through every load whose gate output is low. It is the sum of the drain currents of those loads, is listed in its own column and is left out of the leakage figures, which are the VDD current less the static current. The figures of every state are given with 10 significant digits in ``standby_typ_1p20V_25C.csv`` and ``standby_slow_1p08V_125C.csv``.

1. Full adders
--------------

The worst and the best state of each style's full adder are given in the table below, beside the kit reference adder built from sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_inv_1 and run in the same way. Currents are leakage in pA, static current in uA.

===============  ===========  ============  =======  ============  =======  =====  ================
corner           style        worst state   pA       best state    pA       ratio  static (uA)
===============  ===========  ============  =======  ============  =======  =====  ================
typ_1p20V_25C    SCMOS        A=0 B=0 CI=0  458.34   A=0 B=1 CI=0  374.18   1.225
typ_1p20V_25C    DCVSL        A=1 B=0 CI=1  162.85   A=1 B=0 CI=0  157.24   1.036
typ_1p20V_25C    DCVSPG       A=0 B=1 CI=0  328.36   A=0 B=0 CI=0  289.98   1.132
typ_1p20V_25C    PPCL         A=0 B=0 CI=1  220.43   A=1 B=1 CI=1  206.10   1.070
typ_1p20V_25C    pseudo-NMOS  A=1 B=1 CI=0  250.66   A=1 B=0 CI=1  228.13   1.099  51.902 to 62.288
typ_1p20V_25C    reference    A=0 B=0 CI=0  732.23   A=1 B=1 CI=1  591.53   1.238
slow_1p08V_125C  SCMOS        A=1 B=1 CI=1  2994.92  A=0 B=0 CI=1  2392.04  1.252
slow_1p08V_125C  DCVSL        A=0 B=0 CI=1  984.42   A=1 B=1 CI=1  944.99   1.042
slow_1p08V_125C  DCVSPG       A=1 B=1 CI=0  2156.15  A=0 B=0 CI=0  1883.08  1.145
slow_1p08V_125C  PPCL         A=0 B=0 CI=1  1343.03  A=1 B=1 CI=1  1250.15  1.074
slow_1p08V_125C  pseudo-NMOS  A=0 B=0 CI=1  573.90   A=0 B=0 CI=0  444.25   1.292  28.288 to 33.948
slow_1p08V_125C  reference    A=1 B=1 CI=1  4183.29  A=0 B=1 CI=0  3408.29  1.227
===============  ===========  ============  =======  ============  =======  =====  ================

.. figure:: standby_typ_1p20V_25C.svg

   Full adders at typ_1p20V_25C, ranked by the standby current of their worst state. The static current of the pseudo-NMOS adder is left out.

.. figure:: standby_slow_1p08V_125C.svg

   Full adders at slow_1p08V_125C, ranked by the standby current of their worst state. The static current of the pseudo-NMOS adder is left out.

2. Every cell
-------------

The worst and the best state of every cell of the library are given in the table below, in pA.

===============  ==================  ============  =======  ============  =======  ======
corner           cell                worst state   pA       best state    pA       ratio
===============  ==================  ============  =======  ============  =======  ======
typ_1p20V_25C    axs_nand2_scmos_1   A=1 B=1       75.66    A=1 B=0       16.44    4.603
typ_1p20V_25C    axs_and2_dcvsl_1    A=1 B=1       19.03    A=0 B=0       10.38    1.834
typ_1p20V_25C    axs_fa_scmos_1      A=0 B=0 CI=0  458.34   A=0 B=1 CI=0  374.18   1.225
typ_1p20V_25C    axs_fa_dcvsl_1      A=1 B=0 CI=1  162.85   A=1 B=0 CI=0  157.24   1.036
typ_1p20V_25C    axs_and2_dcvspg_1   A=0 B=1       133.71   A=1 B=1       124.12   1.077
typ_1p20V_25C    axs_fa_dcvspg_1     A=0 B=1 CI=0  328.36   A=0 B=0 CI=0  289.98   1.132
typ_1p20V_25C    axs_and2_ppcl_1     A=1 B=1       29.10    A=0 B=0       11.79    2.468
typ_1p20V_25C    axs_fa_ppcl_1       A=0 B=0 CI=1  220.43   A=1 B=1 CI=1  206.10   1.070
typ_1p20V_25C    axs_nand2_pseudo_1  A=0 B=1       26.31    A=1 B=1       5.99     4.390
typ_1p20V_25C    axs_fa_pseudo_1     A=1 B=1 CI=0  250.66   A=1 B=0 CI=1  228.13   1.099
slow_1p08V_125C  axs_nand2_scmos_1   A=1 B=1       701.91   A=0 B=0       17.52    40.069
slow_1p08V_125C  axs_and2_dcvsl_1    A=1 B=1       147.70   A=0 B=0       88.77    1.664
slow_1p08V_125C  axs_fa_scmos_1      A=1 B=1 CI=1  2994.92  A=0 B=0 CI=1  2392.04  1.252
slow_1p08V_125C  axs_fa_dcvsl_1      A=0 B=0 CI=1  984.42   A=1 B=1 CI=1  944.99   1.042
slow_1p08V_125C  axs_and2_dcvspg_1   A=1 B=0       927.65   A=1 B=1       859.38   1.079
slow_1p08V_125C  axs_fa_dcvspg_1     A=1 B=1 CI=0  2156.15  A=0 B=0 CI=0  1883.08  1.145
slow_1p08V_125C  axs_and2_ppcl_1     A=1 B=1       217.28   A=0 B=0       99.31    2.188
slow_1p08V_125C  axs_fa_ppcl_1       A=0 B=0 CI=1  1343.03  A=1 B=1 CI=1  1250.15  1.074
slow_1p08V_125C  axs_nand2_pseudo_1  A=0 B=1       41.20    A=0 B=0       16.60    2.481
slow_1p08V_125C  axs_fa_pseudo_1     A=0 B=0 CI=1  573.90   A=0 B=0 CI=0  444.25   1.292
===============  ==================  ============  =======  ============  =======  ======

3. Transient tail
-----------------

The ``.op`` current of one state per style must agree within 20% with the settled tail of a transient run that enters the state from the neighbouring state named below. A run that started in the state would agree by construction, and a stacked inner node needs tens to hundreds of microseconds to settle, so the run uses Gear integration, lasts 1 ms and averages the VDD current over its last 100 us. The currents are given in pA in the table below.

===========  ==================  =============  ====  =====  =======  =======  ==============
style        cell                corner         from  state  .op      tail     difference (%)
===========  ==================  =============  ====  =====  =======  =======  ==============
SCMOS        axs_fa_scmos_1      typ_1p20V_25C  100   000    458.338  458.338  +0.0001
DCVSL        axs_fa_dcvsl_1      typ_1p20V_25C  001   101    162.845  162.845  -0.0001
DCVSPG       axs_fa_dcvspg_1     typ_1p20V_25C  110   010    328.358  328.358  -0.0000
PPCL         axs_fa_ppcl_1       typ_1p20V_25C  000   001    220.431  220.432  +0.0003
pseudo-NMOS  axs_nand2_pseudo_1  typ_1p20V_25C  10    00     22.694   22.694   +0.0000
===========  ==================  =============  ====  =====  =======  =======  ==============

4. Static current of a load
---------------------------

The static current of load X2 of axs_nand2_pseudo_1 in state 11 was checked against the square law I = beta/2 (VDD - Vth)\ :sup:`2`, which must hold within 40%. Vth and beta were taken from an ``.op`` of the same device alone at VSG = VDD and VSD = 50 mV, where I = beta (VSG - Vth - VSD/2) VSD. The figures are given in the table below.

===============  =============
figure           value
===============  =============
corner           typ_1p20V_25C
W / L (um)       0.3 / 1
Vth (V)          0.3577
beta (uA/V2)     32.299
square law (uA)  11.4569
simulated (uA)   10.3764
difference (%)   +10.41
===============  =============

Figures from ``axstil standby``, input digest 8ee4cfd60a7f.
