* ----------------------------------------------------------------------------
* restore.sp  Radsil recovery from a 200 mV electrode step by an EN pulse
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}

* EN low for 10 us at 3 ms, after the step has clipped the outputs
venx   enx   0  pwl(0 {vdd} 3m {vdd} 3.00001m 0 3.01m 0 3.01001m {vdd})

* 200 mV differential step at 1 ms on 200 mV of DC, and a 2 mV peak-to-peak
* differential sine at 100 Hz from 40 ms, after the hold. A sine running
* through the release would be sampled there and read as offset.
vstpp  srcp  sinp  pwl(0 0 1m 0 1.00001m 0.1)
vstpn  srcn  sinn  pwl(0 0 1m 0 1.00001m -0.1)
vsinp  sinp  0  sin(1.0  0.5m 100 40m)
vsinn  sinn  0  sin(0.8 -0.5m 100 40m)

.control
set num_threads=1
save outp outn srcp srcn en
tran 20u 103m 0 20u

* record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata restore.txt v(srcp) v(srcn) v(en) v(outp) v(outn)

* the two periods that end 100 ms after EN rises, while the soft release
* still runs
let wt = 2 * pi * 100 * time
let out_diff = v(outp) - v(outn)
let in_diff = v(srcp) - v(srcn)
let out_sin = out_diff * sin(wt)
let out_cos = out_diff * cos(wt)
let in_sin = in_diff * sin(wt)
let in_cos = in_diff * cos(wt)
meas tran out_s integ out_sin from=83m to=103m
meas tran out_c integ out_cos from=83m to=103m
meas tran in_s integ in_sin from=83m to=103m
meas tran in_c integ in_cos from=83m to=103m
meas tran out_dc avg out_diff from=83m to=103m
let gain_db = db(sqrt(out_s^2 + out_c^2) / sqrt(in_s^2 + in_c^2))
let vos_out_mv = abs(out_dc) * 1000
print gain_db vos_out_mv
.endc
.end
