* ----------------------------------------------------------------------------
* kit_neighbours.spice  bias and feedback network from kit devices alone
* ----------------------------------------------------------------------------

* The drawn blocks are judged on their own, so their bias and feedback
* network are built here from the kit's resistors and MIM units instead of
* radsil_bias and radsil_capfb, which stay schematic. Each resistor sinks
* about its client's current at typical from the client's diode.

.subckt kit_bias en ib_ota ib_cmfb ib_pr vdd vss
* 1 uA from a 0.45 V lvt diode, 0.1 uA from a 0.7 V pfet diode
xrota  ib_ota   vss vss sky130_fd_pr__res_high_po W=0.35 L=1350  mult=1 m=1
xrcmfb ib_cmfb  vss vss sky130_fd_pr__res_high_po W=0.35 L=1350  mult=1 m=1
xrpr   ib_pr    vss vss sky130_fd_pr__res_high_po W=0.35 L=8000 mult=1 m=1
.ends kit_bias

.subckt kit_feedback elp eln sp sn outp outn
xcinp  sp  elp  sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=100 m=100
xcinn  sn  eln  sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=100 m=100
xcfp   sp  outn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=1 m=1
xcfn   sn  outp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=1 m=1
.ends kit_feedback
