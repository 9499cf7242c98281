v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=sp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=sn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=ib}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=en}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
T {radsil_pseudores  pseudo-resistors, replicas and restore} -600 -480 0 0 0.4 0.4 {}
T {bias from ib_pr (0.1 uA PTAT)} -600 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -620 -100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -580 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -100 0 0 {name=l4 lab=vdd}
T {diode for ib_pr} -560 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 -100 0 0 {name=MPK L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -70 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} -470 -100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -430 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -430 -100 0 0 {name=l8 lab=vdd}
T {1:1 to the sink diode} -410 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 50 0 0 {name=MNK L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 20 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -470 50 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -430 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -430 50 0 0 {name=l12 lab=vss}
T {sink diode} -410 5 0 0 0.2 0.2 {}
T {half P: sp to outn} -100 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPTP L=4 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 0 {name=l13 lab=gelp}
C {lab_pin.sym} -120 -100 0 0 {name=l14 lab=ib}
C {lab_pin.sym} -80 -130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=l16 lab=vdd}
T {lift current 4 x ib_pr} -60 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 50 -100 0 0 {name=RLP W=0.35 L=860 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 -130 0 0 {name=l17 lab=gelp}
C {lab_pin.sym} 50 -70 0 0 {name=l18 lab=liftp}
C {lab_pin.sym} 30 -100 0 0 {name=l19 lab=vss}
T {lift, 0.8 Mohm: gates 0.32 V above the replica, PTAT} 90 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 50 0 0 {name=MNGP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 20 0 0 {name=l20 lab=liftp}
C {lab_pin.sym} 30 50 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 70 80 0 0 {name=l22 lab=grefp}
C {lab_pin.sym} 70 50 0 0 {name=l23 lab=vss}
T {opens the lift during restore} 90 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 50 0 0 {name=MRP L=2 W=10 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 80 0 0 {name=l24 lab=grefp}
C {lab_pin.sym} -120 50 0 0 {name=l25 lab=grefp}
C {lab_pin.sym} -80 20 0 0 {name=l26 lab=outn}
C {lab_pin.sym} -80 50 0 0 {name=l27 lab=outn}
T {replica, weak inversion at 25 nA} -60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MNSP L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l28 lab=grefp}
C {lab_pin.sym} -120 200 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} -80 230 0 0 {name=l30 lab=sinkp}
C {lab_pin.sym} -80 200 0 0 {name=l31 lab=vss}
T {sink: the lift current} -60 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 200 0 0 {name=MNXP L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 170 0 0 {name=l32 lab=grefp}
C {lab_pin.sym} 30 200 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 70 230 0 0 {name=l34 lab=sinkp}
C {lab_pin.sym} 70 200 0 0 {name=l35 lab=vss}
T {plus 25 nA: the replica current drawn from the output} 90 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 330 0 0 {name=MNQP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l36 lab=sinkp}
C {lab_pin.sym} -120 330 0 0 {name=l37 lab=rstb}
C {lab_pin.sym} -80 360 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -80 330 0 0 {name=l39 lab=vss}
T {no replica load on the output during restore} -60 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MEP1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l40 lab=a1p}
C {lab_pin.sym} 180 -100 0 0 {name=l41 lab=gelp}
C {lab_pin.sym} 220 -130 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 220 -100 0 0 {name=l43 lab=outn}
T {element, well on the output side} 240 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 20 0 0 {name=MEP2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l44 lab=a2p}
C {lab_pin.sym} 180 20 0 0 {name=l45 lab=gelp}
C {lab_pin.sym} 220 -10 0 0 {name=l46 lab=a1p}
C {lab_pin.sym} 220 20 0 0 {name=l47 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 140 0 0 {name=MEP3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l48 lab=a3p}
C {lab_pin.sym} 180 140 0 0 {name=l49 lab=gelp}
C {lab_pin.sym} 220 110 0 0 {name=l50 lab=a2p}
C {lab_pin.sym} 220 140 0 0 {name=l51 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MEP4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l52 lab=sp}
C {lab_pin.sym} 180 260 0 0 {name=l53 lab=gelp}
C {lab_pin.sym} 220 230 0 0 {name=l54 lab=a3p}
C {lab_pin.sym} 220 260 0 0 {name=l55 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 350 -100 0 0 {name=MNRP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -130 0 0 {name=l56 lab=gelp}
C {lab_pin.sym} 330 -100 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 370 -70 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 370 -100 0 0 {name=l59 lab=vss}
T {restore: gates to vss, elements fully on} 390 -145 0 0 0.2 0.2 {}
C {capa.sym} 350 100 0 0 {name=CWP m=1 value=2f}
C {lab_pin.sym} 350 70 0 0 {name=l60 lab=gelp}
C {lab_pin.sym} 350 130 0 0 {name=l61 lab=vss}
C {capa.sym} 350 250 0 0 {name=CWGP m=1 value=3f}
C {lab_pin.sym} 350 220 0 0 {name=l62 lab=grefp}
C {lab_pin.sym} 350 280 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CGP model=cap_mim_m3_1 W=14 L=14 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 500 70 0 0 {name=l64 lab=gelp}
C {lab_pin.sym} 500 130 0 0 {name=l65 lab=vss}
T {4 pF: gel rises over about 10 ms, so the channel charge drains to the output} 540 55 0 0 0.2 0.2 {}
T {half N: sn to outp} 600 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPTN L=4 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l66 lab=geln}
C {lab_pin.sym} 580 -100 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 620 -130 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l69 lab=vdd}
T {lift current 4 x ib_pr} 640 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 -100 0 0 {name=RLN W=0.35 L=860 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -130 0 0 {name=l70 lab=geln}
C {lab_pin.sym} 750 -70 0 0 {name=l71 lab=liftn}
C {lab_pin.sym} 730 -100 0 0 {name=l72 lab=vss}
T {lift, 0.8 Mohm: gates 0.32 V above the replica, PTAT} 790 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 50 0 0 {name=MNGN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 20 0 0 {name=l73 lab=liftn}
C {lab_pin.sym} 730 50 0 0 {name=l74 lab=rstb}
C {lab_pin.sym} 770 80 0 0 {name=l75 lab=grefn}
C {lab_pin.sym} 770 50 0 0 {name=l76 lab=vss}
T {opens the lift during restore} 790 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=MRN L=2 W=10 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 80 0 0 {name=l77 lab=grefn}
C {lab_pin.sym} 580 50 0 0 {name=l78 lab=grefn}
C {lab_pin.sym} 620 20 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 620 50 0 0 {name=l80 lab=outp}
T {replica, weak inversion at 25 nA} 640 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNSN L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l81 lab=grefn}
C {lab_pin.sym} 580 200 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 620 230 0 0 {name=l83 lab=sinkn}
C {lab_pin.sym} 620 200 0 0 {name=l84 lab=vss}
T {sink: the lift current} 640 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MNXN L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l85 lab=grefn}
C {lab_pin.sym} 730 200 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 770 230 0 0 {name=l87 lab=sinkn}
C {lab_pin.sym} 770 200 0 0 {name=l88 lab=vss}
T {plus 25 nA: the replica current drawn from the output} 790 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 330 0 0 {name=MNQN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 300 0 0 {name=l89 lab=sinkn}
C {lab_pin.sym} 580 330 0 0 {name=l90 lab=rstb}
C {lab_pin.sym} 620 360 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 330 0 0 {name=l92 lab=vss}
T {no replica load on the output during restore} 640 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MEN1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l93 lab=a1n}
C {lab_pin.sym} 880 -100 0 0 {name=l94 lab=geln}
C {lab_pin.sym} 920 -130 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 920 -100 0 0 {name=l96 lab=outp}
T {element, well on the output side} 940 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 20 0 0 {name=MEN2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 50 0 0 {name=l97 lab=a2n}
C {lab_pin.sym} 880 20 0 0 {name=l98 lab=geln}
C {lab_pin.sym} 920 -10 0 0 {name=l99 lab=a1n}
C {lab_pin.sym} 920 20 0 0 {name=l100 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 140 0 0 {name=MEN3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l101 lab=a3n}
C {lab_pin.sym} 880 140 0 0 {name=l102 lab=geln}
C {lab_pin.sym} 920 110 0 0 {name=l103 lab=a2n}
C {lab_pin.sym} 920 140 0 0 {name=l104 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=MEN4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l105 lab=sn}
C {lab_pin.sym} 880 260 0 0 {name=l106 lab=geln}
C {lab_pin.sym} 920 230 0 0 {name=l107 lab=a3n}
C {lab_pin.sym} 920 260 0 0 {name=l108 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=MNRN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l109 lab=geln}
C {lab_pin.sym} 1030 -100 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 1070 -70 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1070 -100 0 0 {name=l112 lab=vss}
T {restore: gates to vss, elements fully on} 1090 -145 0 0 0.2 0.2 {}
C {capa.sym} 1050 100 0 0 {name=CWN m=1 value=2f}
C {lab_pin.sym} 1050 70 0 0 {name=l113 lab=geln}
C {lab_pin.sym} 1050 130 0 0 {name=l114 lab=vss}
C {capa.sym} 1050 250 0 0 {name=CWGN m=1 value=3f}
C {lab_pin.sym} 1050 220 0 0 {name=l115 lab=grefn}
C {lab_pin.sym} 1050 280 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CGN model=cap_mim_m3_1 W=14 L=14 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 1200 70 0 0 {name=l117 lab=geln}
C {lab_pin.sym} 1200 130 0 0 {name=l118 lab=vss}
T {4 pF: gel rises over about 10 ms, so the channel charge drains to the output} 1240 55 0 0 0.2 0.2 {}
T {restore: EN low, then a hold after EN or the supply rises} -600 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 830 0 0 {name=MIP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 860 0 0 {name=l119 lab=enb}
C {lab_pin.sym} -620 830 0 0 {name=l120 lab=en}
C {lab_pin.sym} -580 800 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -580 830 0 0 {name=l122 lab=vdd}
T {EN inverter} -560 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 950 0 0 {name=MIN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 920 0 0 {name=l123 lab=enb}
C {lab_pin.sym} -620 950 0 0 {name=l124 lab=en}
C {lab_pin.sym} -580 980 0 0 {name=l125 lab=vss}
C {lab_pin.sym} -580 950 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -450 830 0 0 {name=MNT1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 800 0 0 {name=l127 lab=tbias}
C {lab_pin.sym} -470 830 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} -430 860 0 0 {name=l129 lab=vss}
C {lab_pin.sym} -430 830 0 0 {name=l130 lab=vss}
T {1:10 of the sink diode} -410 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 830 0 0 {name=MPT1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 860 0 0 {name=l131 lab=tbias}
C {lab_pin.sym} -320 830 0 0 {name=l132 lab=tbias}
C {lab_pin.sym} -280 800 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} -280 830 0 0 {name=l134 lab=vdd}
T {timer diode, large for matching} -260 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 350 0 0 {name=MPT2 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 380 0 0 {name=l135 lab=tm1}
C {lab_pin.sym} -170 350 0 0 {name=l136 lab=tbias}
C {lab_pin.sym} -130 320 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -130 350 0 0 {name=l138 lab=vdd}
T {four in series, 1:512 of the timer diode} -110 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 470 0 0 {name=MPT3 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 500 0 0 {name=l139 lab=tm2}
C {lab_pin.sym} -170 470 0 0 {name=l140 lab=tbias}
C {lab_pin.sym} -130 440 0 0 {name=l141 lab=tm1}
C {lab_pin.sym} -130 470 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 590 0 0 {name=MPT4 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 620 0 0 {name=l143 lab=tm3}
C {lab_pin.sym} -170 590 0 0 {name=l144 lab=tbias}
C {lab_pin.sym} -130 560 0 0 {name=l145 lab=tm2}
C {lab_pin.sym} -130 590 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 710 0 0 {name=MPT5 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 740 0 0 {name=l147 lab=vt}
C {lab_pin.sym} -170 710 0 0 {name=l148 lab=tbias}
C {lab_pin.sym} -130 680 0 0 {name=l149 lab=tm3}
C {lab_pin.sym} -130 710 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 950 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=20 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 920 0 0 {name=l151 lab=vt}
C {lab_pin.sym} 0 980 0 0 {name=l152 lab=vss}
T {timer cap 8 pF: hold near 18 ms} 40 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 950 0 0 {name=MNDIS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 920 0 0 {name=l153 lab=vt}
C {lab_pin.sym} -170 950 0 0 {name=l154 lab=enb}
C {lab_pin.sym} -130 980 0 0 {name=l155 lab=vss}
C {lab_pin.sym} -130 950 0 0 {name=l156 lab=vss}
T {EN low empties the timer} -110 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 830 0 0 {name=MIP2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 860 0 0 {name=l157 lab=vtb}
C {lab_pin.sym} 130 830 0 0 {name=l158 lab=vt}
C {lab_pin.sym} 170 800 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 170 830 0 0 {name=l160 lab=vdd}
T {long devices: vt ramps slowly} 190 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 950 0 0 {name=MIN2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 920 0 0 {name=l161 lab=vtb}
C {lab_pin.sym} 130 950 0 0 {name=l162 lab=vt}
C {lab_pin.sym} 170 980 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 170 950 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 830 0 0 {name=MIP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 860 0 0 {name=l165 lab=done}
C {lab_pin.sym} 280 830 0 0 {name=l166 lab=vtb}
C {lab_pin.sym} 320 800 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MIN3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l169 lab=done}
C {lab_pin.sym} 280 950 0 0 {name=l170 lab=vtb}
C {lab_pin.sym} 320 980 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 320 950 0 0 {name=l172 lab=vss}
T {rst = not (EN and done)} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 830 0 0 {name=MIP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 860 0 0 {name=l173 lab=rst}
C {lab_pin.sym} 430 830 0 0 {name=l174 lab=en}
C {lab_pin.sym} 470 800 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 470 830 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 830 0 0 {name=MIP5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 860 0 0 {name=l177 lab=rst}
C {lab_pin.sym} 580 830 0 0 {name=l178 lab=done}
C {lab_pin.sym} 620 800 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 950 0 0 {name=MIN4 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 920 0 0 {name=l181 lab=rst}
C {lab_pin.sym} 430 950 0 0 {name=l182 lab=en}
C {lab_pin.sym} 470 980 0 0 {name=l183 lab=nand}
C {lab_pin.sym} 470 950 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1070 0 0 {name=MIN5 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1040 0 0 {name=l185 lab=nand}
C {lab_pin.sym} 430 1070 0 0 {name=l186 lab=done}
C {lab_pin.sym} 470 1100 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 470 1070 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 830 0 0 {name=MIP6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 860 0 0 {name=l189 lab=rstb}
C {lab_pin.sym} 730 830 0 0 {name=l190 lab=rst}
C {lab_pin.sym} 770 800 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 770 830 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 950 0 0 {name=MIN6 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 920 0 0 {name=l193 lab=rstb}
C {lab_pin.sym} 730 950 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 770 980 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 770 950 0 0 {name=l196 lab=vss}
C {capa.sym} 900 950 0 0 {name=CWT m=1 value=2f}
C {lab_pin.sym} 900 920 0 0 {name=l197 lab=vt}
C {lab_pin.sym} 900 980 0 0 {name=l198 lab=vss}
C {capa.sym} 1000 950 0 0 {name=CWR m=1 value=5f}
C {lab_pin.sym} 1000 920 0 0 {name=l199 lab=rst}
C {lab_pin.sym} 1000 980 0 0 {name=l200 lab=vss}
C {capa.sym} 1100 950 0 0 {name=CWRB m=1 value=5f}
C {lab_pin.sym} 1100 920 0 0 {name=l201 lab=rstb}
C {lab_pin.sym} 1100 980 0 0 {name=l202 lab=vss}
C {capa.sym} 1200 950 0 0 {name=CWI m=1 value=10f}
C {lab_pin.sym} 1200 920 0 0 {name=l203 lab=ib}
C {lab_pin.sym} 1200 980 0 0 {name=l204 lab=vss}
C {capa.sym} 1300 950 0 0 {name=CWK m=1 value=5f}
C {lab_pin.sym} 1300 920 0 0 {name=l205 lab=nbias}
C {lab_pin.sym} 1300 980 0 0 {name=l206 lab=vss}
