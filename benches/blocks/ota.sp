* ----------------------------------------------------------------------------
* ota.sp  OTA with its CMFB, open-loop gain and headroom
* ----------------------------------------------------------------------------
.option gmin=1e-18 num_threads=1

xdut   inp inn outp outn cmc ib_ota vdd_amp 0   radsil_ota
xcmfb  outp outn vocm cmc ib_cmfb vdd_amp 0     radsil_cmfb
xbias  en ib_ota ib_cmfb ib_pr vdd 0            radsil_bias
xcap   elp eln sp sn outp outn                  radsil_capfb
xpr    sp sn outp outn vocm ib_pr en vdd 0      radsil_pseudores

* ============================================================================
* Supply, enable and references
* ============================================================================

* The OTA and CMFB draw through their own ammeter, so idd_ua holds these two
* blocks with their bias diodes and leaves out the bias and pseudo-resistors.
vdd    vdd      0        {vdd}
vidd   vdd      vdd_amp  0
venx   enx      0        {vdd}
ren    enx      en       1k
vvocm  vocm     0        0.7

* ============================================================================
* Inputs and open loop
* ============================================================================

* 1 V differential AC around a 0.7 V input level. The loop is open, so the
* outputs only stay near VOCM while the halves match; a mismatch run rails them.
vinp   inp      0        dc 0.7  ac 0.5
vinn   inn      0        dc 0.7  ac 0.5 180

* The summing nodes sit on their own source, an AC ground, which opens the
* loop at the feedback capacitors and pseudo-resistors but keeps their load.
vsump  sp       0        0.7
vsumn  sn       0        0.7

* electrodes, AC ground
vsrcp  srcp     0        1.0
vsrcn  srcn     0        0.8
rsrcp  srcp     elp      10k
rsrcn  srcn     eln      10k

* ============================================================================
* Loads
* ============================================================================

* next stage
cloadp outp     0        5p
cloadn outn     0        5p

* wire loads of the channel
cbpp   elp      0        0.40p
cbpn   eln      0        0.40p
cwop   outp     0        15f
cwon   outn     0        15f
cwbo   ib_ota   0        10f
cwbc   ib_cmfb  0        10f
cwbp   ib_pr    0        10f
cwcm   cmc      0        5f
cwen   en       0        5f

.control
set num_threads=1
save outp outn cmc xdut.fold_p vidd#branch

* ============================================================================
* Operating point
* ============================================================================

op
let idd_ua = i(vidd) * 1e6
let out_cm_v = (v(outp) + v(outn)) / 2
let cmc_v = v(cmc)
let fold_v = v(xdut.fold_p)
print idd_ua out_cm_v cmc_v fold_v

* VDS - VDSAT of every device that must stay saturated. For a series sink
* the upper device is taken, because its drain sees the pinch-off of the stack.
foreach name tail inp inn pcascp pcascn topp topn cmcp cmcn feedsink feedncasc
  let margin_{$name}_mv = (@m.xdut.xm{$name}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm{$name}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
end
foreach name sinkp1 sinkn1 ncascp ncascn pull1
  let margin_{$name}_mv = (@m.xdut.xm{$name}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm{$name}.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
end
foreach name taila tailb sensep refa sensen refb
  let margin_{$name}_mv = (@m.xcmfb.xm{$name}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcmfb.xm{$name}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
end
let margin_mirror_mv = (@m.xcmfb.xmmirror.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfb.xmmirror.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

let margin_min_mv = 1e6
foreach name tail inp inn pcascp pcascn topp topn cmcp cmcn feedsink feedncasc sinkp1 sinkn1 ncascp ncascn pull1 taila tailb sensep refa sensen refb mirror
  print margin_{$name}_mv
  let margin_this = margin_{$name}_mv
  if margin_this < margin_min_mv
    let margin_min_mv = margin_this
  end
end
print margin_min_mv

* ============================================================================
* Open-loop differential gain
* ============================================================================

ac dec 20 0.1 1e9
let gain_db = vdb(outp, outn)
meas ac dc_gain_db find gain_db at=0.1
meas ac ol_gain_100hz_db find gain_db at=100
meas ac ugf_hz when gain_db=0 fall=last
.endc
.end
