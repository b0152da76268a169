ota_offset: input-referred offset of the OTA with mismatch, in its integrator network
* ----------------------------------------------------------------------------
* Run with mismatch (signoff sim ... --samples 20). The loop closes at DC
* through the linearized modulator (VDD/Vpp = 6 behind a 1 Hz pole) with both
* inputs at 0.6 V, so the OTA settles where its own output difference is a few
* millivolts; the difference at its inputs is then its offset plus that over
* A0, which is its input-referred offset to well under a microvolt.
* offset_mv is signed: VGP - VGN at balance. vocm_mv is the output common mode
* less VCM, and idd_ua the OTA's own supply current.
* ----------------------------------------------------------------------------
.include ota_network.spice

vsup vdd 0 {vdd}
ediff d0 0 lp ln 1
rlp d0 dl 1meg
clp dl 0 0.159u
ehb hb 0 vdd 0 0.5
ebp outp hb dl 0 3
ebn outn hb dl 0 -3

.control
op
let offset_mv = 1000*(v(vgpo)-v(vgno))
let vocm_mv = 1000*((v(vop)+v(von))/2-v(vcmr))
let idd_ua = 1e6*i(vmdut)
print offset_mv vocm_mv idd_ua
.endc
.end
