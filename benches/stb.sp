* ----------------------------------------------------------------------------
* stb.sp  Radsil loop gains by Tian's method at the OTA outputs
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn otap otan vocm en vdd 0  radsil_loop
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}
vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8

* probes: a series voltage and a shunt current at each OTA output
vprbp  outp  otap  dc 0  ac 0
vprbn  outn  otan  dc 0  ac 0
iprbp  0     outp  dc 0  ac 0
iprbn  0     outn  dc 0  ac 0

* Forcing the restore timer empty holds the restore on, as after EN rises.
* At 1e15 ohm the tie draws femtoamperes and changes nothing.
rhold  holdtie  xdut.xpr.vt  1e15
vhold  holdtie  0  0

.control
set num_threads=1
save outp outn vprbp#branch vprbn#branch

* Each loop takes a voltage run and a current run, antiphase for the
* differential loop and in phase for the common-mode loop: first in use,
* then with the restore held on (state 2).
foreach state 1 2
  if $state eq 2
    alter rhold resistance=1
  end

  * differential, voltage
  alter iprbp acmag=0
  alter iprbn acmag=0
  alter vprbp acmag=1
  alter vprbn acmag=1
  alter vprbn acphase=180
  ac dec 20 1 1e9
  set dvolt = $curplot
  let v_dm = (v(outp) - v(outn)) / 2
  let i_dm = (i(vprbp) - i(vprbn)) / 2

  * differential, current
  alter vprbp acmag=0
  alter vprbn acmag=0
  alter iprbp acmag=1
  alter iprbn acmag=1
  alter iprbn acphase=180
  ac dec 20 1 1e9
  set dcurr = $curplot
  let v_dm = (v(outp) - v(outn)) / 2
  let i_dm = (i(vprbp) - i(vprbn)) / 2

  * common mode, voltage
  alter iprbp acmag=0
  alter iprbn acmag=0
  alter vprbp acmag=1
  alter vprbn acmag=1
  alter vprbn acphase=0
  ac dec 20 1 1e9
  set cvolt = $curplot
  let v_cm = (v(outp) + v(outn)) / 2
  let i_cm = (i(vprbp) + i(vprbn)) / 2

  * common mode, current
  alter vprbp acmag=0
  alter vprbn acmag=0
  alter iprbp acmag=1
  alter iprbn acmag=1
  alter iprbn acphase=0
  ac dec 20 1 1e9
  let v_cm = (v(outp) + v(outn)) / 2
  let i_cm = (i(vprbp) + i(vprbn)) / 2

  * Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii))
  let tdm = -1 / (1 - 1 / (2 * ({$dvolt}.i_dm * {$dcurr}.v_dm - {$dvolt}.v_dm * {$dcurr}.i_dm) + {$dvolt}.v_dm + {$dcurr}.i_dm))
  let tcm = -1 / (1 - 1 / (2 * ({$cvolt}.i_cm * v_cm - {$cvolt}.v_cm * i_cm) + {$cvolt}.v_cm + i_cm))
  let tdm_db = db(tdm)
  let tdm_ph = cph(tdm) * 180 / pi
  let tcm_db = db(tcm)
  let tcm_ph = cph(tcm) * 180 / pi
  meas ac ugf when tdm_db=0 fall=last
  meas ac tdm_ph_c find tdm_ph at=ugf
  meas ac cmfb_ugf when tcm_db=0 fall=last
  meas ac tcm_ph_c find tcm_ph at=cmfb_ugf
  let pm = 180 + tdm_ph_c
  let cmfb_pm = 180 + tcm_ph_c
  if $state eq 1
    meas ac loop_gain_db find tdm_db at=100
    let pm_deg = pm
    let ugf_hz = ugf
    let cmfb_pm_deg = cmfb_pm
    let cmfb_ugf_hz = cmfb_ugf
    print pm_deg ugf_hz cmfb_pm_deg cmfb_ugf_hz loop_gain_db
  else
    let hold_pm_deg = pm
    let hold_ugf_hz = ugf
    let hold_cmfb_pm_deg = cmfb_pm
    let hold_cmfb_ugf_hz = cmfb_ugf
    print hold_pm_deg hold_ugf_hz hold_cmfb_pm_deg hold_cmfb_ugf_hz
  end
end
.endc
.end
