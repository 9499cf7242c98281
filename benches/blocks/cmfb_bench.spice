* ----------------------------------------------------------------------------
* cmfb_bench.spice  sources, loads and measurements of the cmfb bench
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, enable and references
* ============================================================================

vdd    vdd      0        {vdd}
venx   enx      0        {vdd}
ren    enx      en       1k
vvocm  vocm     0        0.7

* electrodes
vsrcp  srcp     0        1.0
vsrcn  srcn     0        0.8
rsrcp  srcp     elp      10k
rsrcn  srcn     eln      10k

* ============================================================================
* Loads
* ============================================================================

* next stage
cloadp outp     0        5p
cloadn outn     0        5p

* wire loads of the channel
cbpp   elp      0        0.40p
cbpn   eln      0        0.40p
cwsp   sp       0        10f
cwsn   sn       0        10f
cwop   outp     0        15f
cwon   outn     0        15f
cwbo   ib_ota   0        10f
cwbc   ib_cmfb  0        10f
cwbp   ib_pr    0        10f
cwcm   cmc      0        5f
cwen   en       0        5f

* ============================================================================
* Loop break at the OTA outputs
* ============================================================================

* a series voltage and a shunt current at each OTA output
vprbp  outp     otap     dc 0  ac 0
vprbn  outn     otan     dc 0  ac 0
iprbp  0        outp     dc 0  ac 0
iprbn  0        outn     dc 0  ac 0

.control
set num_threads=1
save outp outn vprbp#branch vprbn#branch
op

* ============================================================================
* Common-mode loop, in-phase injection
* ============================================================================

alter vprbp acmag=1
alter vprbn acmag=1
ac dec 40 1 1e9
let cv_v = (v(outp) + v(outn)) / 2
let cv_i = (i(vprbp) + i(vprbn)) / 2

alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
ac dec 40 1 1e9
let ci_v = (v(outp) + v(outn)) / 2
let ci_i = (i(vprbp) + i(vprbn)) / 2

* ============================================================================
* Differential loop, antiphase injection
* ============================================================================

alter iprbp acmag=0
alter iprbn acmag=0
alter vprbp acmag=1
alter vprbn acmag=1
alter vprbn acphase=180
ac dec 40 1 1e9
let dv_v = (v(outp) - v(outn)) / 2
let dv_i = (i(vprbp) - i(vprbn)) / 2

alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter iprbn acphase=180
ac dec 40 1 1e9
let di_v = (v(outp) - v(outn)) / 2
let di_i = (i(vprbp) - i(vprbn)) / 2

* ============================================================================
* Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii))
* ============================================================================

let tcm = -1 / (1 - 1 / (2 * (ac1.cv_i * ac2.ci_v - ac1.cv_v * ac2.ci_i) + ac1.cv_v + ac2.ci_i))
let tdm = -1 / (1 - 1 / (2 * (ac3.dv_i * di_v - ac3.dv_v * di_i) + ac3.dv_v + di_i))
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
let tdm_db = db(tdm)
let tdm_ph = cph(tdm) * 180 / pi

* ============================================================================
* Common-mode loop figures
* ============================================================================

meas ac cmfb_ugf_hz when tcm_db=0 fall=last
meas ac tcm_ph_c find tcm_ph at=cmfb_ugf_hz
meas ac cmfb_loop_gain_db find tcm_db at=1
let cmfb_pm_deg = 180 + tcm_ph_c
print cmfb_pm_deg

* ============================================================================
* Differential loop figures
* ============================================================================

meas ac ugf_hz when tdm_db=0 fall=last
meas ac tdm_ph_c find tdm_ph at=ugf_hz
meas ac loop_gain_db find tdm_db at=100
let pm_deg = 180 + tdm_ph_c
print pm_deg
.endc
