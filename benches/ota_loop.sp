ota_loop: the OTA in its integrator network, its loops broken by injection
* ----------------------------------------------------------------------------
* Differential loop: Middlebrook's double injection at the OTA's outputs, a
* series voltage run and a shunt current run, driven in antiphase on the two
* sides. Both loops through Cint pass there; the Miller loops stay closed.
*
* CMFB loop: it closes inside the cell (VOP, VON -> RS1, RS2 -> vcms -> MCA ->
* cmd -> MPA -> tail), so no injection at the pins breaks it. It is measured
* as the product of its two halves, each taken in the closed loop by an AC
* current into the node at the start of that half: F = -v(cmd)/v(vcms) with
* the current into vcms, B = v(vcms)/v(cmd) with the current into cmd, and
* T = F B, the return ratio of the sense pair MCA/MCB. For these two runs the
* OTA's input common mode is held at its DC value (ehp, ehn), so the outer
* common-mode path through Cint and the tail is open.
*
* Outer common-mode loop: Middlebrook's injection at the outputs in common mode,
* with the CMFB closed. Together the two common-mode runs factor the whole
* common-mode loop, (1 + T_cmfb | outer open) (1 + T_outer | cmfb closed).
*
* The bridge nodes are AC grounds at VDD/2 (the bridge is a low impedance).
* The DC operating point needs the outer loop closed, so the modulator is
* linearized as its gain VDD/Vpp = 6, as in the architecture's noise bench,
* behind a 1 Hz pole: the bridge follows 6 (VOP - VON) at DC only.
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
* differential, series voltage run
alter vip acmag=1
alter vin acmag=1
alter @vin[acphase]=180
ac dec 40 1k 1g
let drive = v(lpi)-v(lni)
let back = v(vop)-v(von)
wrdata dm_v.txt drive back
* differential, shunt current run
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
alter @iin[acphase]=180
ac dec 40 1k 1g
let drive = i(vmp)-i(vmn)
let back = i(vin)-i(vip)
wrdata dm_i.txt drive back
* outer common-mode loop, series voltage run
alter iip acmag=0
alter iin acmag=0
alter @vin[acphase]=0
alter @iin[acphase]=0
alter vip acmag=1
alter vin acmag=1
ac dec 40 1k 1g
let drive = v(lpi)+v(lni)
let back = v(vop)+v(von)
wrdata cmo_v.txt drive back
* outer common-mode loop, shunt current run
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
ac dec 40 1k 1g
let drive = i(vmp)+i(vmn)
let back = -i(vip)-i(vin)
wrdata cmo_i.txt drive back
* CMFB loop with the input common mode held: forward half, then return half
alter iip acmag=0
alter iin acmag=0
alter @ehp[gain]=-1
alter @ehn[gain]=-1
alter ics acmag=1
ac dec 40 1k 1g
let drive = v(xdut.vcms)
let back = v(xdut.cmd)
wrdata cm_f.txt drive back
alter ics acmag=0
alter icd acmag=1
ac dec 40 1k 1g
let drive = v(xdut.cmd)
let back = -v(xdut.vcms)
wrdata cm_b.txt drive back
rusage time
.endc
.end
