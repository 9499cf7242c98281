v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=outn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vocm}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=cmc}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=ib}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vss}
T {radsil_cmfb  difference-pair common-mode feedback} -600 -480 0 0 0.4 0.4 {}
T {Bias and tails} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=Mdiode L=10 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vdd}
T {ib diode: the bias block sinks 1 uA PTAT} -240 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=Mtaila L=10 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l5 lab=tail_a}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=Mtailb L=10 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l9 lab=tail_b}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
T {Difference pairs} -300 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=Msensep L=5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l13 lab=sense}
C {lab_pin.sym} -220 -150 0 0 {name=l14 lab=outp}
C {lab_pin.sym} -180 -180 0 1 {name=l15 lab=tail_a}
C {lab_pin.sym} -180 -150 0 1 {name=l16 lab=tail_a}
T {pairs: moderate inversion for linear range} -240 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=Mrefa L=5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -120 0 1 {name=l17 lab=reference}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=vocm}
C {lab_pin.sym} 320 -180 0 1 {name=l19 lab=tail_a}
C {lab_pin.sym} 320 -150 0 1 {name=l20 lab=tail_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=Msensen L=5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 780 -150 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 820 -180 0 1 {name=l23 lab=tail_b}
C {lab_pin.sym} 820 -150 0 1 {name=l24 lab=tail_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=Mrefb L=5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -120 0 1 {name=l25 lab=reference}
C {lab_pin.sym} 1280 -150 0 0 {name=l26 lab=vocm}
C {lab_pin.sym} 1320 -180 0 1 {name=l27 lab=tail_b}
C {lab_pin.sym} 1320 -150 0 1 {name=l28 lab=tail_b}
T {Loads and output} -300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=Mloadsense L=5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l29 lab=sense}
C {lab_pin.sym} -220 150 0 0 {name=l30 lab=sense}
C {lab_pin.sym} -180 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -180 150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mloadref L=5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l33 lab=reference}
C {lab_pin.sym} 280 150 0 0 {name=l34 lab=reference}
C {lab_pin.sym} 320 180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l36 lab=vss}
T {dummy diode matches the pair drains} 260 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=Mmirror L=5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l37 lab=cmc}
C {lab_pin.sym} 780 150 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 820 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=Mdiodecmc L=5 W=6.25 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l41 lab=cmc}
C {lab_pin.sym} 1280 -400 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} 1320 -430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 -400 0 1 {name=l44 lab=vdd}
T {cmc diode, two 3.1 um fingers: output common mode within 12 mV of VOCM} 1260 -475 0 0 0.2 0.2 {}
