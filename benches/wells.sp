* ----------------------------------------------------------------------------
* wells.sp  Radsil gain and offset with the pseudo-resistor wells' leakage
* ----------------------------------------------------------------------------
* The channel of ac.sp and offset.sp, with the kit's n-well to substrate
* diode on every drawn well inside the pseudo-resistor block (built by make
* from its layout). Magic's extraction gives a well its capacitance but not
* its reverse current, which at 70 C is some 400 times that at 27 C.
.include ../netlist/radsil.spice
.include fixture.spice
.include ../build/wells/radsil_pseudores.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* 200 mV differential electrode DC, 1 V differential AC
vsrcp  srcp  0  dc 1.0  ac 0.5
vsrcn  srcn  0  dc 0.8  ac 0.5 180

.control
set num_threads=1
save outp outn
op
let vos_out_mv = abs(v(outp) - v(outn)) * 1000
let out_cm_v = (v(outp) + v(outn)) / 2
print vos_out_mv out_cm_v
ac dec 10 10 1k
let gain = vdb(outp, outn)
meas ac gain_db find gain at=100
.endc
.end
