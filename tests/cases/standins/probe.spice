* ----------------------------------------------------------------------------
* probe.spice  noiseless stand-ins for the noise bench's RPR probe
* ----------------------------------------------------------------------------
* Each half of the pseudo-resistor block is a resistor RPR from its summing
* node to its output; the bias and the kit's pfet are plain loads.

.param rpr=1e12

.subckt radsil_pseudores sp sn outp outn vocm ib en vdd vss
rpp   sp   outp  {rpr}  noisy=0
rpn   sn   outn  {rpr}  noisy=0
rib   ib   vss   1meg   noisy=0
.ends radsil_pseudores

.subckt radsil_bias en ib_ota ib_cmfb ib_pr vdd vss
rota  ib_ota  vss  1meg  noisy=0
rcmfb ib_cmfb vss  1meg  noisy=0
rpr   ib_pr   vss  1meg  noisy=0
.ends radsil_bias

.subckt sky130_fd_pr__pfet_01v8 d g s b
rds   d  s  1meg  noisy=0
.ends sky130_fd_pr__pfet_01v8
