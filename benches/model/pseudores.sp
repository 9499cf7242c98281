* ----------------------------------------------------------------------------
* pseudores.sp  pseudo-resistor restore, hold and supply level
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* Every DC point of the extracted block fails a plain Newton start and is found
* by gmin stepping, so the plain start is skipped and gmin falls 100 times a
* step. Steps of up to 500 iterations keep the points off ngspice's transient
* fallback, which leaves the timers part charged.
.option gmin=1e-18 num_threads=1 method=gear noopiter gminfactor=100 itl1=500

xbias  en ib_ota ib_cmfb ib_pr vdd 0        radsil_bias
xpr    sp sn out out vocm ib_pr en vdd 0    radsil_pseudores

* OTA and CMFB loads on the bias, as diodes of their kind
xlota  ib_ota  ib_ota  vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlcmfb ib_cmfb ib_cmfb vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ============================================================================
* Sources
* ============================================================================

vdd    vdd      0        {vdd}
.csparam vsupply={vdd}

* EN follows the supply, so a supply sweep keeps it high. It is low for 10 us
* at 100 us, and venlow holds it low for an op.
een    enx      enpulse  vdd 0  1
ven    enpulse  enlow    pwl(0 0 100u 0 100.01u {-vdd} 110u {-vdd} 110.01u 0)
venlow enlow    0        0
ren    enx      en       1k
vvocm  vocm     0        0.7

* both outputs on one source, both summing nodes on another through ammeters
vout   out      0        0.7
vsum   sum      0        0.69
vamp   sum      sp       0
vamn   sum      sn       0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out sum vamp#branch vamn#branch

* ============================================================================
* Restore
* ============================================================================

* EN low, 10 mV across each element
alter venlow dc=-$&vsupply
op
let r_restore_p = (v(sum) - v(out)) / vamp#branch
let r_restore_n = (v(sum) - v(out)) / vamn#branch
print r_restore_p r_restore_n > pseudores.txt
alter venlow dc=0

* ============================================================================
* Supply level of the detector
* ============================================================================

* The timers hold vt at the supply while the detector reads high and empty it
* below its level. A 10 mV sweep finds the level and a 1 mV sweep places it.
save vdd xpr.vt
dc vdd $&vsupply 0.8 -10m
let vt_share = v(xpr.vt) / v(vdd)
meas dc v_coarse when vt_share=0.5 fall=1
let fine_high = v_coarse + 0.015
let fine_low = v_coarse - 0.015
dc vdd $&fine_high $&fine_low -1m
let vt_share = v(xpr.vt) / v(vdd)
meas dc v_live when vt_share=0.5 fall=1
print v_live >> pseudores.txt

* ============================================================================
* Hold
* ============================================================================

save xpr.rst
tran 10u 80m 0 20u
let half = vsupply / 2
meas tran t_release when v(xpr.rst)=$&half fall=last
let t_hold = t_release - 110u
print t_hold >> pseudores.txt
.endc
.end
