* ----------------------------------------------------------------------------
* cmrr.sp  Radsil common-mode rejection at 50 Hz
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

vsrcp  srcp  0  dc 1.0  ac 0.5
vsrcn  srcn  0  dc 0.8  ac 0.5 180

.control
set num_threads=1
save outp outn

* differential: 1 V between the electrodes
ac lin 1 50 50
let adm = mag(v(outp, outn))

* common mode: 1 V on both electrodes
alter vsrcp acmag=1
alter vsrcn acmag=1
alter vsrcn acphase=0
ac lin 1 50 50
let acm = mag(v(outp, outn))

let cmrr_db = db(ac1.adm / acm)
let adm_db = db(ac1.adm)
print cmrr_db adm_db
.endc
.end
