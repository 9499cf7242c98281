* ----------------------------------------------------------------------------
* startup.sp  Radsil start-up after a supply ramp and after EN
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

xdut   elp eln outp outn vocm en vdd 0  radsil

* supply ramp in 10 us with EN high, then EN low from 1 ms to 1.05 ms
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   0  pwl(0 0 10u {vdd} 1m {vdd} 1.00001m 0 1.05m 0 1.05001m {vdd})

vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8
.csparam vsupply={vdd}

* Before the ramp the electrodes have long been on and the chip off, so
* CIN holds the electrode voltage and the summing nodes sit at 0 V.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.control
set num_threads=1
save outp outn xdut.xloop.xpr.rst @r.xdut.xloop.xbias.xr1.rbody[i]

* on through the release of the restore hold, which ends 15 to 35 ms after EN
tran 1u 45m 0 4u uic

* core current through the PTAT resistor, against its final value
let icore = abs(@r.xdut.xloop.xbias.xr1.rbody[i])
meas tran icore_ramp avg icore from=0.9m to=0.99m
meas tran icore_en avg icore from=44m to=45m
let cm_error = abs((v(outp) + v(outn)) / 2 - 0.7)

* last time each quantity was out of its band, in its window: the largest
* of time times the flag
let ramp = time le 0.99m
let after_en = time ge 1.05m
let late_core_ramp = (abs(icore / icore_ramp - 1) gt 0.1) * ramp * time
let late_cm_ramp = (cm_error gt 0.02) * ramp * time
let late_core_en = (abs(icore / icore_en - 1) gt 0.1) * after_en * (time - 1.05m)
let late_cm_en = (cm_error gt 0.02) * after_en * (time - 1.05m)
let t_core_ramp = vecmax(late_core_ramp)
let t_cm_ramp = vecmax(late_cm_ramp)
let t_core_en = vecmax(late_core_en)
let t_cm_en = vecmax(late_cm_en)

* the later of two: (a + b + |a - b|) / 2
let settle_ramp_us = (t_core_ramp + t_cm_ramp + abs(t_core_ramp - t_cm_ramp)) / 2 * 1e6
let settle_en_us = (t_core_en + t_cm_en + abs(t_core_en - t_cm_en)) / 2 * 1e6
let settle_us = (settle_ramp_us + settle_en_us + abs(settle_ramp_us - settle_en_us)) / 2
let icore_ua = icore_en * 1e6

* release of the hold: the largest common-mode error from 0.1 ms before it
let half = vsupply / 2
meas tran t_release when v(xdut.xloop.xpr.rst)=$&half fall=last
let from_release = time ge (t_release - 0.1m)
let release_cm_mv = vecmax(cm_error * from_release) * 1000
let release_ms = t_release * 1000
print settle_us settle_ramp_us settle_en_us icore_ua release_cm_mv release_ms
.endc
.end
