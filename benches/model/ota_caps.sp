* ----------------------------------------------------------------------------
* ota_caps.sp  OTA input capacitances with its outputs held
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ota_loads.spice
.option gmin=1e-18 num_threads=1

xdut   inp inn outp outn cmc ib_ota vdd 0  radsil_ota

* inputs and outputs on sources at the operating level of the channel
vinp   inp      0        dc 0.7  ac 0
vinn   inn      0        dc 0.7  ac 0
vhop   outp     0        dc 0.7  ac 0
vhon   outn     0        dc 0.7  ac 0

.control
set num_threads=1
save inp inn vinp#branch vinn#branch
let w = 2 * pi * 100

* ============================================================================
* Inputs driven, outputs held
* ============================================================================

* differential drive, so a gate-to-gate capacitance counts twice on each side
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac lin 1 100 100
let c_held_p = imag(-vinp#branch / v(inp)) / w
let c_held_n = imag(-vinn#branch / v(inn)) / w
print c_held_p c_held_n > ota_caps.txt
alter vinp acmag=0
alter vinn acmag=0

* ============================================================================
* Inputs held, one output driven
* ============================================================================

alter vhon acmag=1
ac lin 1 100 100
let cr_p = imag(vinp#branch) / w
let cx_ota_n = imag(vinn#branch) / w
print cr_p cx_ota_n >> ota_caps.txt
alter vhon acmag=0

alter vhop acmag=1
ac lin 1 100 100
let cr_n = imag(vinn#branch) / w
let cx_ota_p = imag(vinp#branch) / w
print cr_n cx_ota_p >> ota_caps.txt
.endc
.end
