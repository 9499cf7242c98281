# Radsil

Radsil is one capacitively coupled ECG and EEG channel on SKY130. A fully
differential folded-cascode OTA is closed around cap_mim_m3_1 capacitors in a
ratio of 100, so the gain is 40 dB and electrode DC never reaches the output.
The OTA's input pair is a large, long-channel low-threshold pfet pair in weak
inversion, its output common mode is held at VOCM by a differential-difference
pair (DDA), and pfet pseudo-resistors across the feedback capacitors set the DC
level of the summing nodes. A PTAT bias from pnp_05v5 and res_high_po, switched
by EN, feeds every block. The channel runs from 1.62 V to 1.98 V and 0 C to
70 C, with 10 kohm electrodes carrying up to 200 mV of differential DC and 5 pF
on each output.

## 1 Block diagram

```
            10k    CIN = 100 Cu                       CF = 1 Cu
  ELP ---/\/\/---||-----+-----------------------------||------+
                        | SP                          +-RPR---+
                        +-------- inp                         |
                                   radsil_ota  outn ----------+---- OUTN --|| 5 pF
                        +-------- inn          outp ----------+---- OUTP --|| 5 pF
                        | SN          cmc ^                   |
  ELN ---/\/\/---||-----+-------------|---|---------||--------+
            10k    CIN                |   |     CF, RPR
                                radsil_cmfb <-- VOCM, OUTP, OUTN
              radsil_bias (PTAT, start-up, EN) --> ib_ota, ib_cmfb, ib_pr
```

OUTP - OUTN = +100 (ELP - ELN) in the passband. Cu is a 14 um by 14 um MIM
unit (400 fF typical).

## 2 Results

The table below gives every row of the specification and the rows the design
adds, with the value at the typical corner (tt, 1.8 V, 27 C). All figures come
from the transistor schematics (no block is drawn yet) and were made by one
`signoff run signoff/radsil.toml` on this revision, by the bench named in the
last column, which writes them to `build/signoff/radsil/spec/values.csv`.
Rows with samples give the worst of 30 fixed-seed mismatch samples. Every row
listed is met at tt, slow_cold and fast_hot in that run except ota_gain, which
is missed at slow_cold (74.09 dB) because the pseudo-resistor block loads the
OTA outputs (Radsil design notes, section 1.7). That row and the model row are
open.

| Row | Figure | Limit | tt | Source | Run |
| --- | --- | --- | --- | --- | --- |
| noise | noise.vn_in_uvrms, 1 Hz to 500 Hz | at most 5 uVrms | 1.355 uVrms | schematic | signoff run, noise bench |
| noise_stretch | noise.vn_in_uvrms | at most 3 uVrms (stretch) | 1.355 uVrms | schematic | signoff run, noise bench |
| gain | ac.gain_db at 100 Hz, 30 samples | 38.5 to 40.5 dB | 39.76 to 39.91 dB | schematic | signoff run, ac bench |
| f_low | ac.f_low_hz | at most 1 Hz | 0.022 Hz | schematic | signoff run, ac bench |
| f_high | ac.f_high_hz | at least 1 kHz | 43.8 kHz | schematic | signoff run, ac bench |
| offset | offset.vos_out_mv, 70 C, 30 samples | at most 20 mV | 0.37 mV | schematic | signoff run, offset bench |
| cmrr | cmrr.cmrr_db at 50 Hz, 30 samples | at least 60 dB | 88.0 dB | schematic | signoff run, cmrr bench |
| cmrr_stretch | cmrr.cmrr_db | at least 80 dB (stretch) | 88.0 dB | schematic | signoff run, cmrr bench |
| pm | stb.pm_deg | at least 60 deg | 104.5 deg | schematic | signoff run, stb bench |
| cmfb_pm | stb.cmfb_pm_deg | at least 60 deg | 77.5 deg | schematic | signoff run, stb bench |
| supply | supply.idd_ua, from a transient | at most 100 uA | 47.1 uA | schematic | signoff run, supply bench |
| function_typical, function | function.gain_db, 100 Hz sine | 38.5 to 40.5 dB | 39.79 dB | schematic | signoff run, function bench |
| startup | startup.settle_us | at most 200 us | 72.1 us | schematic | signoff run, startup bench |
| model | model.gain_error_db | at most 0.3 dB | not built |  |  |
| headroom | op.margin_min_mv, 0 C and 70 C | at least 50 mV | 105.2 mV | schematic | signoff run, op bench |
| ota_gain | ota.dc_gain_db, loaded as in the channel | at least 75 dB | 75.07 dB | schematic | signoff run, ota bench |
| rpr_low, rpr_high | pseudores.rpr_ohm | 1e12 to 1e16 ohm | 1.45e13 ohm | schematic | signoff run, pseudores bench |
| rpr_mismatch | pseudores.rpr_ohm, 70 C, 30 samples | at least 1e12 ohm | 1.16e12 ohm | schematic | signoff run, pseudores bench |
| noise_sinks | noise.noise_sinks_uvrms | at most 1.5 uVrms | 0.80 uVrms | schematic | signoff run, noise bench |
| restore_gain | restore.gain_db | 38.5 to 40.5 dB | 39.79 dB | schematic | signoff run, restore bench |
| restore_offset | restore.vos_out_mv | at most 20 mV | 0.03 mV | schematic | signoff run, restore bench |
| restore_offset_mismatch | restore.vos_out_mv, 70 C, 30 samples | at most 20 mV | 11.9 mV | schematic | signoff run, restore bench |
| restore_switch | pseudores.restore_ohm, EN low | at most 1e9 ohm | 1.78e7 ohm | schematic | signoff run, pseudores bench |
| hold | pseudores.hold_ms | at least 4 ms | 18.0 ms | schematic | signoff run, pseudores bench |
| hold_pm, hold_cmfb_pm | stb.hold_pm_deg, stb.hold_cmfb_pm_deg | at least 60 deg | 77.6, 75.8 deg | schematic | signoff run, stb bench |
| bias_supply | bias.i_core_155_pct | at least 90 % | 94.9 % | schematic | signoff run, bias bench |
| gain_corners, offset_corners | ac.gain_db, offset.vos_out_mv | as gain, offset | 39.79 dB, 0.0001 mV | schematic | signoff run, ac and offset benches |

The noise bench also prints each device group's share. At tt the folding sinks
give 0.80 uVrms, the pseudo-resistors 0.73, the input pair 0.64, the 10 kohm
electrodes 0.41, the top sources 0.28 and the cascodes 0.09 uVrms. The tail,
the CMFB and the bias add nothing without mismatch, because their noise is
common mode.

## 3 Blocks

Each leaf is one xschem schematic, netlisted by `make` into `build/xschem/`.
The channel `netlist/radsil.spice` is hand-written SPICE above them and holds
the estimated wire loads between blocks. The OTA, the CMFB and the
pseudo-resistors are also drawn, each by one Magic script in `layout/`, which
`make layout` runs into `build/layout/`; their schematics carry no wire loads,
which the extraction of the drawn cells supplies.

| Cell | Contents | Ports |
|---|---|---|
| radsil | channel | elp eln outp outn vocm en vdd vss |
| radsil_ota | folded-cascode OTA with its own cascode bias | inp inn outp outn cmc ib vdd vss |
| radsil_cmfb | DDA sensing OUTP and OUTN against VOCM | outp outn vocm cmc ib vdd vss |
| radsil_capfb | CIN and CF of both halves | elp eln sp sn outp outn |
| radsil_pseudores | pseudo-resistors, their gate bias, restore, hold timers, supply detector | sp sn outp outn vocm ib en vdd vss |
| radsil_bias | PTAT core, start-up, EN inverter, current outputs | en ib_ota ib_cmfb ib_pr vdd vss |

The bias block sinks 1.0 uA (ib_ota), 1.0 uA (ib_cmfb) and 0.1 uA (ib_pr) at
27 C from a diode-connected pfet in each client.

## 4 Design notes

**Input pair.** The pair is sky130_fd_pr__pfet_01v8_lvt, the low-threshold
flavour of the kit's 1.8 V pfet, not the standard pfet_01v8. The standard
device needs a VSG of 0.9 V to 1.1 V at these currents, so with its gate at the
0.7 V common mode its source would sit above a 1.62 V supply and the tail would
have no headroom at the slow, cold corner. The low-threshold pfet needs about
0.58 V there and also has a lower flicker coefficient. The CMFB pairs and the
bias core mirror use it for the same reason. Each pair device is 2000/2.5 um in
100 fingers, so its gate capacitance (10.7 pF) is near a quarter of CIN, which
was the noise minimum of a sweep of W at 15 uA.

**Pseudo-resistors.** Each element is four pfet_01v8_lvt of 0.42/20 um in one
n-well tied to the output of its half, so the one diffusion on the summing node
is at zero DC bias to its well. One gate-bias network serves both halves: a
diode-connected replica of the same flavour, with its source and well on VOCM,
carries 20 to 50 nA, and a pfet mirror lifts the gate line above it by 0.3 uA
times a 1.25 Mohm res_high_po. The lift is PTAT and independent of threshold,
so RPR follows process and temperature. Because the network hangs on VOCM and
not on the outputs, it loads neither output (more than 1e14 ohm from 0.45 V to
1.26 V) and draws its replica current from VOCM. The gate line is common to
both halves, so noise on it is common mode.

**Restore and hold.** With EN low the gate line is at VSS, which turns the
elements fully on (11 to 40 Mohm). Because EN low also stops the bias and the
OTA, the restore is held on after EN rises, and after a supply ramp, by two
timers that PTAT currents from ib_pr charge. The first (8 pF) keeps the gate
line at VSS while the OTA, at unity DC feedback, brings the summing nodes to
the output level. The second (4 pF) then raises the gate line slowly, so the
elements turn off while their channel charge still drains to the outputs, and
at its end the gate line is switched to the gate bias. The whole hold lasts
13.6 to 30 ms over the corners and crossings. The timers, their inverters and
the EN inverter of the bias block are the channel's only logic. It has no
clock, so the logic bench, reset test and digital flow of the sign-off do not
apply.

**Supply dips.** A pfet_01v8_hvt pull-up against a 1 Mohm res_high_po makes a
supply detector that reads low below about 1.3 to 1.45 V, whether the bias runs
or not. EN and the detector together empty the timers, so a dip of the supply
with EN tied high, to 1.0 V for 100 us or to 0 V, runs the whole hold again, as
EN does, and a slow supply ramp (1 s) ends its hold at 1.36 to 1.49 V with no
offset left after it.

**A restore with a signal running.** The release of the hold samples the input
at that instant, as any AC-coupled amplifier does: the output starts with an
offset of the gain times the instantaneous input (45 to 48 mV with a 1 mVpp
100 Hz signal), which then decays with RPR times CF, seconds at typical. Where
a clean baseline matters, EN should be pulsed while the electrodes carry no
signal; `make overload_run` shows the case.

## 5 Building and testing

The project needs the SKY130 kit under `PDK_ROOT`, xschem, ngspice 45, Python 3
with pytest and numpy, and `signoff`, the project's sign-off tool. signoff judges
every row of the specification over corners and mismatch; its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`.

Build the netlists and run the channel at typical:

    make typical

Run the project's tests and the whole sign-off, as CI does:

    make check

One bench at one corner while designing: `make bench BENCH=ac CORNER=slow_cold`.

Run the block benches, the pseudores bench and the function bench once at each
crossing of the supply and temperature ranges, outside CI, and write their
table to `doc/crossings.rst`:

    make crossings

Three sweeps record the channel beyond the rows of the specification (Radsil
sweeps). Each runs in a few minutes at most on three cores and keeps its runs in
`build/sweeps/NAME`:

    make cmrr_split      # CMRR at tt under capacitor and transistor mismatch apart
    make overload_run    # 20 s after a 200 mV electrode step, with and without an EN pulse
    make offset_rwave    # output baseline under an R-wave-like pulse train at 70 C

## 6 Open items

`signoff/pending` lists what is not built or not met: the OTA's loaded gain at
slow_cold, the drawn OTA, CMFB and pseudo-resistors, the real-number model with
its ten-second record and its agreement row, the datasheet, the planted faults
still to come and the rectification that the R-wave sweep measures.

## 7 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | failing cases found by review, with fix and covering run |
| doc/design_notes.rst | design failures met, with cause and fix |
| doc/crossings.rst | benches at the crossings of the ranges, generated by `make crossings` |
| doc/sweeps.rst | CMRR split, overload recovery and R-wave baseline, from their make targets |
