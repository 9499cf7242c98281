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

.control
set num_threads=1
save outp outn vprbp#branch vprbn#branch

* Each loop takes a voltage run and a current run, antiphase for the
* differential loop and in phase for the common-mode loop.
* differential, voltage
alter vprbp acmag=1
alter vprbn acmag=1
alter vprbn acphase=180
ac dec 20 1 1e9
let dv_v = (v(outp) - v(outn)) / 2
let dv_i = (i(vprbp) - i(vprbn)) / 2

* differential, current
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter iprbn acphase=180
ac dec 20 1 1e9
let di_v = (v(outp) - v(outn)) / 2
let di_i = (i(vprbp) - i(vprbn)) / 2

* common mode, voltage
alter iprbp acmag=0
alter iprbn acmag=0
alter vprbp acmag=1
alter vprbn acmag=1
alter vprbn acphase=0
ac dec 20 1 1e9
let cv_v = (v(outp) + v(outn)) / 2
let cv_i = (i(vprbp) + i(vprbn)) / 2

* common mode, current
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter iprbn acphase=0
ac dec 20 1 1e9
let ci_v = (v(outp) + v(outn)) / 2
let ci_i = (i(vprbp) + i(vprbn)) / 2

* Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii))
let tdm = -1 / (1 - 1 / (2 * (ac1.dv_i * ac2.di_v - ac1.dv_v * ac2.di_i) + ac1.dv_v + ac2.di_i))
let tcm = -1 / (1 - 1 / (2 * (ac3.cv_i * ci_v - ac3.cv_v * ci_i) + ac3.cv_v + ci_i))
let tdm_db = db(tdm)
let tdm_ph = cph(tdm) * 180 / pi
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac ugf_hz when tdm_db=0 fall=last
meas ac tdm_ph_c find tdm_ph at=ugf_hz
meas ac cmfb_ugf_hz when tcm_db=0 fall=last
meas ac tcm_ph_c find tcm_ph at=cmfb_ugf_hz
meas ac loop_gain_db find tdm_db at=100
let pm_deg = 180 + tdm_ph_c
let cmfb_pm_deg = 180 + tcm_ph_c
print pm_deg ugf_hz cmfb_pm_deg cmfb_ugf_hz loop_gain_db
.endc
.end
