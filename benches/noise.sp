* ----------------------------------------------------------------------------
* noise.sp  Radsil input-referred noise, 1 Hz to 500 Hz
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* referred to ELP, which carries 1 V differential with 0.5 V common mode
vsrcp  srcp  0  dc 1.0  ac 1
vsrcn  srcn  0  dc 0.8

* ============================================================================
* Pseudo-resistance probe
* ============================================================================

* The kit's fets make almost none of the elements' thermal noise at zero bias
* (junction leakage and the channel in deep weak inversion), so 4kT/RPR is
* added below from RPR measured on a second pseudo-resistor block at the same
* corner, biased as in the channel with 10 mV across each half.
xsbias  vdd ib_ota_s ib_cmfb_s ib_pr_s vdd 0  radsil_bias
xside   ssp ssn sop son svocm ib_pr_s vdd vdd 0  radsil_pseudores
xslota  ib_ota_s  ib_ota_s  vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xslcmfb ib_cmfb_s ib_cmfb_s vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vsop   sop   0  0.7
vson   son   0  0.7
vsvocm svocm 0  0.7
vssp   ssp   0  0.69
vssn   ssn   0  0.71

* temperature readout for 4kT, on a node of its own
btemp  temper_c  0  v={temper}

.control
set num_threads=1

* RPR of each half, and CIN from the input current at 100 Hz under a
* differential drive, which holds the summing nodes still (CIN's 0.4 pF
* bottom plate is counted in, 1 % of CIN)
op
let rpr_p = 0.01 / i(vssp)
let rpr_n = -0.01 / i(vssn)
let kelvin = v(temper_c) + 273.15
alter vsrcn acmag=1
alter vsrcn acphase=180
ac lin 1 100 100
let cin_f = mag(i(vsrcp)) / (2 * pi * 100)
alter vsrcn acmag=0

* one summary point a sweep keeps every device's integrated contribution
noise v(outp, outn) vsrcp lin 500 1 500 1
setplot noise2
* device contributions for the grouping script, before any vector of ours
print all > noise_devices.txt
let vn_kit_uvrms = inoise_total * 1e6

* Each half's 4kT/RPR enters its summing node, so it is referred to the
* input through CIN. Integrated from 1 Hz to 500 Hz: (1 - 1/500) / (4 pi^2).
let four_kt = 4 * 1.380649e-23 * ac1.kelvin
let g_sum = 1 / op1.rpr_p + 1 / op1.rpr_n
let vn_elements_uvrms = sqrt(four_kt * g_sum * (1 - 1 / 500) / (4 * pi^2 * ac1.cin_f^2)) * 1e6
let vn_in_uvrms = sqrt(vn_kit_uvrms^2 + vn_elements_uvrms^2)
let rpr_ohm = (op1.rpr_p + op1.rpr_n) / 2
let cin_pf = ac1.cin_f * 1e12
print vn_in_uvrms vn_kit_uvrms vn_elements_uvrms rpr_ohm cin_pf

* input-referred density for the datasheet, with the elements' term
setplot noise1
let element_density = sqrt(noise2.four_kt * noise2.g_sum) / (2 * pi * frequency * ac1.cin_f)
let inoise_spectrum = sqrt(inoise_spectrum^2 + element_density^2)
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt inoise_spectrum
.endc
.end
