* ----------------------------------------------------------------------------
* noise.sp  Radsil input-referred noise, 1 Hz to 500 Hz
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* referred to ELP, which carries 1 V differential with 0.5 V common mode
vsrcp  srcp  0  dc 1.0  ac 1
vsrcn  srcn  0  dc 0.8

.control
set num_threads=1
* one summary point a sweep keeps every device's integrated contribution
noise v(outp, outn) vsrcp lin 500 1 500 1
setplot noise2
* device contributions for the grouping script, before any vector of ours
print all > noise_devices.txt
let vn_in_uvrms = inoise_total * 1e6
print vn_in_uvrms

* input-referred density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt inoise_spectrum
.endc
.end
