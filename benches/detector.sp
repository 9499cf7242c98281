* ----------------------------------------------------------------------------
* detector.sp  Radsil supply detector trip on a slow supply ramp
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

xdut   elp eln outp outn vocm en vdd 0  radsil

* up, settled past the hold, down to 0.9 V at 0.2 V/ms and back
vdd    vdd   0  pwl(0 0 10u {vdd} 20m {vdd} {20m + (vdd - 0.9) * 5m} 0.9
+                 {21m + (vdd - 0.9) * 5m} 0.9 {21m + (vdd - 0.9) * 10m} {vdd})
venx   enx   vdd  0

vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8

.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.csparam bottom={21m + (vdd - 0.9) * 5m}
.csparam tstop={21m + (vdd - 0.9) * 10m}

.control
set num_threads=1
save vdd xdut.xloop.xpr.rst xdut.xloop.xpr.live
tran 5u $&tstop 0 5u uic

* falling trip: the restore starts; rising trip: the detector lets go
let rst_over = v(xdut.xloop.xpr.rst) - v(vdd) / 2
meas tran t_fall when rst_over=0 rise=1 from=20m
let live_over = v(xdut.xloop.xpr.live) - v(vdd) / 2
meas tran t_rise when live_over=0 rise=1 from=$&bottom
meas tran trip_v find v(vdd) at=t_fall
meas tran rise_v find v(vdd) at=t_rise
let hysteresis_mv = (rise_v - trip_v) * 1000
print trip_v rise_v hysteresis_mv
.endc
.end
