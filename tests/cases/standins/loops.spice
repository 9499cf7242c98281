* ----------------------------------------------------------------------------
* loops.spice  behavioural blocks with known loop gains, for block tests
* ----------------------------------------------------------------------------
* The feedback network returns each output to the opposite summing node at
* unity. The OTA has a differential gain ADM with poles PD1 and PD2 from its
* inputs, and its output common mode falls by the CMFB's output, which is ACM
* times the output common mode above VOCM with poles PC1 and PC2. Both loops
* are negative.

.param adm=1000 pd1=100 pd2=200k acm=300 pc1=1k pc2=2meg

.subckt radsil_ota inp inn outp outn cmc ib vdd vss
edif  dif  0  inp inn  1
rd1   dif  d1  1k  noisy=0
cd1   d1   0   {1 / (6.283185307 * pd1 * 1k)}
ed1   db1  0   d1 0  1
rd2   db1  d2  1k  noisy=0
cd2   d2   0   {1 / (6.283185307 * pd2 * 1k)}
bp    outp 0  v = 0.7 - v(cmc) + adm * v(d2) / 2
bn    outn 0  v = 0.7 - v(cmc) - adm * v(d2) / 2
.ends radsil_ota

.subckt radsil_cmfb outp outn vocm cmc ib vdd vss
bcm   cm   0  v = (v(outp) + v(outn)) / 2 - v(vocm)
rc1   cm   c1  1k  noisy=0
cc1   c1   0   {1 / (6.283185307 * pc1 * 1k)}
ec1   cb1  0   c1 0  1
rc2   cb1  c2  1k  noisy=0
cc2   c2   0   {1 / (6.283185307 * pc2 * 1k)}
ecmc  cmc  0   c2 0  {acm}
.ends radsil_cmfb

.subckt radsil_capfb elp eln sp sn outp outn
esp   sp   0  outn 0  1
esn   sn   0  outp 0  1
.ends radsil_capfb

.subckt radsil_pseudores sp sn outp outn vocm ib en vdd vss
rib   ib   vss  1meg  noisy=0
.ends radsil_pseudores

.subckt radsil_bias en ib_ota ib_cmfb ib_pr vdd vss
rota  ib_ota  vss  1meg  noisy=0
rcmfb ib_cmfb vss  1meg  noisy=0
rpr   ib_pr   vss  1meg  noisy=0
.ends radsil_bias
