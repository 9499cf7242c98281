* ----------------------------------------------------------------------------
* ota.spice  behavioural OTA with known gain, and kit devices for margins
* ----------------------------------------------------------------------------
* Each OTA output is a transconductance GM / 2 into RO. The pseudo-resistors
* load each output with RLOAD and the feedback network with CF, both to the
* opposite summing node. Every device whose margin the bench takes is a kit
* transistor on sources of its own, with VSD or VDS of 1.3 V, except
* xdut.xmtail with its drain at VDA and xcmfb.xmmirror with its drain at VDB.
* The OTA draws VDD / RSUPPLY from its supply.

.param gm=10u ro=1g rload=1g cf=0.4p rsupply=180k vda=0.5 vdb=1.3 acm=100

.subckt radsil_ota inp inn outp outn cmc ib vdd vss
bvo   vo    0     v = 0.7 - v(cmc)
gp    vo    outp  inp inn  {gm / 2}
gn    vo    outn  inn inp  {gm / 2}
rop   outp  vo    {ro}  noisy=0
ron   outn  vo    {ro}  noisy=0
rsup  vdd   vss   {rsupply}  noisy=0
vfold fold_p vss  0.31

vsrc  source_p  vss  1.8
vgp   gate_p    vss  0.9
vdp   drain_p   vss  0.5
vdt   drain_t   vss  {vda}
vgn   gate_n    vss  0.7
vdn   drain_n   vss  1.3
xmtail      drain_t gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminp       drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminn       drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpcascp    drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpcascn    drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtopp      drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtopn      drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcmcp      drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcmcn      drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfeedsink  drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfeedncasc drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsinkp1    drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkn1    drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncascp    drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncascn    drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpull1     drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends radsil_ota

.subckt radsil_cmfb outp outn vocm cmc ib vdd vss
bcmc  cmc   0  v = acm * ((v(outp) + v(outn)) / 2 - v(vocm))

vsrc  source_p  vss  1.8
vgp   gate_p    vss  0.9
vdp   drain_p   vss  0.5
vgn   gate_n    vss  0.7
vdm   drain_m   vss  {vdb}
xmtaila     drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtailb     drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsensep    drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrefa      drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsensen    drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrefb      drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmmirror    drain_m gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends radsil_cmfb

.subckt radsil_capfb elp eln sp sn outp outn
cfp   sp   outn  {cf}
cfn   sn   outp  {cf}
.ends radsil_capfb

.subckt radsil_pseudores sp sn outp outn vocm ib en vdd vss
rlp   sp   outn  {rload}  noisy=0
rln   sn   outp  {rload}  noisy=0
rib   ib   vss   1meg     noisy=0
.ends radsil_pseudores

.subckt radsil_bias en ib_ota ib_cmfb ib_pr vdd vss
rota  ib_ota  vss  1meg  noisy=0
rcmfb ib_cmfb vss  1meg  noisy=0
rpr   ib_pr   vss  1meg  noisy=0
.ends radsil_bias
