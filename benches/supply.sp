* ----------------------------------------------------------------------------
* supply.sp  Radsil supply current, from a transient
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   0  pwl(0 0 10u {vdd})

vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8

.control
set num_threads=1
save vdd#branch
* past the start-up and the restore hold
tran 1u 3m 0 2u uic
meas tran idd_avg avg vdd#branch from=2.5m to=3m
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
