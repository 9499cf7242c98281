v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=elp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=eln}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=sp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=sn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=outn}
T {radsil_capfb  input and feedback capacitors} -600 -480 0 0 0.4 0.4 {}
T {Cu = cap_mim_m3_1 14 x 14 um (400 fF typ, 352 fF low corner)} -600 -440 0 0 0.25 0.25 {}
T {mult goes with m so that 100 units draw mismatch as 100 units, not as one} -600 -420 0 0 0.2 0.2 {}
T {top plates (c0) on the summing nodes, bottom plates on the driven side} -600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -100 0 0 {name=CINP model=cap_mim_m3_1 W=14 L=14 MF=100 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {CIN: 100 Cu, gain 100} -380 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -130 0 0 {name=l1 lab=sp}
C {lab_pin.sym} -400 -70 0 0 {name=l2 lab=elp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=CINN model=cap_mim_m3_1 W=14 L=14 MF=100 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {CIN: 100 Cu, gain 100} -380 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 70 0 0 {name=l3 lab=sn}
C {lab_pin.sym} -400 130 0 0 {name=l4 lab=eln}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -100 0 0 {name=CFP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {CF: 1 Cu, OUTN back to SP} -80 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -130 0 0 {name=l5 lab=sp}
C {lab_pin.sym} -100 -70 0 0 {name=l6 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 100 0 0 {name=CFN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {CF: 1 Cu, OUTP back to SN} -80 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 70 0 0 {name=l7 lab=sn}
C {lab_pin.sym} -100 130 0 0 {name=l8 lab=outp}
T {wire loads: coupling between the summing-node and output routes} 150 -140 0 0 0.2 0.2 {}
T {each summing node runs beside the output of its own CF for about 40 um} 150 -120 0 0 0.2 0.2 {}
C {capa.sym} 200 -100 0 0 {name=CWP m=1 value=0.2f}
C {lab_pin.sym} 200 -130 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 200 -70 0 0 {name=l10 lab=outn}
C {capa.sym} 200 100 0 0 {name=CWN m=1 value=0.2f}
C {lab_pin.sym} 200 70 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 200 130 0 0 {name=l12 lab=outp}
T {and crosses the other output once} 150 160 0 0 0.2 0.2 {}
C {capa.sym} 350 -100 0 0 {name=CXP m=1 value=0.05f}
C {lab_pin.sym} 350 -130 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 350 -70 0 0 {name=l14 lab=outp}
C {capa.sym} 350 100 0 0 {name=CXN m=1 value=0.05f}
C {lab_pin.sym} 350 70 0 0 {name=l15 lab=sn}
C {lab_pin.sym} 350 130 0 0 {name=l16 lab=outn}
