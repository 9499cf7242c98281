* ----------------------------------------------------------------------------
* headroom.spice  two biased kit transistors in place of the channel
* ----------------------------------------------------------------------------
* xa.xm1 is a pfet current source with its drain at VDA, xb.xm2 an nfet one
* with its drain at VDB, each on a path as in the channel (xdut.xloop....).

.param vda=0.6 vdb=0.8

.subckt radsil elp eln outp outn vocm en vdd vss
xloop vdd vss  radsil_loop
.ends radsil

.subckt radsil_loop vdd vss
xa vdd vss  source_p
xb vdd vss  source_n
.ends radsil_loop

.subckt source_p vdd vss
vg g vss 1.0
vd d vss {vda}
xm1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends source_p

.subckt source_n vdd vss
vg g vss 0.6
vd d vss {vdb}
xm2 d g vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_n
