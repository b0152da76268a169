* ----------------------------------------------------------------------------
* odedrive.spice   top level of the class-D earpiece driver
* ----------------------------------------------------------------------------

.subckt odedrive INP INN CLK OUTP OUTN SAMP_A SAMP_B VDD VSS PVDD PVSS

* ----------------------------------------------------------------------------
* Integrator network
* ----------------------------------------------------------------------------

* Rin is one 200 kohm unit and Rf three in series, so the 3.0 V/V ratio is
* set by unit matching alone
XRINP  INP   VGP   VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRFP1  OUTN  rfp1  VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRFP2  rfp1  rfp2  VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRFP3  rfp2  VGP   VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRINN  INN   VGN   VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRFN1  OUTP  rfn1  VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRFN2  rfn1  rfn2  VSS sky130_fd_pr__res_high_po w=1 l=614.6
XRFN3  rfn2  VGN   VSS sky130_fd_pr__res_high_po w=1 l=614.6

* top plate on the virtual ground, bottom plate on the low-impedance output
XCINTP VGP   VON   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCINTN VGN   VOP   sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------

XOTA   VDD VSS VGP VGN VOP VON VCM IOTA ota
XCMPA  VDD VSS VOP TRI PWM_A ICMP comparator
XCMPB  VDD VSS VON TRI PWM_B ICMP comparator
XCAR   VDD VSS CLK TRI CTR ICAR carrier
XSRV   VDD VSS OUTP OUTN VCM CTR ISRV VOP VON cm_servo
XBIAS  VDD VSS VCM IOTA ICMP ICAR ISRV bias

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

XDRVA  VDD VSS PVDD PVSS PWM_A GP_A GN_A driver
XDRVB  VDD VSS PVDD PVSS PWM_B GP_B GN_B driver
XBRA   PVDD PVSS GP_A GN_A OUTP bridge
XBRB   PVDD PVSS GP_B GN_B OUTN bridge
XDEC   VDD VSS PVDD PVSS decap

* ----------------------------------------------------------------------------
* Self-test samplers
* ----------------------------------------------------------------------------

XSMPA  VDD VSS OUTP SAMP_A sampler
XSMPB  VDD VSS OUTN SAMP_B sampler

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* routing estimates, to be replaced by extraction once the core is drawn
CWVOP  VOP   VSS 40f
CWVON  VON   VSS 40f
CWTRI  TRI   VSS 60f
CWPWMA PWM_A VSS 20f
CWPWMB PWM_B VSS 20f
CWGPA  GP_A  PVSS 0.3p
CWGNA  GN_A  PVSS 0.2p
CWGPB  GP_B  PVSS 0.3p
CWGNB  GN_B  PVSS 0.2p
CWOUTP OUTP  PVSS 1.5p
CWOUTN OUTN  PVSS 1.5p

.ends odedrive
