* ----------------------------------------------------------------------------
* slowramp.sp  Radsil after a slow supply ramp with EN tied high
* ----------------------------------------------------------------------------
.include ../../netlist/radsil.spice
.include ../fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

* supply ramp from 0 V to the corner's supply over RAMP; EN follows it
.param ramp=100m
.param tsine={ramp + 40m}
.param tend={ramp + 70m}
.csparam ramp_end={ramp}
.csparam t_end={tend}

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  pwl(0 0 {ramp} {vdd})
venx   enx   vdd  0

* 200 mV electrode DC, and a 2 mV peak-to-peak sine at 100 Hz from 40 ms
* after the ramp, past the hold
vsrcp  srcp  0  sin(1.0  0.5m 100 {tsine})
vsrcn  srcn  0  sin(0.8 -0.5m 100 {tsine})

* Before the ramp the electrodes have long been on and the chip off.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.csparam vsupply={vdd}

.control
set num_threads=1
save outp outn srcp srcn vdd xdut.xloop.xpr.rst
let stop = t_end
tran 20u $&stop 0 20u uic

* release of the hold, and the supply at that moment
let half = vsupply / 2
meas tran t_release when v(xdut.xloop.xpr.rst)=$&half fall=last
meas tran vdd_release find v(vdd) at=t_release
let release_ms = (t_release - ramp_end) * 1000

* 100 Hz gain and output offset over the last two periods
let from = t_end - 20m
let wt = 2 * pi * 100 * time
let out_diff = v(outp) - v(outn)
let in_diff = v(srcp) - v(srcn)
let out_sin = out_diff * sin(wt)
let out_cos = out_diff * cos(wt)
let in_sin = in_diff * sin(wt)
let in_cos = in_diff * cos(wt)
meas tran out_s integ out_sin from=$&from to=$&stop
meas tran out_c integ out_cos from=$&from to=$&stop
meas tran in_s integ in_sin from=$&from to=$&stop
meas tran in_c integ in_cos from=$&from to=$&stop
meas tran out_dc avg out_diff from=$&from to=$&stop
let gain_db = db(sqrt(out_s^2 + out_c^2) / sqrt(in_s^2 + in_c^2))
let vos_out_mv = abs(out_dc) * 1000
print release_ms vdd_release gain_db vos_out_mv
.endc
.end
