* ----------------------------------------------------------------------------
* pulse.sp  Radsil baseline shift after one R-wave-like pulse
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear reltol=1e-5

* one differential pulse of amp, 40 ms at half height with 1 ms edges
.param amp=5m
.param tpulse=1.0
.csparam vsupply={vdd}

xdut   elp eln outp outn vocm en vdd 0  radsil

* supply ramp at the start; EN follows the supply
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   vdd  0

* 200 mV differential electrode DC with the pulse on top. The flat corners
* put time points on the edges of the measured windows, because a mean
* taken between time points overshoots to the next one.
vdcp   dcp   0  1.0
vdcn   dcn   0  0.8
vpulp  srcp  dcp  pwl(0 0 0.5 0 0.95 0 {tpulse} 0 {tpulse + 1m} {amp / 2}
+                     {tpulse + 40m} {amp / 2} {tpulse + 41m} 0 1.5 0 1.95 0)
vpuln  srcn  dcn  pwl(0 0 0.5 0 0.95 0 {tpulse} 0 {tpulse + 1m} {-amp / 2}
+                     {tpulse + 40m} {-amp / 2} {tpulse + 41m} 0 1.5 0 1.95 0)

* The operating point fails at 70 C and leaves the hold in a false state,
* so the channel is powered up instead, with the electrodes long on and the
* chip off. The hold and the release ramp are over by 0.5 s.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.control
set num_threads=1
save outp outn xdut.xloop.xpr.rst

* The pulse as specified, a tenth of it, and none. Ten times the tenth's
* shift is the share that a linear high-pass shows. The run without a pulse
* puts the drift of the baseline through the same arithmetic as the floor.
set runs = ( )
foreach height 5m 0.5m 0
  alterparam amp=$height
  reset
  tran 0.5m 1.95 0 0.5m uic
  let out_diff = v(outp) - v(outn)
  meas tran base avg out_diff from=0.5 to=0.95
  meas tran top avg out_diff from=1.001 to=1.04
  meas tran after avg out_diff from=1.5 to=1.95
  meas tran restore_peak max v(xdut.xloop.xpr.rst) from=0.5 to=1.95
  let shift = after - base
  let swing = top - base
  if restore_peak > vsupply / 2
    set held = "$height"
  end
  set runs = ( $runs $curplot )
end

* figures in mV
let pulse_out_mv = {$runs[1]}.swing * 1000
let shift_mv = {$runs[1]}.shift * 1000
let linear_mv = {$runs[2]}.shift * 10000
let nonlinear_mv = abs(shift_mv - linear_mv)
let null_mv = abs({$runs[3]}.shift * (1 - 10)) * 1000

* A hold during the measured windows voids the figure, so it is made
* impossible rather than left plausible.
if $?held
  echo "pulse: the restore rose during the run of $held"
  let nonlinear_mv = 1e6
end
print pulse_out_mv shift_mv linear_mv nonlinear_mv null_mv
.endc
.end
