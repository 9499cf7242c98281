* ----------------------------------------------------------------------------
* offset.sp  Radsil differential output offset with electrode DC
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* 200 mV differential electrode DC
vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8

.control
set num_threads=1
save outp outn
op
let vos_out_mv = abs(v(outp) - v(outn)) * 1000
let out_cm_v = (v(outp) + v(outn)) / 2
print vos_out_mv out_cm_v
.endc
.end
