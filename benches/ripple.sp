* ----------------------------------------------------------------------------
* ripple.sp  Radsil restores caused by supply ripple and a droop
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear

xdut   elp eln outp outn vocm en vdd 0  radsil

* 50 mV peak-to-peak at 1 kHz from 20 to 30 ms, where a second sine cancels
* it, then 100 mV for 1 ms from 32 ms with 10 us edges
.param droop=0.1
vdc    vdc   0  pwl(0 0 10u {vdd} 32m {vdd} 32.01m {vdd - droop} 33.01m {vdd - droop}
+                 33.02m {vdd})
vrip   vrip  vdc  sin(0 25m 1k 20m)
vstop  vdd   vrip sin(0 -25m 1k 30m)
venx   enx   vdd  0

vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8

.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.control
set num_threads=1
save vdd xdut.xloop.xpr.rst
tran 5u 40m 0 5u uic

* The power-up hold must have ended before the ripple. Each rising edge of
* RST after that is a restore.
let rst_high = (v(xdut.xloop.xpr.rst) - v(vdd) / 2) gt 0
meas tran t_release when v(xdut.xloop.xpr.rst)=0.5 fall=1 from=1m
if t_release > 19m
  echo "ripple: the power-up hold did not end before the ripple"
  quit 1
end
let count = length(rst_high)
let last = count - 1
let before = count - 2
let later = time gt t_release
let steps = (rst_high[1,$&last] - rst_high[0,$&before]) * later[1,$&last]
let rising = steps gt 0
let restores = mean(rising) * length(rising)
meas tran ripple_min min v(vdd) from=19m to=31m
meas tran droop_min min v(vdd) from=31m to=40m
print restores ripple_min droop_min
.endc
.end
