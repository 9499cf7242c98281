* ----------------------------------------------------------------------------
* release.sp  Radsil offset after an EN pulse with a signal running
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear reltol=1e-5

* EN low for 10 ms from tlow when pulse is 1; the window is the two periods
* that end 1 s after EN rises
.param pulse=1
.param tlow=0.6
.param tsine=0.5
.csparam vsupply={vdd}
.csparam tsettle={tsine}
.csparam en_rise={tlow + 10m}
.csparam win_start={tlow + 10m + 980m}
.csparam win_stop={tlow + 10m + 1}

xdut   elp eln outp outn vocm en vdd 0  radsil

* supply ramp at the start, then the EN pulse with 10 ns edges. The flat
* corners at the window's edges put time points there, because a mean taken
* between time points overshoots to the next one.
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   vdd  pwl(0 0 {tlow} 0 {tlow + 10n} {-pulse * vdd}
+                     {tlow + 10m} {-pulse * vdd} {tlow + 10m + 10n} 0
+                     {tlow + 10m + 980m} 0 {tlow + 10m + 1} 0)

* 200 mV electrode DC, and 2 mV peak-to-peak differential at 100 Hz from
* tsine, after the hold and the release ramp of the power-up
vsinp  srcp  0  sin(1.0  0.5m 100 {tsine})
vsinn  srcn  0  sin(0.8 -0.5m 100 {tsine})

* The operating point fails at 70 C and leaves the hold in a false state,
* so the channel is powered up instead, with the electrodes long on and the
* chip off. The hold and the release ramp are over by 0.5 s.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.control
set num_threads=1
save outp outn xdut.xloop.xpr.rst

* with the EN pulse, then without it for the floor
let half = vsupply / 2
set runs = ( )
foreach enable 1 0
  alterparam pulse=$enable
  reset
  tran 200u $&win_stop 0 200u uic
  let out_diff = v(outp) - v(outn)
  meas tran out_dc avg out_diff from=$&win_start to=$&win_stop
  meas tran restore_peak max v(xdut.xloop.xpr.rst) from=$&tsettle to=$&win_stop
  meas tran t_release when v(xdut.xloop.xpr.rst)=$&half fall=last
  set runs = ( $runs $curplot )
end

* figures in mV, and the hold after EN rises
let vos_out_mv = abs({$runs[1]}.out_dc) * 1000
let null_mv = abs({$runs[2]}.out_dc) * 1000
let t_release = {$runs[1]}.t_release
let hold_ms = (t_release - en_rise) * 1000

* A hold in the run without the pulse, or one still on in the window, voids
* the figure, so it is made impossible rather than left plausible.
let null_peak = {$runs[2]}.restore_peak
if null_peak > half
  echo "release: a hold ran without the EN pulse"
  let vos_out_mv = 1e6
end
if t_release > win_start
  echo "release: the hold was still on in the window"
  let vos_out_mv = 1e6
end
print hold_ms vos_out_mv null_mv
.endc
.end
