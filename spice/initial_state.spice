* ----------------------------------------------------------------------------
* initial_state.spice   written running state of a whole-loop run
* ----------------------------------------------------------------------------

* The run starts at a carrier peak, where both halves are in the middle of
* their low phase and each inductor carries its average current. The filter
* capacitors sit at their DC values, so the common mode, which rings at
* 28 kHz with a Q near 35, starts still. With state = 0 every value is zero,
* which is a power-up from an unpowered bench. The servo's integrator
* (xsrv.int), which CTR follows, starts with no charge on its capacitor
* (xsrv.int and xsrv.iz at xsrv.avg, the OTA outputs' average), and its
* sense nodes (xsrv.s1, xsrv.sense), which hold the bridge common mode, at
* VDD/2. The OTA's second-stage gates (xota.x1, x2) and Miller nodes (m1,
* m2) are written too: the operating point leaves them near 0.2 V, and
* released there both outputs rail for about 10 us. Their running value is
* 0.67 V (ff_hot) to 0.72 V (ss_cold).

.param state=1
.param vcm_start={state * vsupply / 2}
.param vbridge={state * 1.5 * vin}

.ic v(xflt.flux_p)={100 * vbridge * 2 / 33}  v(xflt.flux_n)={-100 * vbridge * 2 / 33}
.ic v(loadp)={vcm_start + vbridge * 32 / 33}  v(loadn)={vcm_start - vbridge * 32 / 33}
.ic v(xdut.vop)={vcm_start + state * 0.25 * vin}  v(xdut.von)={vcm_start - state * 0.25 * vin}
.ic v(xdut.vgp)={state * (0.45 + vsupply / 8)}  v(xdut.vgn)={state * (0.45 + vsupply / 8)}
.ic v(xdut.tri)={vcm_start + state * vsupply / 12}  v(xdut.ctr)={vcm_start}
.ic v(xdut.xsrv.int)={vcm_start}  v(xdut.xsrv.iz)={vcm_start}  v(xdut.xsrv.avg)={vcm_start}
.ic v(xdut.xsrv.s1)={vcm_start}  v(xdut.xsrv.sense)={vcm_start}
.ic v(xdut.xota.x1)={state * 0.7}  v(xdut.xota.x2)={state * 0.7}
.ic v(xdut.xota.m1)={state * 0.7}  v(xdut.xota.m2)={state * 0.7}
