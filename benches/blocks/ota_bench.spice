* ----------------------------------------------------------------------------
* ota_bench.spice  sources, loads and measurements of the ota bench
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, enable and references
* ============================================================================

* The OTA and CMFB draw through their own ammeter, so idd_ua holds these two
* blocks with their bias diodes and leaves out the bias and pseudo-resistors.
vdd    vdd      0        {vdd}
vidd   vdd      vdd_amp  0
venx   enx      0        {vdd}
ren    enx      en       1k
vvocm  vocm     0        0.7

* ============================================================================
* Inputs and open loop
* ============================================================================

* 1 V differential AC around a 0.7 V input level. The loop is open, so the
* outputs only stay near VOCM while the halves match; a mismatch run rails them.
vinp   inp      0        dc 0.7  ac 0.5
vinn   inn      0        dc 0.7  ac 0.5 180

* The summing nodes sit on their own source, an AC ground, which opens the
* loop at the feedback capacitors and pseudo-resistors but keeps their load.
vsump  sp       0        0.7
vsumn  sn       0        0.7

* electrodes, AC ground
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
cwop   outp     0        15f
cwon   outn     0        15f
cwbo   ib_ota   0        10f
cwbc   ib_cmfb  0        10f
cwbp   ib_pr    0        10f
cwcm   cmc      0        5f
cwen   en       0        5f

.control
set num_threads=1
save outp outn cmc vidd#branch

* ============================================================================
* Operating point
* ============================================================================

* Devices are read nowhere here, so the bench runs on the extracted OTA too;
* the headroom of every current source is the op bench's.
op
let idd_ua = i(vidd) * 1e6
let out_cm_v = (v(outp) + v(outn)) / 2
let cmc_v = v(cmc)
print idd_ua out_cm_v cmc_v

* ============================================================================
* Open-loop differential gain
* ============================================================================

ac dec 20 0.1 1e9
let gain_db = vdb(outp, outn)
meas ac dc_gain_db find gain_db at=0.1
meas ac ol_gain_100hz_db find gain_db at=100
meas ac ugf_hz when gain_db=0 fall=last
.endc
