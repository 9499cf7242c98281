* ----------------------------------------------------------------------------
* cmfb.sp  common-mode and differential loop gains of the OTA
* ----------------------------------------------------------------------------
.option gmin=1e-18 num_threads=1

xdut   sp sn otap otan cmc ib_ota vdd 0        radsil_ota
xcmfb  outp outn vocm cmc ib_cmfb vdd 0        radsil_cmfb
xbias  en ib_ota ib_cmfb ib_pr vdd 0           radsil_bias
xcap   elp eln sp sn outp outn                 radsil_capfb
xpr    sp sn outp outn vocm ib_pr en vdd 0     radsil_pseudores

.include cmfb_bench.spice
.end
