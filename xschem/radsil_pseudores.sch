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
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vocm}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ib}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=en}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
T {radsil_pseudores  pseudo-resistors, gate bias and restore hold} -600 -480 0 0 0.4 0.4 {}
T {references from ib_pr (0.1 uA PTAT)} -600 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MPB L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -580 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -620 -100 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -580 -100 0 0 {name=l4 lab=vdd}
T {diode for ib_pr, 64 um2 for matching} -560 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 -100 0 0 {name=MPK L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -70 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} -430 -130 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -470 -100 0 0 {name=l7 lab=ib}
C {lab_pin.sym} -430 -100 0 0 {name=l8 lab=vdd}
T {1:1 to the sink diode} -410 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 50 0 0 {name=MNK L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 20 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -430 80 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -470 50 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} -430 50 0 0 {name=l12 lab=vss}
T {sink diode, 0.1 uA} -410 5 0 0 0.2 0.2 {}
T {supply detector: live high above 1.3 to 1.45 V, with or without bias} -600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -600 300 0 0 {name=MPH L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -580 330 0 0 {name=l13 lab=live}
C {lab_pin.sym} -580 270 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -620 300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -580 300 0 0 {name=l16 lab=vdd}
T {hvt: 1 uA at 1.62 V, under 50 nA at 1.0 V} -560 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 300 0 0 {name=RD W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -450 270 0 0 {name=l18 lab=live}
C {lab_pin.sym} -470 300 0 0 {name=l19 lab=vss}
T {1 Mohm pull-down, independent of the bias} -410 255 0 0 0.2 0.2 {}
T {gate bias, shared by both halves and referred to vocm} -100 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPT L=16 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 0 {name=l20 lab=gel}
C {lab_pin.sym} -80 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l22 lab=ib}
C {lab_pin.sym} -80 -100 0 0 {name=l23 lab=vdd}
T {lift current, 3 x ib_pr} -60 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 50 -100 0 0 {name=RL W=0.35 L=1250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 -70 0 0 {name=l24 lab=gref}
C {lab_pin.sym} 50 -130 0 0 {name=l25 lab=gel}
C {lab_pin.sym} 30 -100 0 0 {name=l26 lab=vss}
T {lift, 1.25 Mohm: gates 0.37 V above the replica, PTAT} 90 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 50 0 0 {name=MR L=2 W=10 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 80 0 0 {name=l27 lab=gref}
C {lab_pin.sym} -80 20 0 0 {name=l28 lab=vocm}
C {lab_pin.sym} -120 50 0 0 {name=l29 lab=gref}
C {lab_pin.sym} -80 50 0 0 {name=l30 lab=vocm}
T {replica at vocm, 20 to 50 nA, wide for a small VSG: no load on the outputs} -60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MNC L=1 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l31 lab=gref}
C {lab_pin.sym} -80 230 0 0 {name=l32 lab=casc}
C {lab_pin.sym} -120 200 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} -80 200 0 0 {name=l34 lab=vss}
T {cascode, gate on nbias: sink 50 mV over saturation} -60 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 350 0 0 {name=MNS L=16 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 320 0 0 {name=l35 lab=casc}
C {lab_pin.sym} -80 380 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -120 350 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} -80 350 0 0 {name=l38 lab=vss}
T {sink: the lift current} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 350 0 0 {name=MNX L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 320 0 0 {name=l39 lab=casc}
C {lab_pin.sym} 70 380 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 30 350 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 70 350 0 0 {name=l42 lab=vss}
T {plus about 40 nA for the replica} 90 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 220 -70 0 0 {name=l44 lab=gel}
C {lab_pin.sym} 180 -100 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 220 -100 0 0 {name=l46 lab=vss}
T {in use: gates on the lift} 240 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MNR L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 220 80 0 0 {name=l48 lab=vramp}
C {lab_pin.sym} 180 50 0 0 {name=l49 lab=rst}
C {lab_pin.sym} 220 50 0 0 {name=l50 lab=vss}
T {hold: gates on the ramp} 240 5 0 0 0.2 0.2 {}
T {half P: sp to outn} 550 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -100 0 0 {name=MEP1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 -70 0 0 {name=l57 lab=a1p}
C {lab_pin.sym} 570 -130 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 530 -100 0 0 {name=l59 lab=gate}
C {lab_pin.sym} 570 -100 0 0 {name=l60 lab=outn}
T {element, well on the output of the half} 590 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 20 0 0 {name=MEP2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 50 0 0 {name=l61 lab=a2p}
C {lab_pin.sym} 570 -10 0 0 {name=l62 lab=a1p}
C {lab_pin.sym} 530 20 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 570 20 0 0 {name=l64 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 140 0 0 {name=MEP3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 170 0 0 {name=l65 lab=a3p}
C {lab_pin.sym} 570 110 0 0 {name=l66 lab=a2p}
C {lab_pin.sym} 530 140 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 570 140 0 0 {name=l68 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 260 0 0 {name=MEP4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 290 0 0 {name=l69 lab=sp}
C {lab_pin.sym} 570 230 0 0 {name=l70 lab=a3p}
C {lab_pin.sym} 530 260 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 570 260 0 0 {name=l72 lab=outn}
T {half N: sn to outp} 850 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -100 0 0 {name=MEN1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 -70 0 0 {name=l73 lab=a1n}
C {lab_pin.sym} 870 -130 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 830 -100 0 0 {name=l75 lab=gate}
C {lab_pin.sym} 870 -100 0 0 {name=l76 lab=outp}
T {element, well on the output of the half} 890 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 20 0 0 {name=MEN2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 50 0 0 {name=l77 lab=a2n}
C {lab_pin.sym} 870 -10 0 0 {name=l78 lab=a1n}
C {lab_pin.sym} 830 20 0 0 {name=l79 lab=gate}
C {lab_pin.sym} 870 20 0 0 {name=l80 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 140 0 0 {name=MEN3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 170 0 0 {name=l81 lab=a3n}
C {lab_pin.sym} 870 110 0 0 {name=l82 lab=a2n}
C {lab_pin.sym} 830 140 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 870 140 0 0 {name=l84 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 260 0 0 {name=MEN4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 290 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 870 230 0 0 {name=l86 lab=a3n}
C {lab_pin.sym} 830 260 0 0 {name=l87 lab=gate}
C {lab_pin.sym} 870 260 0 0 {name=l88 lab=outp}
T {hold: EN low or a low supply empties both timers} -600 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 830 0 0 {name=MIP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 860 0 0 {name=l89 lab=enb}
C {lab_pin.sym} -580 800 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -620 830 0 0 {name=l91 lab=en}
C {lab_pin.sym} -580 830 0 0 {name=l92 lab=vdd}
T {NAND of EN and live} -560 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 830 0 0 {name=MIP1L L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 860 0 0 {name=l93 lab=enb}
C {lab_pin.sym} -430 800 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -470 830 0 0 {name=l95 lab=live}
C {lab_pin.sym} -430 830 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 950 0 0 {name=MIN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 920 0 0 {name=l97 lab=enb}
C {lab_pin.sym} -580 980 0 0 {name=l98 lab=enm}
C {lab_pin.sym} -620 950 0 0 {name=l99 lab=en}
C {lab_pin.sym} -580 950 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1070 0 0 {name=MIN1L L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1040 0 0 {name=l101 lab=enm}
C {lab_pin.sym} -580 1100 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -620 1070 0 0 {name=l103 lab=live}
C {lab_pin.sym} -580 1070 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 830 0 0 {name=MNT1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 800 0 0 {name=l105 lab=tbias}
C {lab_pin.sym} -280 860 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -320 830 0 0 {name=l107 lab=nbias}
C {lab_pin.sym} -280 830 0 0 {name=l108 lab=vss}
T {1:10 of the sink diode} -260 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 830 0 0 {name=MPT1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 860 0 0 {name=l109 lab=tbias}
C {lab_pin.sym} -130 800 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -170 830 0 0 {name=l111 lab=tbias}
C {lab_pin.sym} -130 830 0 0 {name=l112 lab=vdd}
T {timer diode, large for matching} -110 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 830 0 0 {name=MPT2 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 860 0 0 {name=l113 lab=tm1}
C {lab_pin.sym} 20 800 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} -20 830 0 0 {name=l115 lab=tbias}
C {lab_pin.sym} 20 830 0 0 {name=l116 lab=vdd}
T {four in series, 1:512 of the timer diode} 40 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MPT3 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 980 0 0 {name=l117 lab=tm2}
C {lab_pin.sym} 20 920 0 0 {name=l118 lab=tm1}
C {lab_pin.sym} -20 950 0 0 {name=l119 lab=tbias}
C {lab_pin.sym} 20 950 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1070 0 0 {name=MPT4 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1100 0 0 {name=l121 lab=tm3}
C {lab_pin.sym} 20 1040 0 0 {name=l122 lab=tm2}
C {lab_pin.sym} -20 1070 0 0 {name=l123 lab=tbias}
C {lab_pin.sym} 20 1070 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1190 0 0 {name=MPT5 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l125 lab=vt}
C {lab_pin.sym} 20 1160 0 0 {name=l126 lab=tm3}
C {lab_pin.sym} -20 1190 0 0 {name=l127 lab=tbias}
C {lab_pin.sym} 20 1190 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1310 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=20 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 150 1280 0 0 {name=l129 lab=vt}
C {lab_pin.sym} 150 1340 0 0 {name=l130 lab=vss}
T {timer 1, 8 pF: gates at vss for 13 to 22 ms} 190 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 830 0 0 {name=MNDIS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 800 0 0 {name=l131 lab=vt}
C {lab_pin.sym} 170 860 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 130 830 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 170 830 0 0 {name=l134 lab=vss}
T {empties timer 1 in microseconds} 190 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 830 0 0 {name=MIP2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 860 0 0 {name=l135 lab=vtb}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 280 830 0 0 {name=l137 lab=vt}
C {lab_pin.sym} 320 830 0 0 {name=l138 lab=vdd}
T {timer 1 inverter} 340 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MIN2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l139 lab=vtb}
C {lab_pin.sym} 320 980 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 280 950 0 0 {name=l141 lab=vt}
C {lab_pin.sym} 320 950 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 830 0 0 {name=MPR1 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 860 0 0 {name=l143 lab=tr1}
C {lab_pin.sym} 470 800 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 430 830 0 0 {name=l145 lab=tbias}
C {lab_pin.sym} 470 830 0 0 {name=l146 lab=vdd}
T {timer 2 current, as timer 1} 490 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 950 0 0 {name=MPR2 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 980 0 0 {name=l147 lab=tr2}
C {lab_pin.sym} 470 920 0 0 {name=l148 lab=tr1}
C {lab_pin.sym} 430 950 0 0 {name=l149 lab=tbias}
C {lab_pin.sym} 470 950 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1070 0 0 {name=MPR3 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1100 0 0 {name=l151 lab=tr3}
C {lab_pin.sym} 470 1040 0 0 {name=l152 lab=tr2}
C {lab_pin.sym} 430 1070 0 0 {name=l153 lab=tbias}
C {lab_pin.sym} 470 1070 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1190 0 0 {name=MPR4 L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1220 0 0 {name=l155 lab=vramp}
C {lab_pin.sym} 470 1160 0 0 {name=l156 lab=tr3}
C {lab_pin.sym} 430 1190 0 0 {name=l157 lab=tbias}
C {lab_pin.sym} 470 1190 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1310 0 0 {name=CR model=cap_mim_m3_1 W=14 L=14 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 600 1280 0 0 {name=l159 lab=vramp}
C {lab_pin.sym} 600 1340 0 0 {name=l160 lab=vss}
T {timer 2, 4 pF: the gate ramp, 6 to 11 ms} 640 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 830 0 0 {name=MNDR L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 800 0 0 {name=l161 lab=vramp}
C {lab_pin.sym} 620 860 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 580 830 0 0 {name=l163 lab=vtb}
C {lab_pin.sym} 620 830 0 0 {name=l164 lab=vss}
T {ramp held at vss through timer 1} 640 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 830 0 0 {name=MIP7 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 860 0 0 {name=l165 lab=vrb}
C {lab_pin.sym} 770 800 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 730 830 0 0 {name=l167 lab=vramp}
C {lab_pin.sym} 770 830 0 0 {name=l168 lab=vdd}
T {timer 2 inverter} 790 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 950 0 0 {name=MIN7 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 920 0 0 {name=l169 lab=vrb}
C {lab_pin.sym} 770 980 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 730 950 0 0 {name=l171 lab=vramp}
C {lab_pin.sym} 770 950 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 830 0 0 {name=MIP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 860 0 0 {name=l173 lab=done}
C {lab_pin.sym} 920 800 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 880 830 0 0 {name=l175 lab=vrb}
C {lab_pin.sym} 920 830 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=MIN3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l177 lab=done}
C {lab_pin.sym} 920 980 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 880 950 0 0 {name=l179 lab=vrb}
C {lab_pin.sym} 920 950 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 830 0 0 {name=MIP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 860 0 0 {name=l181 lab=rst}
C {lab_pin.sym} 1070 800 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1030 830 0 0 {name=l183 lab=en}
C {lab_pin.sym} 1070 830 0 0 {name=l184 lab=vdd}
T {rst: EN low or the hold} 1090 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 830 0 0 {name=MIP5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 860 0 0 {name=l185 lab=rst}
C {lab_pin.sym} 1220 800 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1180 830 0 0 {name=l187 lab=done}
C {lab_pin.sym} 1220 830 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 950 0 0 {name=MIN4 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 920 0 0 {name=l189 lab=rst}
C {lab_pin.sym} 1070 980 0 0 {name=l190 lab=nand}
C {lab_pin.sym} 1030 950 0 0 {name=l191 lab=en}
C {lab_pin.sym} 1070 950 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1070 0 0 {name=MIN5 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1040 0 0 {name=l193 lab=nand}
C {lab_pin.sym} 1070 1100 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1030 1070 0 0 {name=l195 lab=done}
C {lab_pin.sym} 1070 1070 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 830 0 0 {name=MIP6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 860 0 0 {name=l197 lab=rstb}
C {lab_pin.sym} 1370 800 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1330 830 0 0 {name=l199 lab=rst}
C {lab_pin.sym} 1370 830 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 950 0 0 {name=MIN6 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 920 0 0 {name=l201 lab=rstb}
C {lab_pin.sym} 1370 980 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1330 950 0 0 {name=l203 lab=rst}
C {lab_pin.sym} 1370 950 0 0 {name=l204 lab=vss}
