* ----------------------------------------------------------------------------
* overload.sp  Radsil 20 s recovery from a 200 mV electrode step
* ----------------------------------------------------------------------------
.include ../../netlist/radsil.spice
.include ../fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

* pulse=1 adds the 10 ms EN-low pulse after the step
.param pulse=0 tstep=1 tpulse=1.105 tstop=20

xdut   elp eln outp outn vocm en vdd 0  radsil

* supply ramp in 10 us with EN following it
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   0  pwl(0 0 10u {vdd} {tpulse} {vdd} {tpulse + 10u} {vdd * (1 - pulse)}
+                   {tpulse + 10m} {vdd * (1 - pulse)} {tpulse + 10.01m} {vdd})

* 200 mV differential step on 200 mV of DC, and a 1 mV peak-to-peak
* differential sine at 100 Hz through the whole run
vstpp  srcp  sinp  pwl(0 0 {tstep} 0 {tstep + 10u} 0.1)
vstpn  srcn  sinn  pwl(0 0 {tstep} 0 {tstep + 10u} -0.1)
vsinp  sinp  0  sin(1.0  0.25m 100)
vsinn  sinn  0  sin(0.8 -0.25m 100)

* Before the ramp the electrodes have long been on and the chip off, so
* CIN holds the electrode voltage and the summing nodes sit at 0 V.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn srcp srcn xdut.xloop.xpr.rst

* 100 points a period at most, for the gain windows of the post script
tran 100u $&tstop 0 100u uic
wrdata overload.txt v(outp) v(outn) v(srcp) v(srcn) v(xdut.xloop.xpr.rst)
.endc
.end
