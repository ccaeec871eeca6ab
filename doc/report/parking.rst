.. Written by axstil parking (inputs 8ee4cfd60a7f); do not edit.
.. ----------------------------------------------------------------------
.. parking.rst    Parking vectors of the 16-bit adders
.. ----------------------------------------------------------------------

Parking vectors
===============

A block that waits can hold its inputs at the vector that leaks least. In a ripple-carry adder the carry into each stage follows from the operands below it, so the parking vector of the 16-bit adder of every style is found by a dynamic program over the carry, not taken from the best state of one cell. Each stage adds the standby power of its full adder in its own state, every source counted, and the kit inverters that make the complement inputs of a differential adder add theirs. Vectors are ordered by A * 2^(N+1) + B * 2 + CI, and of two vectors of equal power the lower is taken.

1. 16-bit adders
----------------

The parking vector, the worst vector and the mean over every operand vector of each style's 16-bit adder are given in the table below, with the power saved against the mean.

===============  ===========  ========================  ========  ========================  ========  ========  =========  =========
corner           style        parking vector            power     worst vector              power     mean      saved (%)  inverters
===============  ===========  ========================  ========  ========================  ========  ========  =========  =========
typ_1p20V_25C    SCMOS        A=0x0000, B=0xFFFF, CI=0  7.385 nW  A=0x0000, B=0x0000, CI=0  8.8 nW    8.087 nW  8.7        0
typ_1p20V_25C    DCVSL        A=0x0000, B=0x0000, CI=0  5.011 nW  A=0xFFFF, B=0xFFFF, CI=1  6.376 nW  5.54 nW   9.5        33
typ_1p20V_25C    DCVSPG       A=0x0000, B=0x0000, CI=0  7.125 nW  A=0xFFFF, B=0xFFFF, CI=1  8.663 nW  8.354 nW  14.7       33
typ_1p20V_25C    PPCL         A=0x0000, B=0x0000, CI=0  6.068 nW  A=0xFFFF, B=0xFFFF, CI=1  7.228 nW  6.66 nW   8.9        33
typ_1p20V_25C    pseudo-NMOS  A=0x0000, B=0x0000, CI=0  996.5 uW  A=0x0000, B=0xFFFF, CI=1  1.196 mW  1.071 mW  7.0        0
typ_1p20V_25C    reference    A=0xFFFE, B=0x0000, CI=1  12.24 nW  A=0xFFFF, B=0xFFFF, CI=1  14.08 nW  13.14 nW  6.8        0
slow_1p08V_125C  SCMOS        A=0xFFFE, B=0x0000, CI=1  42.61 nW  A=0xFFFF, B=0xFFFF, CI=1  51.89 nW  46.88 nW  9.1        0
slow_1p08V_125C  DCVSL        A=0x0000, B=0x0000, CI=0  21.33 nW  A=0xFFFF, B=0xFFFF, CI=1  32.12 nW  26.67 nW  20.0       33
slow_1p08V_125C  DCVSPG       A=0x0000, B=0x0000, CI=0  36.95 nW  A=0xFFFF, B=0xFFFF, CI=1  49.46 nW  46.15 nW  19.9       33
slow_1p08V_125C  PPCL         A=0x0000, B=0x0000, CI=0  27.31 nW  A=0xFFFF, B=0xFFFF, CI=1  37.4 nW   32.32 nW  15.5       33
slow_1p08V_125C  pseudo-NMOS  A=0x0000, B=0x0000, CI=0  488.8 uW  A=0x0000, B=0xFFFF, CI=1  586.6 uW  525.5 uW  7.0        0
slow_1p08V_125C  reference    A=0x0000, B=0xFFFF, CI=0  59.03 nW  A=0xFFFF, B=0xFFFF, CI=1  72.76 nW  66.09 nW  10.7       0
===============  ===========  ========================  ========  ========================  ========  ========  =========  =========

The parking vector of typ_1p20V_25C is given in the table below with its power at slow_1p08V_125C, beside the parking power of slow_1p08V_125C itself.

===========  ========================  ========================  =================  ==========
style        vector of typ_1p20V_25C   power at slow_1p08V_125C  own parking power  excess (%)
===========  ========================  ========================  =================  ==========
SCMOS        A=0x0000, B=0xFFFF, CI=0  44.63 nW                  42.61 nW           +4.73
DCVSL        A=0x0000, B=0x0000, CI=0  21.33 nW                  21.33 nW           +0.00
DCVSPG       A=0x0000, B=0x0000, CI=0  36.95 nW                  36.95 nW           +0.00
PPCL         A=0x0000, B=0x0000, CI=0  27.31 nW                  27.31 nW           +0.00
pseudo-NMOS  A=0x0000, B=0x0000, CI=0  488.8 uW                  488.8 uW           +0.00
reference    A=0xFFFE, B=0x0000, CI=1  61.21 nW                  59.03 nW           +3.70
===========  ========================  ========================  =================  ==========

One vector serves both corners for DCVSL, DCVSPG, PPCL and pseudo-NMOS. The vector of typ_1p20V_25C costs 4.73% for SCMOS and 3.70% for reference more at slow_1p08V_125C than the parking vector of slow_1p08V_125C.

2. Break-even idle time
-----------------------

Parking pays only when the block waits longer than the energy of moving its inputs to the parking state and back, over the power it saves. The mean of that round trip over every other legal state of each full adder, taken from its Liberty, and the break-even idle time against the mean state are given in the table below.

===============  ===========  =============  ======================  ==========  ==========
corner           style        parking state  saved against the mean  round trip  break-even
===============  ===========  =============  ======================  ==========  ==========
typ_1p20V_25C    SCMOS        010            43.84 pW                155.2 fJ    3.54 ms
typ_1p20V_25C    DCVSL        100            7.571 pW                624.5 fJ    82.49 ms
typ_1p20V_25C    DCVSPG       000            34.54 pW                366.1 fJ    10.6 ms
typ_1p20V_25C    PPCL         111            6.813 pW                426.4 fJ    62.58 ms
typ_1p20V_25C    pseudo-NMOS  000            4.677 uW                106.3 fJ    22.73 ns
typ_1p20V_25C    reference    001            62.18 pW                130.1 fJ    2.092 ms
slow_1p08V_125C  SCMOS        001            345.1 pW                124.3 fJ    360.3 us
slow_1p08V_125C  DCVSL        111            12.86 pW                526.1 fJ    40.9 ms
slow_1p08V_125C  DCVSPG       000            221.2 pW                305.7 fJ    1.382 ms
slow_1p08V_125C  PPCL         111            36.61 pW                342.1 fJ    9.343 ms
slow_1p08V_125C  pseudo-NMOS  000            2.294 uW                85.16 fJ    37.13 ns
slow_1p08V_125C  reference    010            441.1 pW                86.87 fJ    197 us
===============  ===========  =============  ======================  ==========  ==========

The energy of a move counts the internal energy of every arc of each toggling input at the middle slew, and C times VDD squared for every node that rises, an input pin or a load of 20 fF on an output. A pseudo-NMOS adder's power is mostly the static current of its loads, so it pays back in nanoseconds.

