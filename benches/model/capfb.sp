* ----------------------------------------------------------------------------
* capfb.sp  capacitances of the capacitor network alone at 100 Hz
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.option gmin=1e-18 num_threads=1

xcap   elp eln sp sn outp outn  radsil_capfb

* ports at the channel's operating levels; the summing nodes on ammeters
velp   elp  0  dc 1.0  ac 0
veln   eln  0  dc 0.8  ac 0
vop    outp 0  dc 0.7  ac 0
von    outn 0  dc 0.7  ac 0
vsp    sp   0  dc 0.7
vsn    sn   0  dc 0.7

.control
set num_threads=1
save vsp#branch vsn#branch

* A port driven with 1 V puts j w C into each summing-node ammeter.
let w = 2 * pi * 100

alter velp acmag=1
ac lin 1 100 100
let cin_p = imag(vsp#branch) / w
print cin_p > capfb.txt
alter velp acmag=0

alter veln acmag=1
ac lin 1 100 100
let cin_n = imag(vsn#branch) / w
print cin_n >> capfb.txt
alter veln acmag=0

alter von acmag=1
ac lin 1 100 100
let cf_p = imag(vsp#branch) / w
let cx_n = imag(vsn#branch) / w
print cf_p cx_n >> capfb.txt
alter von acmag=0

alter vop acmag=1
ac lin 1 100 100
let cf_n = imag(vsn#branch) / w
let cx_p = imag(vsp#branch) / w
print cf_n cx_p >> capfb.txt
.endc
.end
