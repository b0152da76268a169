ota_ac: open-loop differential gain of the OTA, loaded, in its integrator network
* ----------------------------------------------------------------------------
* A(f) = (VOP - VON) / (VGP - VGN) is taken at the OTA's own pins while it sits
* in its network, so its loads are the real ones: the comparator input, Cint in
* series with the other side's input, the network resistors and its own CMFB
* sense. The DC operating point closes through the linearized modulator
* (VDD/Vpp = 6 behind a 1 Hz pole, as in ota_loop); the AC drive is a
* differential input at INP and INN. A0 is |A| at 1 Hz, below the OTA's
* dominant pole. The GBW is the gain-bandwidth product |A| f at 100 kHz, where A
* falls at 20 dB/decade with -90 deg (phase_100k_deg shows it). The unity-gain
* crossing itself is not read here: in the network, Cint carries the other
* input straight to each output, so above about 10 MHz the ratio at the pins
* tends to -1 whatever the OTA does; the loop's own crossover and margin are
* ota_loop's.
* The second point sets the outputs at VDD/2 +- 0.35 V (the output swing of the
* budget) with vid = 0.2 V and the modulator's DC gain lowered to 0.857, so that
* VOP - VON = 3 vid / 0.857 = 0.70 V, and reads A0 again.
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
alter vinp acmag=0.5
alter vinn acmag=0.5
alter @vinn[acphase]=180
ac dec 20 1 1g
let a = (v(vop)-v(von))/(v(vgpo)-v(vgno))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=1
meas ac a_100k_db find adb at=100k
meas ac phase_100k_deg find aph at=100k
let gbw_mhz = 0.1*10^(a_100k_db/20)
print gbw_mhz
* outputs at VDD/2 +- 0.35 V
alter vinp dc=0.1
alter vinn dc=-0.1
alter @ebp[gain]=0.4286
alter @ebn[gain]=-0.4286
op
let swing_vod = v(vop)-v(von)
let swing_vocm = (v(vop)+v(von))/2
print swing_vod swing_vocm
ac dec 20 1 10
let a2 = db((v(vop)-v(von))/(v(vgpo)-v(vgno)))
meas ac a0_swing_db find a2 at=1
rusage time
.endc
.end
