THD+N over level and frequency
==============================

1. Record
---------

The table gives the model's THD+N in % from one fit of the block runs at tt
(1.8 V, 27 C). The input is a sine sized for each peak at the load, and each
record holds at least 20 ms and two whole cycles after a 2 ms settle. Besides
the harmonics, the residue holds the modulator's idle tones and, as an
estimate of the noise, a seeded sequence sized from the noise bench's .noise
figure (40.5 uVrms at the load). The sweep ran in 3.8 minutes
under ``make thd-long``, and 0 points failed.

THD+N (%) at each level and frequency is given below.

==================  ========  ======  ======  =======  =======  ========  ========
level               peak (V)  20 Hz   100 Hz  1000 Hz  5000 Hz  10000 Hz  20000 Hz
==================  ========  ======  ======  =======  =======  ========  ========
1 mW                0.253     0.0247  0.0358  0.1342   0.1713   0.0269    0.0383
3 mW                0.438     0.0148  0.0211  0.0828   0.0931   0.0157    0.0213
10 mW               0.800     0.0081  0.0130  0.0337   0.0489   0.0086    0.0124
20 mW               1.131     0.0058  0.0094  0.0210   0.0340   0.0061    0.0089
full scale (33 mW)  1.454     0.0045  0.0077  0.0152   0.0207   0.0047    0.0069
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
GBW                              11.49 MHz
Vpp / VDD                        0.1664
droop                            4.57 %
comparator delay, rise and fall  7.53 and 4.76 ns
dead time, rise and fall         3.64 and 1.19 ns
Ron, pfet and nfet               0.476 and 0.359 ohm
===============================  ================

.. image:: thd_long.png
