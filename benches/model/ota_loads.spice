* ----------------------------------------------------------------------------
* ota_loads.spice  neighbours and loads of the OTA in the model benches
* ----------------------------------------------------------------------------

xcmfb  outp outn vocm cmc ib_cmfb vdd 0     radsil_cmfb
xbias  en ib_ota ib_cmfb ib_pr vdd 0        radsil_bias
xcap   elp eln sp sn outp outn              radsil_capfb
xpr    sp sn outp outn vocm ib_pr en vdd 0  radsil_pseudores

* ============================================================================
* Supply, enable and references
* ============================================================================

vdd    vdd      0        {vdd}
venx   enx      0        {vdd}
ren    enx      en       1k
vvocm  vocm     0        0.7

* The summing nodes sit on their own source, so the capacitor network and the
* pseudo-resistors load the outputs as in the channel but close no loop.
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

* wire loads of the channel, with the summing-node wire on the OTA inputs
cwsp   inp      0        10f
cwsn   inn      0        10f
cbpp   elp      0        0.40p
cbpn   eln      0        0.40p
cwop   outp     0        15f
cwon   outn     0        15f
cwbo   ib_ota   0        10f
cwbc   ib_cmfb  0        10f
cwbp   ib_pr    0        10f
cwcm   cmc      0        5f
cwen   en       0        5f
