* ----------------------------------------------------------------------------
* ota_open.sp  loaded open loop: gain, input capacitance, clipping, noise
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ota_loads.spice
.option gmin=1e-18 num_threads=1

xdut   inp inn outp outn cmc ib_ota vdd 0  radsil_ota

* Two sources around a 0.7 V input level make the differential input, so
* .noise can refer the output to vdp alone.
vcm    incm     0        0.7
vdp    inp      incm     dc 0  ac 0.5
vdn    incm     inn      dc 0  ac 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn vdp#branch vdn#branch
let w = 2 * pi * 100

* ============================================================================
* Gain and input capacitance at 100 Hz
* ============================================================================

ac lin 1 100 100
let a100 = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a100_mag = mag(a100)
let a100_deg = ph(a100) * 180 / pi
let c_in_ol_p = imag(-vdp#branch / v(inp)) / w
let c_in_ol_n = imag(vdn#branch / v(inn)) / w
print a100_mag a100_deg c_in_ol_p c_in_ol_n > ota_open.txt

* ============================================================================
* Clipping levels
* ============================================================================

alter vdp dc=0.01
alter vdn dc=0.01
op
let outp_max = v(outp)
let outn_min = v(outn)
print outp_max outn_min >> ota_open.txt

alter vdp dc=-0.01
alter vdn dc=-0.01
op
let outp_min = v(outp)
let outn_max = v(outn)
print outp_min outn_max >> ota_open.txt
alter vdp dc=0
alter vdn dc=0

* ============================================================================
* Input-referred noise
* ============================================================================

* .noise saves nothing while a save list stands
delete all
alter vdp acmag=1
alter vdn acmag=0
noise v(outp, outn) vdp dec 20 0.5 1k
setplot previous
wrdata ota_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
