* ----------------------------------------------------------------------------
* function.sp  Radsil gain of a 100 Hz sine, in transient
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* 200 mV electrode DC, 2 mV peak-to-peak differential at 100 Hz
vsrcp  srcp  0  sin(1.0  0.5m 100)
vsrcn  srcn  0  sin(0.8 -0.5m 100)

.control
set num_threads=1
save outp outn srcp srcn
tran 20u 40m 0 20u

* 100 Hz component over the last two periods
let wt = 2 * pi * 100 * time
let out_sin = (v(outp) - v(outn)) * sin(wt)
let out_cos = (v(outp) - v(outn)) * cos(wt)
let in_sin = (v(srcp) - v(srcn)) * sin(wt)
let in_cos = (v(srcp) - v(srcn)) * cos(wt)
meas tran out_s integ out_sin from=20m to=40m
meas tran out_c integ out_cos from=20m to=40m
meas tran in_s integ in_sin from=20m to=40m
meas tran in_c integ in_cos from=20m to=40m
let gain_db = db(sqrt(out_s^2 + out_c^2) / sqrt(in_s^2 + in_c^2))
meas tran out_min min v(outp) from=20m to=40m
meas tran out_max max v(outp) from=20m to=40m
print gain_db out_min out_max
.endc
.end
