Design failures and their fixes
===============================

Each entry gives what was seen, its cause and the fix. Figures are schematic
runs of ``signoff sim`` unless stated.

OTA
---

Mirror copies of another finger width
   The fixed tail (9.8/1, one finger) copied from a 1.4/1 diode gave 8 uA
   instead of 14 uA; the CMFB ran out of range and x1, x2 fell to 0.2 V with
   both outputs at VDD. Cause: the narrow-width effect of the kit's MOS models.
   Fix: every copy is built from fingers of its reference's width (``nf``).

Design numbers from a plain ngspice run
   Outside ``signoff sim`` the multi-finger devices carried other currents
   (sinks 17.0 uA against 15.8 uA), the pair 10.2 uA against 8.9 uA and the
   output common mode was 13 mV off once the flow ran it. Cause: the flow's
   ``.spiceinit`` sets ``ngbehavior=hsa``, which changes how ``nf`` is taken.
   Fix: size with that ``.spiceinit`` (``SPICE_USERINIT_DIR``) or with
   ``signoff sim`` itself.

CMFB loop not broken at the pins
   A common-mode injection at VOP and VON measures only the path through Cint,
   because the CMFB closes inside the cell. Injecting at VCM instead read a loop
   gain of only 40 dB at 1 kHz: the CMFB tail's output conductance turns VCM's
   common mode into a differential error at the sense pair. Fix: ``ota_loop``
   takes the two halves of the CMFB loop in the closed loop with AC currents
   into the cell's nets ``vcms`` and ``cmd`` and multiplies them
   (``odedrive/ota_loop.py``).

Positive common-mode loop through Cint and the tail
   At ss_cold the CMFB return half showed a right-half-plane pole and the
   unwrapped margin read 433 deg. Cause: the output common mode reaches the
   pair's gates through Cint, the tail follows, and the lvt tail devices near
   triode (6.4 uS) gave the loop output CM -> tail current -> x CM -> output CM
   a positive gain of about 6 between 10 Hz and 50 kHz. Fix: tail devices of
   pfet_01v8 at low density (MT 112/4, MPA 40/1, 0.1 to 0.2 uS and 0.5 to
   0.9 uS) and the pair at 0.08 uA/sq for 50 mV more headroom; that loop now
   peaks at -15 dB. ``ota_loop`` holds the OTA's input common mode for the CMFB
   runs and measures this outer loop on its own at the pins, so the two runs
   factor the whole common-mode loop.

Open-loop gain read at its unity crossing
   In the network the ratio (VOP - VON)/(VGP - VGN) tends to -1 above about
   10 MHz, because Cint carries the other input straight to each output, so its
   unity crossing read 113 MHz. Fix: ``ota_ac`` gives the GBW as |A| f at
   100 kHz, where A falls at 20 dB/decade with -90 deg; the loop's own
   crossover and margin are ``ota_loop``'s.
