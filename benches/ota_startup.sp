ota_startup: the OTA and its integrator network from a supply ramp
* ----------------------------------------------------------------------------
* The supply ramps from 0 V to vdd in 10 us with every node at 0 V, and the
* bias cell starts with it and gives IBIAS and VCM. The modulator is its
* linearized gain with no filter, clipped to the rails as the bridge is:
* OUTP, OUTN = VDD/2 +- 3 (VOP - VON). The input carries 0.1 V differential,
* so the outputs must settle 50 mV apart around VCM.
* A folded cascode with a CMFB on its tail could latch with x1, x2 at a rail;
* this run shows it does not: settle_us is the last time, from the start of
* the ramp, that the output common
* mode is more than 10 mV from VCM or VOP - VON more than 1 mV from its final
* value, and the OTA's final supply and IBIAS currents show the bias flowing.
* ----------------------------------------------------------------------------
.include ota_network.spice
.param vid=0.1

vsup vdd 0 pwl(0 0 10u {vdd})
bbp outp 0 v='max(0, min(v(vdd), v(vdd)/2 + 3*(v(lp)-v(ln))))'
bbn outn 0 v='max(0, min(v(vdd), v(vdd)/2 - 3*(v(lp)-v(ln))))'

.tran 20n 200u uic
.control
run
let cmerr = abs((v(vop)+v(von))/2-v(vcmr))
let vod = v(vop)-v(von)
meas tran vod_end find vod at=199u
let doderr = abs(vod-vod_end)
meas tran cm_settle when cmerr=0.01 fall=last
meas tran dm_settle when doderr=0.001 fall=last
let settle_us = 1e6*max(cm_settle, dm_settle)
meas tran idd_end find i(vmdut) at=199u
meas tran ibias_end find i(vmib) at=199u
let vod_mv = 1000*vod_end
let idd_ua = 1e6*idd_end
let ibias_ua = 1e6*ibias_end
let vocm_err_mv = 1000*(((v(vop)+v(von))/2-v(vcmr))[length(vod)-1])
print settle_us vod_mv vocm_err_mv idd_ua ibias_ua
rusage time
.endc
.end
