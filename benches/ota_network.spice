* ----------------------------------------------------------------------------
* ota_network.spice   the OTA in its integrator network, shared by the ota_* benches
* ----------------------------------------------------------------------------
* The deck gives the supply source (node vdd) and drives the bridge nodes outp
* and outn with its own linearized modulator. Per side, as in the architecture:
* Rin 200 kohm from the input and Rf 600 kohm from the opposite bridge node into
* VGP (INP, OUTN) and VGN (INN, OUTP), Cint 20 pF from VGP to VON and from VGN
* to VOP, and a comparator gate on each output, estimated as a 0.3 pF kit
* capacitor until the comparator lands. Rin and Rf are res_high_po 1 um wide
* (325 ohm/sq), Cint and the gate estimate cap_mim_m3_1 (2 fF/um2).
*
* vgp, vgn   the network's summing nodes; vgpo, vgno the OTA's inputs. They are
*            equal unless a deck sets the gain of ehp and ehn to -1, which holds
*            the OTA's input common mode at its DC value for AC (used by ota_loop
*            to open the outer common-mode path while it measures the CMFB loop).
* vop, von   the OTA's outputs; lp, ln the load side of the loop-break sources
*            vip, vin (0 V) and ammeters vmp, vmn, with current injectors iip,
*            iin between them. All are zero unless a deck turns them on.
* ics, icd   AC current injectors into the OTA's CMFB sense node (vcms) and
*            mirror node (cmd), zero unless a deck turns them on.

.param vicm=0.6 vid=0

vss vss 0 0
* VCM: VDD/2 as the bias cell's divider gives it, following the supply
ecm vcmr 0 vdd 0 0.5
* IBIAS: a 2 uA sink until the bias cell lands; tanh lets it collapse near 0 V
* like a transistor sink, so a supply ramp from 0 V starts cleanly
bib ibias vss i='2u*tanh(v(ibias)/0.05)'

xdut vdd vss vgpo vgno vop von vcmr ibias ota

* input CM hold, off (gain 0) unless a deck turns it on
ecm1 gcm1 0 vgp 0 0.5
ecm2 gcm gcm1 vgn 0 0.5
rgl gcm gl 1meg
cgl gl 0 1
ehp vgpo vgp gcm gl 0
ehn vgno vgn gcm gl 0

* loop break at the outputs
vip lpi vop dc 0 ac 0
vin lni von dc 0 ac 0
iip 0 lpi dc 0 ac 0
iin 0 lni dc 0 ac 0
vmp lpi lp 0
vmn lni ln 0
ics 0 xdut.vcms dc 0 ac 0
icd 0 xdut.cmd dc 0 ac 0

* loads: comparator gate and Cint
xccp lp vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xccn ln vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcip vgp ln sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
xcin vgn lp sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

* load: the servo's averaging units; its integrator capacitor on AVG goes
* to a current-driven node and carries no current of its own
xavp lp avg vss sky130_fd_pr__res_high_po W=0.35 L=342
xavn ln avg vss sky130_fd_pr__res_high_po W=0.35 L=342

* input: 100 ohm per side at vicm common mode
vcmin icm 0 {vicm}
vinp inp0 icm dc {vid/2} ac 0
vinn inn0 icm dc {-vid/2} ac 0
rsp inp0 inp 100
rsn inn0 inn 100
xrinp inp vgp vss sky130_fd_pr__res_high_po W=1 L=615
xrinn inn vgn vss sky130_fd_pr__res_high_po W=1 L=615
xrfp outn vgp vss sky130_fd_pr__res_high_po W=1 L=1846
xrfn outp vgn vss sky130_fd_pr__res_high_po W=1 L=1846
