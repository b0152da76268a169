* ----------------------------------------------------------------------------
* bench_models.spice   supply, sources, filter and receiver
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply network
* ----------------------------------------------------------------------------

* VSRC is the source node and ground its return; the ripple and steps are
* applied there, so both rails carry them. VMxxx measure each pin's current
* (into the IP for VDD and PVDD, out of it for VSS and PVSS), which is also
* the current of that pin's inductor. The inductors' starting currents act
* only in a run with uic, which would otherwise restart them at zero.
.subckt supply_network VSRC VDD VSS PVDD PVSS ivdd=0 ipvdd=0 ivss=0 ipvss=0
RSRC   VSRC   pkg     0.1
CPKG   pkg    pkg_esr 1u
RPKG   pkg_esr 0      20m
LVDD   pkg    vdd_l   1n ic={ivdd}
RVDD   vdd_l  vdd_m   50m
VMVDD  vdd_m  VDD     0
LPVDD  pkg    pvdd_l  1n ic={ipvdd}
RPVDD  pvdd_l pvdd_m  50m
VMPVDD pvdd_m PVDD    0
LVSS   vss_l  0       1n ic={ivss}
RVSS   vss_m  vss_l   50m
VMVSS  VSS    vss_m   0
LPVSS  pvss_l 0       1n ic={ipvss}
RPVSS  pvss_m pvss_l  50m
VMPVSS PVSS   pvss_m  0
.ends supply_network

* ----------------------------------------------------------------------------
* Audio input
* ----------------------------------------------------------------------------

* differential source, 100 ohm a side, at a 0.6 V common mode; VSP is the
* noise bench's input, and a deck gives both sides a tone by altering their
* sine's amplitude and frequency, which are 0 and 1 kHz here
.subckt input_source INP INN vin=0 vcm=0.6
VSP    inp_s  0 dc {vcm + vin/2} ac 1 sin({vcm + vin/2} 0 1k)
RSP    inp_s  INP 100
VSN    inn_s  0 dc {vcm - vin/2} sin({vcm - vin/2} 0 1k)
RSN    inn_s  INN 100
.ends input_source

* as input_source, stepping to vburst from ton to toff with 1 us ramps
.subckt input_burst INP INN vin=0 vburst=0 ton=1 toff=2 vcm=0.6
VSP    inp_s  0 pwl(0 {vcm + vin/2} {ton} {vcm + vin/2} {ton + 1u} {vcm + vburst/2}
+                   {toff} {vcm + vburst/2} {toff + 1u} {vcm + vin/2})
RSP    inp_s  INP 100
VSN    inn_s  0 pwl(0 {vcm - vin/2} {ton} {vcm - vin/2} {ton + 1u} {vcm - vburst/2}
+                   {toff} {vcm - vburst/2} {toff + 1u} {vcm - vin/2})
RSN    inn_s  INN 100
.ends input_burst

* ----------------------------------------------------------------------------
* Switching clock
* ----------------------------------------------------------------------------

* 0 to vhigh with 2 ns edges through 50 ohm; it rises at t = 0 and, with
* pulses above 0, stops low after that many periods
.subckt clock_source CLK fsw=450k vhigh=1.8 pulses=0
VCLK   clk_s  0 pulse(0 {vhigh} 0 2n 2n {0.5/fsw - 2n} {1/fsw} {pulses})
RCLK   clk_s  CLK 50
.ends clock_source

* ----------------------------------------------------------------------------
* Output filter and receiver
* ----------------------------------------------------------------------------

* 180 uH written as a flux integrator (FLUX = 100 x current, in V), so that a
* deck can set its starting current with .ic v(xflt.flux_p). A plain inductor
* is a short in the operating point, where the bridge sits at a rail and the
* current through it would be amperes.
.subckt filter_inductor A B FLUX
BL     A      B      i = v(FLUX) / 100
GFLUX  0      FLUX   A B 1
CFLUX  FLUX   0      1.8u
.ends filter_inductor

* VMLx measure each inductor's current, from the bridge to the load
.subckt filter_receiver OUTP OUTN LOADP LOADN
XLFP   OUTP   lfp_r  flux_p filter_inductor
RFP    lfp_r  lfp_m  0.5
VMLP   lfp_m  LOADP  0
CFP    LOADP  0      175n
XLFN   OUTN   lfn_r  flux_n filter_inductor
RFN    lfn_r  lfn_m  0.5
VMLN   lfn_m  LOADN  0
CFN    LOADN  0      175n
RRCV   LOADP  LOADN  32
.ends filter_receiver
