* ----------------------------------------------------------------------------
* ac.sp  Radsil midband gain and -3 dB corners
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* 200 mV differential electrode DC, 1 V differential AC
vsrcp  srcp  0  dc 1.0  ac 0.5
vsrcn  srcn  0  dc 0.8  ac 0.5 180

.control
set num_threads=1
save outp outn
* from 1e-5 Hz, so the lower corner is found at slow_cold
ac dec 20 1e-5 1e6
let gain = vdb(outp, outn)
meas ac gain_db find gain at=100
let corner = gain_db - 3
meas ac f_low_hz when gain=$&corner rise=1
meas ac f_high_hz when gain=$&corner fall=last

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt gain
.endc
.end
