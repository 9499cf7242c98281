v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=cmc}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ib}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
T {radsil_ota  folded-cascode OTA, low-noise pfet pair} -600 -480 0 0 0.4 0.4 {}
T {Input stage} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=Mtail L=10 W=420 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l1 lab=common_source}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vdd}
T {tail: 30 ib units, no cascode (0.4 V left at slow_cold)} -240 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=Minp L=2.5 W=2000 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l5 lab=fold_n}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -180 0 1 {name=l7 lab=common_source}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=common_source}
T {pair: weak inversion, CP 10.7 pF near CIN/4, W at the noise minimum} -240 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=Minn L=2.5 W=2000 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -120 0 1 {name=l9 lab=fold_p}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -180 0 1 {name=l11 lab=common_source}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=common_source}
T {Folding sinks} -300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=Msinkn1 L=20 W=119 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l13 lab=fold_n}
C {lab_pin.sym} -220 150 0 0 {name=l14 lab=bias_sink}
C {lab_pin.sym} -180 180 0 1 {name=l15 lab=sink_mid_n}
C {lab_pin.sym} -180 150 0 1 {name=l16 lab=vss}
T {sinks: 2 x 20 um in series, 17 reference units, low gm/ID} -240 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=Msinkn2 L=20 W=119 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l17 lab=sink_mid_n}
C {lab_pin.sym} -220 300 0 0 {name=l18 lab=bias_sink}
C {lab_pin.sym} -180 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Msinkp1 L=20 W=119 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l21 lab=fold_p}
C {lab_pin.sym} 280 150 0 0 {name=l22 lab=bias_sink}
C {lab_pin.sym} 320 180 0 1 {name=l23 lab=sink_mid_p}
C {lab_pin.sym} 320 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Msinkp2 L=20 W=119 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=sink_mid_p}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=bias_sink}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
T {Output branches} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=Mtopn L=5 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l29 lab=top_n}
C {lab_pin.sym} 880 -400 0 0 {name=l30 lab=cmc}
C {lab_pin.sym} 920 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l32 lab=vdd}
T {top source, both halves on cmc: twice the CMFB transconductance} 860 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=Mtopp L=5 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l33 lab=top_p}
C {lab_pin.sym} 1380 -400 0 0 {name=l34 lab=cmc}
C {lab_pin.sym} 1420 -430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=Mcmcn L=5 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=l37 lab=top_n}
C {lab_pin.sym} 880 -250 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 920 -280 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -250 0 1 {name=l40 lab=vdd}
T {second half: small gates keep the cmc pole high} 860 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -250 0 0 {name=Mcmcp L=5 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 1 {name=l41 lab=top_p}
C {lab_pin.sym} 1380 -250 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} 1420 -280 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -250 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=Mpcascn L=5 W=50 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 880 -100 0 0 {name=l46 lab=bias_pcasc}
C {lab_pin.sym} 920 -130 0 1 {name=l47 lab=top_n}
C {lab_pin.sym} 920 -100 0 1 {name=l48 lab=vdd}
T {cascodes: long for output resistance} 860 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=Mpcascp L=5 W=50 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 1380 -100 0 0 {name=l50 lab=bias_pcasc}
C {lab_pin.sym} 1420 -130 0 1 {name=l51 lab=top_p}
C {lab_pin.sym} 1420 -100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mncascn L=5 W=25 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 880 100 0 0 {name=l54 lab=bias_ncasc}
C {lab_pin.sym} 920 130 0 1 {name=l55 lab=fold_n}
C {lab_pin.sym} 920 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mncascp L=5 W=25 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1380 100 0 0 {name=l58 lab=bias_ncasc}
C {lab_pin.sym} 1420 130 0 1 {name=l59 lab=fold_p}
C {lab_pin.sym} 1420 100 0 1 {name=l60 lab=vss}
T {Cascode and sink bias} 1900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=Mdiode L=10 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l61 lab=ib}
C {lab_pin.sym} 1980 -400 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 2020 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 -400 0 1 {name=l64 lab=vdd}
T {ib diode: the bias block sinks 1 uA PTAT} 1960 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -400 0 0 {name=Mfeedsink L=10 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -370 0 1 {name=l65 lab=bias_sink}
C {lab_pin.sym} 2480 -400 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 2520 -430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2520 -400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -400 0 0 {name=Mfeedncasc L=10 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l69 lab=bias_ncasc}
C {lab_pin.sym} 2980 -400 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 3020 -430 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3020 -400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -400 0 0 {name=Mdiodepcasc L=5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -370 0 1 {name=l73 lab=bias_pcasc}
C {lab_pin.sym} 3480 -400 0 0 {name=l74 lab=bias_pcasc}
C {lab_pin.sym} 3520 -430 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3520 -400 0 1 {name=l76 lab=vdd}
T {narrow diode: top sources keep about 0.27 V} 3460 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=Mref1 L=20 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l77 lab=bias_sink}
C {lab_pin.sym} 2480 100 0 0 {name=l78 lab=bias_sink}
C {lab_pin.sym} 2520 130 0 1 {name=l79 lab=bias_sink_mid}
C {lab_pin.sym} 2520 100 0 1 {name=l80 lab=vss}
T {sink reference: one sink unit} 2460 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=Mref2 L=20 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 220 0 1 {name=l81 lab=bias_sink_mid}
C {lab_pin.sym} 2480 250 0 0 {name=l82 lab=bias_sink}
C {lab_pin.sym} 2520 280 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2520 250 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=Mdiodencasc L=10 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l85 lab=bias_ncasc}
C {lab_pin.sym} 2980 100 0 0 {name=l86 lab=bias_ncasc}
C {lab_pin.sym} 3020 130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=l88 lab=vss}
T {narrow diode: folding nodes near 0.32 V} 2960 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=Mpull1 L=20 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l89 lab=bias_pcasc}
C {lab_pin.sym} 3480 100 0 0 {name=l90 lab=bias_sink}
C {lab_pin.sym} 3520 130 0 1 {name=l91 lab=bias_pull_mid}
C {lab_pin.sym} 3520 100 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 250 0 0 {name=Mpull2 L=20 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 220 0 1 {name=l93 lab=bias_pull_mid}
C {lab_pin.sym} 3480 250 0 0 {name=l94 lab=bias_sink}
C {lab_pin.sym} 3520 280 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3520 250 0 1 {name=l96 lab=vss}
