* ----------------------------------------------------------------------------
* pseudores.spice  behavioural stand-in with a known RPR and hold, for tests
* ----------------------------------------------------------------------------
* Each half is RPR with EN high and RRESTORE with EN low.  The restore line
* rst stays high for HOLD after EN rises at 110 us. The gate bias draws IREP
* from vocm and loads outn with ROUT.

.param rpr=5e12 rrestore=2e7 hold=9m irep=40n rout=3e12

.subckt radsil_bias en ib_ota ib_cmfb ib_pr vdd vss
rota  ib_ota  vss  1meg  noisy=0
rcmfb ib_cmfb vss  1meg  noisy=0
rpr   ib_pr   vss  1meg  noisy=0
.ends radsil_bias

.subckt radsil_pseudores sp sn outp outn vocm ib en vdd vss
bp  sp outn  i = v(sp, outn) / (v(en) > 0.9 ? rpr : rrestore)
bn  sn outp  i = v(sn, outp) / (v(en) > 0.9 ? rpr * 2 : rrestore * 2)
brst rst vss  v = (v(en) < 0.9 || (time > 100u && time < 110u + hold)) ? v(vdd) : 0
irep vocm vss  {irep}
rout outn vss  {rout}  noisy=0
.ends radsil_pseudores
