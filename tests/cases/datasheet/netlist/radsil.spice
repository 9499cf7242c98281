* ----------------------------------------------------------------------------
* radsil.spice  Radsil channel: blocks and the wiring between them
* ----------------------------------------------------------------------------

* ============================================================================
* Channel
* ============================================================================

.subckt radsil elp eln outp outn vocm en vdd vss
xloop elp eln outp outn outp outn vocm en vdd vss radsil_loop
.ends radsil

* ============================================================================
* Channel with the OTA outputs on their own pins
* ============================================================================

* otap and otan are the OTA's own output pins, before the output wiring.
* radsil ties them to outp and outn; the loop-gain bench breaks them there.
.subckt radsil_loop elp eln outp outn otap otan vocm en vdd vss

* blocks
xcap  elp eln sp sn outp outn               radsil_capfb
xpr   sp sn outp outn vocm ib_pr en vdd vss radsil_pseudores
xota  sp sn otap otan cmc ib_ota vdd vss    radsil_ota
xcmfb outp outn vocm cmc ib_cmfb vdd vss    radsil_cmfb
xbias en ib_ota ib_cmfb ib_pr vdd vss       radsil_bias

* CIN bottom plates, about 4 fF a unit over the substrate
cbpp  elp   vss  0.40p
cbpn  eln   vss  0.40p

* summing nodes, capacitor array to OTA gates, about 60 um
cwsp  sp    vss  10f
cwsn  sn    vss  10f

* outputs to the feedback caps, CMFB and pins, about 100 um
cwop  outp  vss  15f
cwon  outn  vss  15f

* bias lines across the channel
cwbo  ib_ota   vss  10f
cwbc  ib_cmfb  vss  10f
cwbp  ib_pr    vss  10f
cwcm  cmc      vss  5f
cwen  en       vss  5f

.ends radsil_loop
