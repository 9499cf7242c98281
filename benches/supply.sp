* ----------------------------------------------------------------------------
* supply.sp  Radsil supply current, from a transient
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   0  pwl(0 0 10u {vdd})

vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8
.csparam vsupply={vdd}

.control
set num_threads=1
save vdd#branch xdut.xloop.xpr.rst
tran 2u 50m 0 20u uic

* The restore hold after the ramp ends between 15 and 35 ms over the corners
* and crossings, so the current is averaged over 45 to 50 ms, in normal
* operation. hold_clear_ms is how long before the window the hold ended.
let half = vsupply / 2
meas tran t_release when v(xdut.xloop.xpr.rst)=$&half fall=last
meas tran idd_avg avg vdd#branch from=45m to=50m
let idd_ua = -idd_avg * 1e6
let hold_clear_ms = (45m - t_release) * 1000
print idd_ua hold_clear_ms
.endc
.end
