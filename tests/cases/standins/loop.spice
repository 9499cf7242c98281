* ----------------------------------------------------------------------------
* loop.spice  behavioural stand-in with known loop gains, for bench tests
* ----------------------------------------------------------------------------
* The OTA outputs otap and otan are driven from outp and outn through a
* differential loop gain ADM with poles PD1, PD2 and a common-mode loop gain
* ACM with poles PC1, PC2, each inverting, so both loops are negative.

.param adm=1000 pd1=100 pd2=200k acm=300 pc1=1k pc2=2meg

.subckt radsil_loop elp eln outp outn otap otan vocm en vdd vss
* differential
edif  dif  0  outp outn  1
rd1   dif  d1  1k  noisy=0
cd1   d1   0   {1 / (6.283185307 * pd1 * 1k)}
ed1   db1  0   d1 0  1
rd2   db1  d2  1k  noisy=0
cd2   d2   0   {1 / (6.283185307 * pd2 * 1k)}

* common mode
bcm   cm   0  v = (v(outp) + v(outn)) / 2 - v(vocm)
rc1   cm   c1  1k  noisy=0
cc1   c1   0   {1 / (6.283185307 * pc1 * 1k)}
ec1   cb1  0   c1 0  1
rc2   cb1  c2  1k  noisy=0
cc2   c2   0   {1 / (6.283185307 * pc2 * 1k)}

bp    otap 0  v = v(vocm) - acm * v(c2) - adm * v(d2) / 2
bn    otan 0  v = v(vocm) - acm * v(c2) + adm * v(d2) / 2
.ends radsil_loop
