v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=en}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=ib_ota}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ib_cmfb}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=ib_pr}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vss}
L 4 -600 -720 400 -720 {}
T {radsil_bias.sch  PTAT bias with start-up and enable} -600 -710 0 0 0.5 0.5 {}
L 4 -600 -670 400 -670 {}
T {PTAT core} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=8 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt and W/L 8 for a VSG near 0.6 V at ss, 0 C} -60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -400 0 0 {name=M2 L=8 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -370 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 240 -400 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M4 L=8 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=emit1}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {large area, as its VGS offset adds to dVBE} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -200 0 0 {name=M5 L=8 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 240 -200 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 280 -170 0 1 {name=l15 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 280 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 -60 0 0 {name=R1 W=0.69 L=119 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -90 0 1 {name=l17 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 280 -30 0 1 {name=l18 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 260 -60 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 57 kohm for 1.0 uA at the outputs (tt)} 220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 60 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=emit1}
C {lab_pin.sym} -20 60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l22 sig_type=std_logic lab=vss}
T {centre of the 3x3 array} -60 110 0 0 0.2 0.2 {}
T {Q2 to Q9 surround Q1, one instance each} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 260 100 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l23 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 240 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 420 100 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l26 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 400 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 130 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 580 100 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l29 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 560 100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 740 100 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=l32 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 720 100 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 130 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 900 100 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l35 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 880 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1060 100 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 1 {name=l38 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 1040 100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 130 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1220 100 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l41 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 1200 100 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1380 100 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l44 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 1360 100 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 130 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Output mirror} 600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M3 L=8 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l47 sig_type=std_logic lab=sink}
C {lab_pin.sym} 580 -400 0 0 {name=l48 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -430 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M6 L=8 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l51 sig_type=std_logic lab=sink}
C {lab_pin.sym} 580 -200 0 0 {name=l52 sig_type=std_logic lab=sink}
C {lab_pin.sym} 620 -170 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {unit W=2 L=8, ten units per uA} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=M7 L=8 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -230 0 1 {name=l55 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 840 -200 0 0 {name=l56 sig_type=std_logic lab=sink}
C {lab_pin.sym} 880 -170 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -200 0 0 {name=M8 L=8 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l59 sig_type=std_logic lab=ib_cmfb}
C {lab_pin.sym} 1100 -200 0 0 {name=l60 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1140 -170 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -200 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -200 0 0 {name=M9 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l63 sig_type=std_logic lab=ib_pr}
C {lab_pin.sym} 1360 -200 0 0 {name=l64 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1400 -170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Enable} 1700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M10 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l67 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1680 -400 0 0 {name=l68 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 -430 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l71 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1680 -200 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 -170 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -400 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -370 0 1 {name=l75 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1940 -400 0 0 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 1980 -430 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -400 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {EN low pulls the gates to their off rails} 1900 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -200 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -230 0 1 {name=l79 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1940 -200 0 0 {name=l80 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1980 -170 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -200 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -230 0 1 {name=l83 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2200 -200 0 0 {name=l84 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2240 -170 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Start-up} 2540 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -460 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -430 0 1 {name=l87 sig_type=std_logic lab=pull}
C {lab_pin.sym} 2520 -460 0 0 {name=l88 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2560 -490 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 -460 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2540 -340 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2560 -310 0 1 {name=l91 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2520 -340 0 0 {name=l92 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2560 -370 0 1 {name=l93 sig_type=std_logic lab=pull}
C {lab_pin.sym} 2560 -340 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {hvt, so only nA once ngate is up} 2480 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -200 0 0 {name=M17 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -230 0 1 {name=l95 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2520 -200 0 0 {name=l96 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2560 -170 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 -200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l99 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2780 -200 0 0 {name=l100 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2820 -170 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -200 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -230 0 1 {name=l103 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3040 -200 0 0 {name=l104 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3080 -170 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -200 0 1 {name=l106 sig_type=std_logic lab=vss}
T {injector, L=2 limits the kick} 3000 -150 0 0 0.2 0.2 {}
T {Wire loads} 0 260 0 0 0.4 0.4 {}
C {capa.sym} 20 380 0 0 {name=C1 m=1 value=8f}
C {lab_pin.sym} 20 350 0 1 {name=l107 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 410 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 180 380 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 180 350 0 1 {name=l109 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 180 410 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 340 380 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 340 350 0 1 {name=l111 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 340 410 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 500 380 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 500 350 0 1 {name=l113 sig_type=std_logic lab=emit1}
C {lab_pin.sym} 500 410 0 1 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 660 380 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 660 350 0 1 {name=l115 sig_type=std_logic lab=emit8}
C {lab_pin.sym} 660 410 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 820 380 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 820 350 0 1 {name=l117 sig_type=std_logic lab=sink}
C {lab_pin.sym} 820 410 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 980 380 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 980 350 0 1 {name=l119 sig_type=std_logic lab=sense}
C {lab_pin.sym} 980 410 0 1 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1140 380 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 1140 350 0 1 {name=l121 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1140 410 0 1 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 1300 380 0 0 {name=C9 m=1 value=1f}
C {lab_pin.sym} 1300 350 0 1 {name=l123 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1300 410 0 1 {name=l124 sig_type=std_logic lab=vss}
