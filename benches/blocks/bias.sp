radsil_bias start-up, enable and output currents
* ----------------------------------------------------------------------------
* bias.sp  PTAT bias start-up, enable and supply sweep
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal ringing after the EN edges corrupts the
* load ammeter currents for the rest of the run.
.option gmin=1e-18 num_threads=1 method=gear

* ============================================================================
* Supply and enable
* ============================================================================

* EN is held at the supply during the ramp and is pulsed low from 100 us to
* 150 us. It is referred to vdd so that it also stays high in the DC sweep.
vsup   vdd 0        pwl(0 0 10u {vdd})
ven    vdd en_drive pwl(0 0 100u 0 100.01u {vdd} 150u {vdd} 150.01u 0)
ren    en_drive en  1k

* ============================================================================
* Block and client loads
* ============================================================================

xdut   en ib_ota ib_cmfb ib_pr vdd 0 radsil_bias

vota   vdd load_ota  0
vcmfb  vdd load_cmfb 0
vpr    vdd load_pr   0
xlota  ib_ota  ib_ota  load_ota  load_ota  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlcmfb ib_cmfb ib_cmfb load_cmfb load_cmfb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlpr   ib_pr   ib_pr   load_pr   load_pr   sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* ============================================================================
* Ramp, EN low, EN high
* ============================================================================

save i(vsup) i(vota) i(vcmfb) i(vpr) @r.xdut.xr1.rbody[i]
+ @m.xdut.xm19.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]
tran 20n 250u

let i_core    = abs(@r.xdut.xr1.rbody[i])
let i_kick    = abs(@m.xdut.xm19.msky130_fd_pr__nfet_01v8[id])
let margin_m1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_m5 = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m3 = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_m7 = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m9 = abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]

* settled values
meas tran core_on      avg i_core    from=80u  to=100u
meas tran core_end     avg i_core    from=230u to=250u
meas tran ota_end      avg i(vota)   from=230u to=250u
meas tran cmfb_end     avg i(vcmfb)  from=230u to=250u
meas tran pr_end       avg i(vpr)    from=230u to=250u
meas tran supply_on    avg i(vsup)   from=60u  to=100u
meas tran supply_off   avg i(vsup)   from=120u to=150u
meas tran kick_on      avg i_kick    from=60u  to=100u
meas tran margin_m1_on find margin_m1 at=95u
meas tran margin_m5_on find margin_m5 at=95u
meas tran margin_m3_on find margin_m3 at=95u
meas tran margin_m7_on find margin_m7 at=95u
meas tran margin_m9_on find margin_m9 at=95u

* settling, from the start of the ramp and from the EN rising edge
let error_ramp = abs(i_core / core_on - 1)
let error_en   = abs(i_core / core_end - 1)
meas tran t_ramp when error_ramp=0.1 fall=last from=0    to=100u
meas tran t_en   when error_en=0.1   fall=last from=150u to=250u

let i_ota_ua         = ota_end * 1e6
let i_cmfb_ua        = cmfb_end * 1e6
let i_pr_ua          = pr_end * 1e6
let i_core_ua        = core_end * 1e6
let idd_ua           = -supply_on * 1e6
let idd_off_ua       = -supply_off * 1e6
let startup_leak_pct = 100 * kick_on / core_on
let settle_ramp_us   = t_ramp * 1e6
let settle_en_us     = (t_en - 150e-6) * 1e6
let margin_core_mv   = 1000 * margin_m1_on
if margin_m5_on lt margin_m1_on
  let margin_core_mv = 1000 * margin_m5_on
end
let margin_mirror_mv = 1000 * margin_m3_on
let margin_out_mv    = 1000 * margin_m7_on
if margin_m9_on lt margin_m7_on
  let margin_out_mv = 1000 * margin_m9_on
end

echo "i_ota_ua = $&i_ota_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "i_pr_ua = $&i_pr_ua"
echo "i_core_ua = $&i_core_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "startup_leak_pct = $&startup_leak_pct"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_en_us = $&settle_en_us"
echo "margin_core_mv = $&margin_core_mv"
echo "margin_mirror_mv = $&margin_mirror_mv"
echo "margin_out_mv = $&margin_out_mv"

* ============================================================================
* Supply sweep
* ============================================================================

* The sweep rises from 1.2 V, as a slow ramp would. vdd_min_v is the lowest
* supply from which the core current stays within 10% of its 1.98 V value.
* Reset first: a DC sweep started from the state left by the transient
* converged to a false point with half the core current.
reset
save v(vdd) @r.xdut.xr1.rbody[i]
dc vsup 1.2 1.98 0.01

let i_sweep = abs(@r.xdut.xr1.rbody[i])
let points  = length(i_sweep)
let i_top   = i_sweep[points - 1]
let outside = abs(i_sweep / i_top - 1) gt 0.1
let k = points - 1
while k gt 0
  if outside[k - 1] gt 0
    break
  end
  let k = k - 1
end
let vdd_min_v      = v(vdd)[k]
let i_core_155_pct = 100 * i_sweep[35] / i_top
let i_core_162_pct = 100 * i_sweep[42] / i_top

echo "vdd_min_v = $&vdd_min_v"
echo "i_core_155_pct = $&i_core_155_pct"
echo "i_core_162_pct = $&i_core_162_pct"
.endc

.end
