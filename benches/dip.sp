* ----------------------------------------------------------------------------
* dip.sp  Radsil recovery from a supply dip with EN tied high
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

* case 1: 1.0 V for 100 us; case 2: 0 V for 1 ms; case 3: 0 V for 100 us
.param dipcase=1
.param diplevel={dipcase == 1 ? 1.0 : 0}
.param dipwidth={dipcase == 2 ? 1m : 100u}
.param dipstart=35m
.param dipend={dipstart + 20u + dipwidth}

xdut   elp eln outp outn vocm en vdd 0  radsil

* supply ramp, then the dip with 10 us edges; EN follows the supply
vdd    vdd   0  pwl(0 0 10u {vdd} {dipstart} {vdd} {dipstart + 10u} {diplevel}
+                 {dipstart + 10u + dipwidth} {diplevel} {dipend} {vdd})
venx   enx   vdd  0

* 200 mV differential step at 32 ms clips the outputs before the dip, and a
* 2 mV peak-to-peak sine at 100 Hz starts at 75 ms, after the hold
vstpp  srcp  sinp  pwl(0 0 32m 0 32.00001m 0.1)
vstpn  srcn  sinn  pwl(0 0 32m 0 32.00001m -0.1)
vsinp  sinp  0  sin(1.0  0.5m 100 75m)
vsinn  sinn  0  sin(0.8 -0.5m 100 75m)

* Before the ramp the electrodes have long been on and the chip off.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.csparam vsupply={vdd}
.csparam dip_start={dipstart}
.csparam dip_end={dipend}
.csparam win_start={dipend + 80m}
.csparam win_stop={dipend + 100m}

.control
set num_threads=1
save outp outn srcp srcn xdut.xloop.xpr.rst
tran 20u 140m 0 20u uic

* the hold after the dip: RST high again, then its release. RST rises
* during the dip itself, once the detector has emptied the timers.
let half = vsupply / 2
meas tran t_rearm when v(xdut.xloop.xpr.rst)=$&half rise=1 from=$&dip_start
meas tran t_release when v(xdut.xloop.xpr.rst)=$&half fall=1 from=$&dip_end
let hold_ms = (t_release - dip_end) * 1000
let rearm_ms = (t_rearm - dip_start) * 1000

* 100 Hz gain and output offset over the two periods that end 100 ms after
* the supply returns, while the soft release may still run
let wt = 2 * pi * 100 * time
let out_diff = v(outp) - v(outn)
let in_diff = v(srcp) - v(srcn)
let out_sin = out_diff * sin(wt)
let out_cos = out_diff * cos(wt)
let in_sin = in_diff * sin(wt)
let in_cos = in_diff * cos(wt)
meas tran out_s integ out_sin from=$&win_start to=$&win_stop
meas tran out_c integ out_cos from=$&win_start to=$&win_stop
meas tran in_s integ in_sin from=$&win_start to=$&win_stop
meas tran in_c integ in_cos from=$&win_start to=$&win_stop
meas tran out_dc avg out_diff from=$&win_start to=$&win_stop
let gain_db = db(sqrt(out_s^2 + out_c^2) / sqrt(in_s^2 + in_c^2))
let vos_out_mv = abs(out_dc) * 1000
print hold_ms rearm_ms gain_db vos_out_mv
.endc
.end
