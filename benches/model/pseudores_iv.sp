* ----------------------------------------------------------------------------
* pseudores_iv.sp  pseudo-resistor element tables in use
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* Every DC point of the extracted block fails a plain Newton start and is found
* by gmin stepping, so the plain start is skipped and gmin falls 100 times a
* step. Steps of up to 500 iterations keep the points off ngspice's transient
* fallback, which leaves the timers part charged.
.option gmin=1e-18 num_threads=1 noopiter gminfactor=100 itl1=500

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
venx   enx      0        {vdd}
ren    enx      en       1k
vvocm  vocm     0        0.7

* both outputs on one source, both summing nodes on another through ammeters
vout   out      0        0.7
vsum   sum      0        0.7
vamp   sum      sp       0
vamn   sum      sn       0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save out sum vamp#branch vamn#branch

* EN high and the hold long over. The current in each ammeter flows from its
* summing node into the element. The model bench fills in the output levels
* and the file. The steps are 5 mV around the levels near VOCM, where the
* offsets decay through the curved part of the law near 0 V, and 20 mV
* elsewhere. Every level gets the same points.
foreach level MODEL_VOUT_LEVELS
  alter vout dc=$level
  foreach span 1 2 3
    if $span eq 1
      dc vsum 0 0.56 0.02
    end
    if $span eq 2
      dc vsum 0.58 0.82 0.005
    end
    if $span eq 3
      dc vsum 0.84 2.0 0.02
    end
    let vout_v = v(out)
    let vs_v = v(sum)
    let i_p = vamp#branch
    let i_n = vamn#branch
    wrdata MODEL_TABLE vout_v vs_v i_p i_n
  end
end
.endc
.end
