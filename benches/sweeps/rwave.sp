* ----------------------------------------------------------------------------
* rwave.sp  Radsil output baseline under an R-wave-like pulse train
* ----------------------------------------------------------------------------
.include ../../netlist/radsil.spice
.include ../fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

* ten unipolar differential pulses of amp, 40 ms long, once a second from 1 s
.param amp=2m tstop=11

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* 200 mV differential electrode DC with the train on top
vdcp   dcp   0  1.0
vdcn   dcn   0  0.8
vtrp   srcp  dcp  pulse(0 {amp / 2} 1 1m 1m 39m 1 10)
vtrn   srcn  dcn  pulse(0 {-amp / 2} 1 1m 1m 39m 1 10)

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn srcp srcn

* the train as specified
tran 1m $&tstop 0 1m
wrdata rwave.txt v(outp) v(outn) v(srcp) v(srcn)

* The same train at a tenth of the height keeps the channel nearly linear,
* so ten times its shift is the linear share of the first run's shift.
alterparam amp=0.2m
reset
tran 1m $&tstop 0 1m
wrdata rwave_tenth.txt v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
