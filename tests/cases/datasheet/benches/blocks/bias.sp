radsil_bias start-up, enable and output currents
* ----------------------------------------------------------------------------
* bias.sp  PTAT bias start-up, enable and supply sweep
* ----------------------------------------------------------------------------

xdut   en ib_ota ib_cmfb ib_pr vdd 0 radsil_bias
xlota  ib_ota  ib_ota  load_ota  load_ota  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlcmfb ib_cmfb ib_cmfb load_cmfb load_cmfb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlpr   ib_pr   ib_pr   load_pr   load_pr   sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.end
