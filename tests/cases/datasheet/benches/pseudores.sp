* ----------------------------------------------------------------------------
* pseudores.sp  pseudo-resistance, restore resistance and hold time
* ----------------------------------------------------------------------------
.option gmin=1e-18 num_threads=1 method=gear

xbias  en ib_ota ib_cmfb ib_pr vdd 0  radsil_bias
xpr    sp sn outp outn vocm ib_pr en vdd 0  radsil_pseudores

* OTA and CMFB loads on the bias, as diodes of their kind
xlota  ib_ota  ib_ota  vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlcmfb ib_cmfb ib_cmfb vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.include pseudores_bench.spice
.end
