* ----------------------------------------------------------------------------
* ota_alone.sp  the drawn OTA and CMFB alone, open-loop gain
* ----------------------------------------------------------------------------
.option gmin=1e-18 num_threads=1

xdut   inp inn outp outn cmc ib_ota vdd_amp 0   radsil_ota
xcmfb  outp outn vocm cmc ib_cmfb vdd_amp 0     radsil_cmfb
xbias  en ib_ota ib_cmfb ib_pr vdd 0            kit_bias
xcap   elp eln sp sn outp outn                  kit_feedback
xpr    sp sn outp outn vocm ib_pr en vdd 0      radsil_pseudores

.include kit_neighbours.spice
.include ota_bench.spice
.end
