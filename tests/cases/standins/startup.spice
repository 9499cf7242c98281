* ----------------------------------------------------------------------------
* startup.spice  behavioural stand-in with known settling, for bench tests
* ----------------------------------------------------------------------------
* The core current flows in xdut.xloop.xbias.xr1.rbody, as in the channel.
* After the supply ramp (done at 10 us) it settles with TCORE and the output
* common mode with TCM.  EN is low from 1 ms to 1.05 ms: the core stops and
* the common mode falls to 0.5 V, and both settle again from 1.05 ms. The
* restore line xpr.rst falls at TRELEASE, when the common mode steps up by
* BUMP and decays again with TCM.

.param tcore=20u tcm=50u trelease=20m bump=5m

.subckt radsil elp eln outp outn vocm en vdd vss
xloop elp eln outp outn vocm en vdd vss  radsil_loop
.ends radsil

.subckt radsil_loop elp eln outp outn vocm en vdd vss
xbias vdd vss  radsil_bias
xpr  vdd  radsil_standin_hold
bcm  cm 0  v = time < 10u ? 0 : (time < 1m ? 0.7 - 0.7 * exp(-(time - 10u) / tcm) :
+            (time < 1.05m ? 0.5 : (time < trelease ? 0.7 - 0.2 * exp(-(time - 1.05m) / tcm) :
+            0.7 + bump * exp(-(time - trelease) / tcm))))
bp   outp 0  v = v(cm)
bn   outn 0  v = v(cm)
.ends radsil_loop

.subckt radsil_standin_hold vdd
brst rst 0  v = time < trelease ? v(vdd) : 0
.ends radsil_standin_hold

.subckt radsil_bias vdd vss
xr1  core vss  resistor
bcore core vss  v = time < 10u ? 0 : (time < 1m ? 1 - exp(-(time - 10u) / tcore) :
+            (time < 1.05m ? 0 : 1 - exp(-(time - 1.05m) / tcore)))
.ends radsil_bias

* 1 V across 1 Mohm: the core current is 1 uA once settled
.subckt resistor a b
rbody a b 1meg  noisy=0
.ends resistor
