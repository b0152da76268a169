* ----------------------------------------------------------------------------
* ota_network.spice   the OTA in its integrator network, with its neighbours
* ----------------------------------------------------------------------------
* The deck gives the supply source (node vdd) and drives the bridge nodes outp
* and outn with its own linearized modulator. Per side, as in the architecture:
* Rin 200 kohm from the input and Rf 600 kohm from the opposite bridge node into
* VGP (INP, OUTN) and VGN (INN, OUTP), Cint 20 pF from VGP to VON and from VGN
* to VOP. The bias cell gives IBIAS and VCM, and each output drives the INP of
* one comparator, whose INN sits on a TRI node held at VDD/2.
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
* vmdut      ammeter of the OTA's supply; vmib of its IBIAS, into the bias cell.

.param vicm=0.6 vid=0

vss vss 0 0

* OTA
vmdut vdd   vdut 0
vmib  ibias iota 0
xdut  vdut  vss  vgpo vgno vop von vcmr ibias ota

* bias cell
xbias vdd vss vcmr iota icmp icar isrv bias

* carrier and servo bias, a diode-connected pfet each
xlcar icar icar vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsrv isrv isrv vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparators on ICMP
xcmpa vdd vss lp tri pwma icmp comparator
xcmpb vdd vss ln tri pwmb icmp comparator

* The carrier is not run, so TRI holds still at VDD/2 through the centring
* resistor. Ccar and Rcen are the carrier's own sizes, which keeps TRI an AC
* ground for the comparators' inputs as the running carrier is. TRI is
* centred on a divider of its own. Centred on VCM, it let VCM follow the
* output common mode through the comparators' inputs, and the CMFB loop's
* gain in ota_loop read negative at 1 kHz.
xccar tri vss     sky130_fd_pr__cap_mim_m3_1 W=47   L=47 MF=1
xrcen tri ctr vss sky130_fd_pr__res_high_po  W=0.35 L=2052
xrct  vdd ctr vss sky130_fd_pr__res_high_po  W=0.35 L=342
xrcb  ctr vss vss sky130_fd_pr__res_high_po  W=0.35 L=342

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

* load: Cint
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
