* ----------------------------------------------------------------------------
* ota_offset.sp  OTA input offset in unity DC feedback
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ota_loads.spice
.option gmin=1e-18 num_threads=1

xdut   inp inn outp outn cmc ib_ota vdd 0  radsil_ota

* each input from the output of the other sign, as CF closes the channel
vfbp   outn     inp      0
vfbn   outp     inn      0

.control
set num_threads=1
save inp inn outp outn
op
let vin_diff = v(inp) - v(inn)
let out_cm = (v(outp) + v(outn)) / 2
print vin_diff out_cm > ota_offset.txt
.endc
.end
