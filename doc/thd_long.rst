THD+N over level and frequency
==============================

1. Record
---------

The table gives the model's THD+N in % from one fit of the block runs at tt
(1.8 V, 27 C). The input is a sine sized for each peak at the load, and each
record holds at least 20 ms and two whole cycles after a 2 ms settle. Besides
the harmonics, the residue holds the modulator's idle tones and, as an
estimate of the noise, a seeded sequence sized from the noise bench's .noise
figure (40.5 uVrms at the load). The sweep ran in 2.6 minutes
under ``make thd-long``, and 0 points failed.

THD+N (%) at each level and frequency is given below.

==================  ========  ======  ======  =======  =======  ========  ========
level               peak (V)  20 Hz   100 Hz  1000 Hz  5000 Hz  10000 Hz  20000 Hz
==================  ========  ======  ======  =======  =======  ========  ========
1 mW                0.253     0.0234  0.0288  0.1577   0.4103   0.0268    0.0362
3 mW                0.438     0.0137  0.0193  0.1199   0.2519   0.0154    0.0210
10 mW               0.800     0.0076  0.0127  0.0785   0.1370   0.0084    0.0116
20 mW               1.131     0.0055  0.0102  0.0579   0.0902   0.0060    0.0082
full scale (33 mW)  1.454     0.0043  0.0087  0.0452   0.0587   0.0046    0.0064
==================  ========  ======  ======  =======  =======  ========  ========

2. Fit
------

The fit that every point shares is listed below.

===============================  ================
parameter                        value
===============================  ================
Rin                              200.12 kohm
Rf                               600.06 kohm
Cint                             20.06 pF
A0                               110.3 dB
GBW                              11.48 MHz
Vpp / VDD                        0.1732
droop                            4.81 %
comparator delay, rise and fall  7.53 and 4.76 ns
dead time, rise and fall         3.86 and 1.41 ns
Ron, pfet and nfet               0.476 and 0.359 ohm
===============================  ================

.. image:: thd_long.png
