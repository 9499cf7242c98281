* ----------------------------------------------------------------------------
* fixture.spice  electrodes, loads and references around the channel
* ----------------------------------------------------------------------------

* electrode source impedance
rsrcp  srcp  elp  10k
rsrcn  srcn  eln  10k

* next stage
cloadp outp  0  5p
cloadn outn  0  5p

* output common-mode reference from the bench
vvocm  vocm  0  0.7

* enable driver
ren    enx   en  1k
