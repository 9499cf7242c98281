* ----------------------------------------------------------------------------
* thd.sp  Radsil harmonic distortion of a 5 mVpp sine at 1 Hz and 10 Hz
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1 method=gear reltol=1e-5

* differential sine of vpp peak to peak at freq
.param freq=1 vpp=5m tsine=0.5
.csparam fsine={freq}
.csparam tsettle={tsine}
.csparam tstart={tsine + 1 / freq}
.csparam tstop={tsine + 5 / freq}
.csparam tmax={1 / (1000 * freq)}
.csparam vsupply={vdd}

xdut   elp eln outp outn vocm en vdd 0  radsil

* supply ramp at the start; EN follows the supply
vdd    vdd   0  pwl(0 0 10u {vdd})
venx   enx   vdd  0

* 200 mV differential electrode DC with the sine on top from tsine
vdcp   dcp   0  1.0
vdcn   dcn   0  0.8
vsinp  srcp  dcp  sin(0 {vpp / 4} {freq} {tsine})
vsinn  srcn  dcn  sin(0 {-vpp / 4} {freq} {tsine})

* The operating point fails at 70 C and leaves the hold in a false state,
* so the channel is powered up instead, with the electrodes long on and the
* chip off. The hold and the release ramp are over by 0.5 s.
.ic v(elp)=1.0 v(eln)=0.8 v(xdut.xloop.sp)=0 v(xdut.xloop.sn)=0

.control
set num_threads=1
save outp outn srcp srcn xdut.xloop.xpr.rst

* Harmonics 2 to 9 over the four periods after the first of the sine,
* under a Hann window. The window keeps the decay of the high-pass start and
* any drift of the baseline out of the harmonic bins. The bins halfway
* between harmonics hold no tone under the window, so what they show of the
* output is the floor left by that decay and drift. The input sine through
* the same arithmetic gives the floor of the integration itself.
set runs = ( )
foreach f 1 10
  alterparam freq=$f
  reset
  tran $&tmax $&tstop 0 $&tmax uic
  let wt = 2 * pi * fsine * (time - tstart)
  let window = (time ge tstart) * (1 - cos(wt / 4))
  let out_w = (v(outp) - v(outn)) * window
  let in_diff = v(srcp) - v(srcn)
  let in_w = (in_diff - in_diff[0]) * window

  * amplitudes from 2/T times the windowed integral, T being four periods
  let scale = fsine / 2
  let part = integ(out_w * cos(wt))
  let fund_c = part[length(part) - 1] * scale
  let part = integ(out_w * sin(wt))
  let fund_s = part[length(part) - 1] * scale
  let fund = sqrt(fund_c^2 + fund_s^2)
  let part = integ(in_w * cos(wt))
  let in_c = part[length(part) - 1] * scale
  let part = integ(in_w * sin(wt))
  let in_s = part[length(part) - 1] * scale
  let in_fund = sqrt(in_c^2 + in_s^2)

  let harm_sq = 0
  let mid_sq = 0
  let in_sq = 0
  let k = 2
  while k le 9
    let part = integ(out_w * cos(k * wt))
    let harm_sq = harm_sq + (part[length(part) - 1] * scale)^2
    let part = integ(out_w * sin(k * wt))
    let harm_sq = harm_sq + (part[length(part) - 1] * scale)^2
    let part = integ(out_w * cos((k - 0.5) * wt))
    let mid_sq = mid_sq + (part[length(part) - 1] * scale)^2
    let part = integ(out_w * sin((k - 0.5) * wt))
    let mid_sq = mid_sq + (part[length(part) - 1] * scale)^2
    let part = integ(in_w * cos(k * wt))
    let in_sq = in_sq + (part[length(part) - 1] * scale)^2
    let part = integ(in_w * sin(k * wt))
    let in_sq = in_sq + (part[length(part) - 1] * scale)^2
    let k = k + 1
  end

  let thd_pct = sqrt(harm_sq) / fund * 100
  let mid_pct = sqrt(mid_sq) / fund * 100
  let null_pct = sqrt(in_sq) / in_fund * 100
  let out_mv = fund * 1000

  * A hold while the sine runs voids the figures, so they are made
  * impossible rather than left plausible.
  meas tran restore_peak max v(xdut.xloop.xpr.rst) from=$&tsettle to=$&tstop
  if restore_peak > vsupply / 2
    echo "thd: the restore rose during the run at $f Hz"
    let thd_pct = 1e6
  end
  set runs = ( $runs $curplot )
end

* figures
let out_1hz_mv = {$runs[1]}.out_mv
let thd_1hz_pct = {$runs[1]}.thd_pct
let mid_1hz_pct = {$runs[1]}.mid_pct
let null_1hz_pct = {$runs[1]}.null_pct
let out_10hz_mv = {$runs[2]}.out_mv
let thd_10hz_pct = {$runs[2]}.thd_pct
let mid_10hz_pct = {$runs[2]}.mid_pct
let null_10hz_pct = {$runs[2]}.null_pct
print out_1hz_mv thd_1hz_pct mid_1hz_pct null_1hz_pct
print out_10hz_mv thd_10hz_pct mid_10hz_pct null_10hz_pct
.endc
.end
