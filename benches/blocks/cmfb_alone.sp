* ----------------------------------------------------------------------------
* cmfb_alone.sp  the drawn OTA and CMFB alone, loop gains
* ----------------------------------------------------------------------------
.option gmin=1e-18 num_threads=1

xdut   sp sn otap otan cmc ib_ota vdd 0        radsil_ota
xcmfb  outp outn vocm cmc ib_cmfb vdd 0        radsil_cmfb
xbias  en ib_ota ib_cmfb ib_pr vdd 0           kit_bias
xcap   elp eln sp sn outp outn                 kit_feedback
xpr    sp sn outp outn vocm ib_pr en vdd 0     radsil_pseudores

.include kit_neighbours.spice
.include cmfb_bench.spice
.end
