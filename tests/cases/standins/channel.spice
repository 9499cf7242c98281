* ----------------------------------------------------------------------------
* channel.spice  behavioural stand-in with known figures, for bench tests
* ----------------------------------------------------------------------------
* Differential gain GAIN with one high-pass pole FLOW and one low-pass pole
* FHIGH, common-mode gain GCM at every frequency above FLOW, and a fixed
* differential output offset VOS. The filtered input y is distorted as
* y + A2 y^2 + A3 y^3, and RECT adds the running integral of the square of
* the differential input above its 200 mV of DC. It draws VDD / RSUPPLY
* from the supply.
* Its resistors are noiseless. The restore line xloop.xpr.rst is high for
* THOLD after the start and again for THOLD from TREARM, and while the
* detector line xloop.xpr.live is low: below VFALL while the supply falls,
* below VRISE otherwise.

.param gain=100 flow=0.3 fhigh=20k gcm=0.01 vos=5m rsupply=36k cin=0.1p
.param a2=0 a3=0 rect=0
.param thold=20m trearm=1 vfall=-1 vrise=-1

.subckt radsil elp eln outp outn vocm en vdd vss
* input capacitance, to a still node
cinp  elp  0  {cin}
cinn  eln  0  {cin}

* differential path
edif  dif  0  elp eln  1
chpd  dif  hpd  1u
rhpd  hpd  0    {1 / (6.283185307 * flow * 1u)}  noisy=0
ebuf  buf  0  hpd 0  1
rlpd  buf  lpd  1k  noisy=0
clpd  lpd  0    {1 / (6.283185307 * fhigh * 1k)}

* common-mode path
bcm   cm   0  v = (v(elp) + v(eln)) / 2
chpc  cm   hpc  1u
rhpc  hpc  0    {1 / (6.283185307 * flow * 1u)}  noisy=0

* rectification
bsq   0    acc  i = (v(elp) - v(eln) - 0.2)^2
cacc  acc  0    1
racc  acc  0    1e15  noisy=0

* supply
rsup  vdd  vss  {rsupply}  noisy=0

* restore line
xloop vdd  radsil_standin_loop

bdis  dis  0  v = v(lpd) + a2 * v(lpd)^2 + a3 * v(lpd)^3
bp    outp 0  v = v(vocm) + (gain * v(dis) + vos + rect * v(acc)) / 2 + gcm * v(hpc) / 2
bn    outn 0  v = v(vocm) - (gain * v(dis) + vos + rect * v(acc)) / 2 - gcm * v(hpc) / 2
.ends radsil

.subckt radsil_standin_loop vdd
xpr   vdd  radsil_standin_hold
.ends radsil_standin_loop

.subckt radsil_standin_hold vdd
blive live 0  v = v(vdd) > (ddt(v(vdd)) < 0 ? vfall : vrise) ? v(vdd) : 0
brst  rst  0  v = (time < thold || (time > trearm && time < trearm + thold)
+                 || v(live) < v(vdd) / 2) ? v(vdd) : 0
.ends radsil_standin_hold
