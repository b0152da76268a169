ota_cm: input common-mode range of the OTA at the ripple trough of the supply
* ----------------------------------------------------------------------------
* The supply sits 50 mV under the corner's vdd, the trough of 100 mVpp ripple:
* 1.57 V at ss_cold. The OTA works in its integrator network with the DC loop
* closed through the linearized modulator (as in ota_loop); the input source's
* common mode is swept from 0 to 2 V, which moves the summing nodes from about
* 0.2 V to 1.7 V (VG = 0.75 vin + 0.25 VDD/2).
* Printed against VG common mode: the voltage across the tail (VDD - tail),
* the current of one pair device (schematic device XMI1; with an extracted OTA
* run this bench with --schematic), its density over W/L = 288/2.4 and the
* output common mode less VCM. cm_high_v is the VG common mode at which the
* tail keeps 0.12 V (DR10); cm_low_v the lowest VG common mode swept at which
* the pair current is still within 1% of its value at 0.65 V.
* ----------------------------------------------------------------------------
.include ota_network.spice

vsup vdd 0 {vdd-0.05}
ediff d0 0 lp ln 1
rlp d0 dl 1meg
clp dl 0 0.159u
ehb hb 0 vdd 0 0.5
ebp outp hb dl 0 3
ebn outn hb dl 0 -3

.control
save v(vdd) v(xdut.tail) v(vgpo) v(vgno) v(vop) v(von) v(vcmr) @m.xdut.xmi1.msky130_fd_pr__pfet_01v8_lvt[id]
dc vcmin 0 2 0.005
let vg = (v(vgpo)+v(vgno))/2
let vt = v(vdd)-v(xdut.tail)
let ip = 1e6*@m.xdut.xmi1.msky130_fd_pr__pfet_01v8_lvt[id]
let err = 1000*((v(vop)+v(von))/2-v(vcmr))
meas dc supply_v find v(vdd) at=0.5
meas dc tail_v_061 find vt when vg=0.61
meas dc tail_v_069 find vt when vg=0.69
meas dc tail_v_077 find vt when vg=0.77
meas dc pair_ua_061 find ip when vg=0.61
meas dc pair_ua_069 find ip when vg=0.69
meas dc pair_ua_065 find ip when vg=0.65
meas dc vocm_err_061_mv find err when vg=0.61
meas dc vocm_err_069_mv find err when vg=0.69
meas dc cm_high_v find vg when vt=0.12
let pair_ua_per_sq = pair_ua_069/120
print pair_ua_per_sq
let ok = abs(ip/pair_ua_065 - 1) lt 0.01
let k = length(vg) - 1
let cm_low_v = vg[k]
while k ge 0
  if ok[k] gt 0.5
    let cm_low_v = vg[k]
  else
    if vg[k] lt 0.65
      break
    end
  end
  let k = k - 1
end
print cm_low_v
rusage time
.endc
.end
