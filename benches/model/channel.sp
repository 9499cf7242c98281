* ----------------------------------------------------------------------------
* channel.sp  Radsil gain and differential loop gain at 100 Hz
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../../netlist/radsil.spice
.include ../fixture.spice
.option gmin=1e-18 num_threads=1

* The probes are 0 V and 0 A while the electrodes are driven, so the channel
* is then radsil itself.
xdut   elp eln outp outn otap otan vocm en vdd 0  radsil_loop
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}

* 200 mV differential electrode DC, 1 V differential AC
vsrcp  srcp  0  dc 1.0  ac 0.5
vsrcn  srcn  0  dc 0.8  ac 0.5 180

* probes: a series voltage and a shunt current at each OTA output
vprbp  outp  otap  dc 0  ac 0
vprbn  outn  otan  dc 0  ac 0
iprbp  0     outp  dc 0  ac 0
iprbn  0     outn  dc 0  ac 0

.control
set num_threads=1
save outp outn vprbp#branch vprbn#branch

* ============================================================================
* Gain
* ============================================================================

ac lin 1 100 100
let channel_gain_db = vdb(outp, outn)
print channel_gain_db > channel.txt
alter vsrcp acmag=0
alter vsrcn acmag=0

* ============================================================================
* Differential loop gain, in use
* ============================================================================

* voltage run
alter vprbp acmag=1
alter vprbn acmag=1
alter vprbn acphase=180
ac lin 1 100 100
set dvolt = $curplot
let v_dm = (v(outp) - v(outn)) / 2
let i_dm = (i(vprbp) - i(vprbn)) / 2

* current run
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter iprbn acphase=180
ac lin 1 100 100
let v_dm = (v(outp) - v(outn)) / 2
let i_dm = (i(vprbp) - i(vprbn)) / 2

* Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii))
let tdm = -1 / (1 - 1 / (2 * ({$dvolt}.i_dm * v_dm - {$dvolt}.v_dm * i_dm) + {$dvolt}.v_dm + i_dm))
let channel_loop_gain_db = db(tdm)
print channel_loop_gain_db >> channel.txt
.endc
.end
