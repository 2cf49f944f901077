# kisel-buffer

kisel-buffer is a hard macro for IHP SG13G2: the rail-to-rail-input unity-gain
buffer that drives the 4 pF sampling capacitor of a microcontroller's SAR ADC.
It settles a 0.6 V to 1.8 V step to 1 mV within 400 ns, follows any input from
0.2 V to VDD − 0.2 V, and runs from 2.7 V to 3.6 V between −40 °C and 85 °C.
A static pin selects a low-power mode in which every branch carries one fifth
of its fast-mode current. The circuit uses only the kit's 3.3 V MOS devices
(sg13_hv_nmos, sg13_hv_pmos), MIM and MOS capacitors and rppd resistors.

Complementary NMOS and PMOS input pairs fold into one cascoded summing stage,
whose single-ended output drives a class-A common-source output stage. One
PMOS tail of four units feeds the PMOS pair. As the input rises, a PMOS current
switch takes that tail away from the pair and hands it through a 1:1 NMOS
mirror to the NMOS pair, so one pair conducts near each end of the range.
While both pairs conduct, a second PMOS pair on the same tail draws off part
of the tail into a limiter that copies the switch's current, so the input gm
does not peak at the handover; it stays within 14 % of its largest value
across the range in fast mode and within 15 % in low-power mode. The
switch's gate line vswitch is one NMOS VGS plus an offset that is the same in
both modes. The 5 uA reference flows into a stacked diode of one unit in fast
mode and of five units in low-power mode, and every bias line is made by a
cascoded copy of it, so each line carries 5 uA or 1 uA per unit within 1 %.
The mode is set by device count alone, and no switch sits on a signal path.
Every line is decoupled to its own rail. The Miller capacitor runs from out
to the source of the output-side NMOS cascode (mirror_out), not to stage1, so
the driver's gate is not tied to out above the dominant pole. That keeps the
vdd ripple out of out, lets a smaller Cc set the slew, and leaves stage1 free
to recover quickly from an overdrive. The inverting input
is a pin of its own, and you tie it to out ahead of the ADC's sampling switch
so that the loop stays closed while the ADC holds.

The buffer has no synthesised logic. enable and low_power are decoded by
transistor inverters inside the bias block, so there is no reset test or
digital flow.

## Block diagram

```
 ibias (5 uA)  enable  low_power
      |           |        |
 +----v-----------v--------v-----------------+
 | bias: stacked reference 1 or 5 units,     |
 | cascoded generators, decoupling, inverters|
 +--+------+------+------+-------+-------+---+
  ncas   ptail  psource pcas  vswitch  nsink     (5 uA or 1 uA per unit)
    |      |      |      |       |       |
 +--v------v------v------v-------v-+     |     +-------------------------+
 | core: PMOS tail, current switch |     +---->| output_stage: PMOS      |
 |       NMOS pair + switched tail |  stage1   | driver, NMOS sink,      |---+--> out --/ --+ ADC sampling
 |       PMOS pair                 |---------->| Cc from out to          |   |     switch    |  capacitor
 |       folded-cascode summing    |<----------| mirror_out              |   |              === 4 pF
 |                                 | mirror_out+-------------------------+   |
 +--^------------^-----------------+                                         |
    inp          inn <------------------------------------------------------+
                      tied to out ahead of the sampling switch
```

## Results

Every row is simulated by `signoff run` at the four locked corners: typical
(tt, 3.3 V, 27 °C), slow_cold (ss, 2.7 V, −40 °C, wcs passives), slow_hot
(ss, 2.7 V, 85 °C, wcs passives) and fast_cold (ff, 3.6 V, −40 °C, bcs
passives). Two configurations judge the buffer:

| Configuration | Netlist | Rows |
|---|---|---|
| signoff/buffer.toml | the whole macro, extracted flat with the capacitance of every device and wire | the specification's rows, the model's agreement, and the project's rows on settling (to 1 mV and to 0.4 mV, and the full-range step with its wrong-way jump), gain margin, phase and gain margin across the handover, distortion, the offset step's yield over mismatch, supply rejection, overdrive recovery, bias-line excursion, CMRR with mismatch, start-up, hold and the mirror's pole |
| signoff/devices.toml | schematic | device operating points: the tails at the handover centre, the off pair's share, input gm flatness in each mode, the output-side cascode's gm against the largest input gm, generator currents and mode ratio, the output-side cascode current |

The benches of signoff/buffer.toml read node voltages and source currents
only, because the extracted devices are renumbered. A capacitance-only
extraction leaves every DC operating point unchanged, so the device figures
are judged on the schematic. Four configurations of kind analog sign off
the layouts, each with DRC, LVS, the extraction and one row on its own cell,
at typical, slow_cold and fast_cold:

| Configuration | Cell | Row |
|---|---|---|
| signoff/core.toml | core | first-stage gain, with the bias block and the output stage as schematics |
| signoff/bias.toml | bias | the fast-mode against low-power-mode current of every generated line, through replica loads |
| signoff/output_stage.toml | output_stage | the output stage's gain with out at 0.2 V and VDD − 0.2 V, the bias block and the core as schematics |
| signoff/macro.toml | buffer | fast-mode settling of the whole extracted macro, the LEF check and the area budget of 30000 um² |

The crossings of the ranges that the locked corners leave out are recorded
in doc/crossings.md.

<!-- results begin: written by tools/results_table.py -->
Figures from `signoff run signoff/buffer.toml` on 2026-12-26, simulated on the flat extraction of the whole macro (capacitance), every wire drawn, and from `signoff run signoff/devices.toml` on 2026-12-26, simulated on the schematic netlists. The Model column holds the model's worst over the corners, from its figures of 2026-12-26 in the run of signoff/buffer.toml.

| Row | Limit | Typical | Worst corner | Model | Status | Netlist | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | ≤ 10 mV | 0.5126 | 0.5126 at typical low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| function | ≤ 10 mV | 0.5126 | 0.8048 at fast_cold low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| settle_fast | ≤ 400 ns | 137.4 | 167.2 at slow_hot low_power=0 | 182.5 at slow_hot | met | whole macro extracted | buffer, 2026-12-26 |
| settle_low_power | ≤ 2500 ns | 580.8 | 700.4 at slow_hot low_power=1 | 749.7 at slow_hot | met | whole macro extracted | buffer, 2026-12-26 |
| phase_margin | ≥ 55 deg | 66.58 | 59.86 at fast_cold cload=4p low_power=0 vin={vdd-0.4} | 64.89 at fast_cold | met | whole macro extracted | buffer, 2026-12-26 |
| startup | ≤ 20 us | 5.708 | 6.864 at slow_cold low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| open_loop_gain | ≥ 60 dB | 100.7 | 95.6 at fast_cold low_power=1 | 113.5 at slow_hot | met | whole macro extracted | buffer, 2026-12-26 |
| cmrr | ≥ 55 dB | 92.4 | 87.99 at fast_cold low_power=1 vin=0.4 | | met | whole macro extracted | buffer, 2026-12-26 |
| follower_error_yield | ≥ 0.975 | | 1 at slow_cold low_power=0, mean of 40 samples | 1 at typical | met | whole macro extracted | buffer, 2026-12-26 |
| supply_fast | ≤ 250 uA | 230.7 | 230.7 at typical low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| supply_low_power | ≤ 50 uA | 47.38 | 47.38 at typical low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| model_agreement | ≤ 20 % | 7.823 | 13.9 at fast_cold | | met | whole macro extracted | buffer, 2026-12-26 |
| noise | ≤ 40 nV/rtHz | 32.8 | 39.42 at slow_hot low_power=0 vin=0.4 | 39.41 at slow_hot | met | whole macro extracted | buffer, 2026-12-26 |
| gain_margin | ≥ 10 dB | 13.46 | 12.95 at fast_cold cload=0.5p low_power=0 vin={vdd/2} | | met | whole macro extracted | buffer, 2026-12-26 |
| handover_phase_margin | ≥ 55 deg | 62.86 | 57.85 at fast_cold cload=4p low_power=0 vin=1.1 | | met | whole macro extracted | buffer, 2026-12-26 |
| handover_gain_margin | ≥ 10 dB | 13.46 | 12.84 at slow_cold cload=0.5p low_power=0 vin=1.5 | | met | whole macro extracted | buffer, 2026-12-26 |
| fall_fast | ≤ 400 ns | 154.8 | 154.8 at typical low_power=0 | 191 at slow_hot | met | whole macro extracted | buffer, 2026-12-26 |
| fall_low_power | ≤ 2500 ns | 732.2 | 836 at slow_hot low_power=1 | 919.7 at slow_hot | met | whole macro extracted | buffer, 2026-12-26 |
| bias_kick | ≤ 20 mV | 11.79 | 13.32 at slow_hot low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| fine_settle_fast | ≤ 400 ns | 161.8 | 177.3 at slow_hot low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| fine_settle_low_power | ≤ 2500 ns | 742.5 | 858.2 at slow_hot low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| fine_window_end | ≤ 0.05 mV | 0.0006379 | 0.0006379 at typical low_power=0 stretch=5 | | met | whole macro extracted | buffer, 2026-12-26 |
| fine_tolerance | ≤ 2 % | 0.3758 | 0.3758 at typical halve_reltol=1 low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| hold_fast | ≤ 400 ns | 155 | 155 at typical low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| hold_low_power | ≤ 2500 ns | 578 | 588.7 at fast_cold low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| mirror_pole | ≥ 47 MHz | 66.35 | 59.98 at slow_hot low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| cmrr_mismatch | ≥ 55 dB | 77.26 | 77.26 at typical low_power=0 vin=0.4 sample 14 | | met | whole macro extracted | buffer, 2026-12-26 |
| offset_step_yield | ≥ 0.95 | 0.925 | 0.925 at typical low_power=0, mean of 40 samples | | pending | whole macro extracted | buffer, 2026-12-26 |
| startup_follows | ≤ 10 mV | 0.5079 | 0.7998 at fast_cold low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| fullstep_fast | ≤ 400 ns | 372.7 | 392 at fast_cold low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| fullstep_low_power | ≤ 2500 ns | 1862 | 2025 at fast_cold low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| fullstep_jump_fast | ≤ 26 mV | 51.66 | 65.9 at fast_cold low_power=0 | | pending | whole macro extracted | buffer, 2026-12-26 |
| fullstep_jump_low_power | ≤ 179 mV | 189.6 | 194 at fast_cold low_power=1 | | pending | whole macro extracted | buffer, 2026-12-26 |
| psrr_100k | ≥ 40 dB | 55.11 | 53.19 at slow_hot low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| psrr_1m | ≥ 26 dB | 37.18 | 35.79 at slow_hot low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| overdrive_fast | ≤ 400 ns | 390.7 | 399.9 at fast_cold low_power=0 side=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| overdrive_low_power | ≤ 2500 ns | 1803 | 1878 at fast_cold low_power=1 side=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| overdrive_side | ≥ 1 V | 1.647 | 1.345 at slow_hot low_power=0 side=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| distortion_fast | ≤ -80 dB | -85.88 | -82.04 at slow_hot fin=10k low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| distortion_low_power | ≤ -80 dB | -85.23 | -84.36 at fast_cold fin=2k low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| distortion_tolerance_fast | ≤ 0.1 dB | 0.008035 | 0.008035 at typical fin=10k halve_step=1 low_power=0 | | met | whole macro extracted | buffer, 2026-12-26 |
| distortion_tolerance_low_power | ≤ 0.1 dB | 0.01918 | 0.01918 at typical fin=2k halve_step=1 low_power=1 | | met | whole macro extracted | buffer, 2026-12-26 |
| tail_p_saturation | ≥ 50 mV | 1362 | 540 at slow_cold low_power=0 | | met | schematic | devices, 2026-12-26 |
| tail_n_saturation | ≥ 50 mV | 211.7 | 189.3 at fast_cold low_power=0 | | met | schematic | devices, 2026-12-26 |
| tail_n_off_share | ≤ 0.01 | 0.002423 | 0.002826 at slow_hot low_power=1 | | met | schematic | devices, 2026-12-26 |
| tail_p_off_share | ≤ 0.01 | 9.191e-07 | 1.468e-05 at fast_cold low_power=1 | | met | schematic | devices, 2026-12-26 |
| input_gm_flatness_fast | ≥ 0.87 | 0.9068 | 0.8655 at slow_cold low_power=0 | | pending | schematic | devices, 2026-12-26 |
| input_gm_flatness_low_power | ≥ 0.85 | 0.8538 | 0.8511 at slow_hot low_power=1 | | met | schematic | devices, 2026-12-26 |
| cascode_gm_ratio | ≥ 3 | 3.292 | 3.178 at fast_cold low_power=0 | | met | schematic | devices, 2026-12-26 |
| generator_current | ≤ 3 % | 0.6865 | 0.8857 at slow_cold low_power=0 | | met | schematic | devices, 2026-12-26 |
| line_ratio | 4.85 to 5.15 | 5.01 | 5.022 at slow_hot low_power=0 | | met | schematic | devices, 2026-12-26 |
| output_cascode_current | ≥ 1 units | 3.638 | 3.207 at fast_cold low_power=1 | | met | schematic | devices, 2026-12-26 |
<!-- results end -->

![Settling error](doc/settling_error.png)

The plot above shows how far out lies from its final value after each edge
of the settle bench, on a log scale against the 1 mV band, with the whole
macro extracted, at slow_hot in both modes. `make sim` simulates it afresh, and
`make datasheet` draws it from the last `signoff run`.

The datasheet, doc/datasheet.md, is the user's view of the buffer: how to
connect it, its operating conditions, every figure of both configurations
and of the model as minimum, typical and maximum over the corners, the
area, and the plots. `make datasheet` writes its tables and plots from the
last runs and the model's figures, and fails when any of them is missing.

signoff/pending lists every row, cell and fault that is not met or not built,
with its reason. The design review and its coverage are in
doc/design_review.rst, and the failures met on the way in doc/failures.md.

## Model

model/buffer.py states the buffer as two stages, one short function for
each effect: the first stage's transconductance as the sum of the two pairs'
device gm across the handover, the cascode branches' output resistance, the
stage gains, offset referred from every matched device's gm and current with
the kit's Pelgrom coefficients, slewing at the current that the core gives
when fully steered, the loop through the Miller capacitor and the cascode
that returns it to stage1 (the return node's conductance and capacitance,
the cascode's transfer into stage1 and the input current that enters at the
return), with the first stage's roll-off and the doublet of the sink's gate
line, the phase and gain margins, the step response that follows from them,
and the input-referred noise.

The model takes no typed parameter. The bench `model` of
signoff/buffer.toml (model/bench.py) simulates the blocks at signoff's corner
on each drawn block's own extraction: the core between its bias block and
output stage (swept, held at five input levels, and stepped), the output
stage with its output held, and the bias block alone (model/decks/). The
wiring between the blocks is left out of these runs. The bench fits the
model's parameters to them, draws 100000 fixed-seed mismatch samples for the
yields, and runs the settle transient of the whole extracted macro to print
settle_error_pct, the row model_agreement. The datasheet compares the model
with the transistors at every corner, and its yields with the 40-sample
mismatch runs.

## Layout

![Macro layout](doc/buffer_layout.png)

The macro is the cell `buffer`, drawn in Magic by layout/buffer.tcl from the
three blocks, each drawn by a script of its own from the kit's device
generators: layout/core.tcl, layout/bias.tcl and layout/output_stage.tcl.
They share the row, tie and via procedures of layout/common.tcl. Each script
states its devices, their nets and the order of their fingers in tables at
its top, and draws every wire at coordinates that follow from those tables
and its stated pitches. `make layout` runs the four scripts in that order
into build/layout, adds EXTBlock over the rppd resistors to each GDS
(tools/extblock.py, because Magic leaves it out), and writes the macro's
LEF, build/layout/buffer.lef.

The bias block lies at the bottom with its ports at its top edge. The core
and the output stage lie above it upside down, so that all their ports face
one routing channel between the two rows. The channel holds 16 Metal4 tracks
with Metal3 stubs down and up to the ports:

| Tracks, from the bias block up | Nets |
|---|---|
| supply and controls | vdd, ibias, low_power, enable |
| lower shield | vss |
| bias bundle | ncas, ptail, psource, pcas, vswitch, nsink |
| upper shield | vss |
| stage1 | stage1 from the core to the driver's gate, with inn on its left part |
| Miller return | mirror_out from the core to Cc's top plate |
| output | vss, then out to the right edge, with inp on its left part |

The bias lines thus run from the bias block to the core as one bundle
between two vss shields, stage1 and the Miller return run above the upper
shield, and out runs from the output stage to its pin at the right edge
over a vss track of its own, beside no bias line or stage1. Every pin is labelled on Metal4 at the
macro's edge. The script stops if two stubs of different nets would meet or
two nets that share a track would overlap along it.

| Block | Drawing |
|---|---|
| core | one cell per finger, in rows from the bottom up: the NMOS mirror as ABBA with its cascodes, the NMOS pair as ABBA ABBA, the tail mirror as ABBA and the shunt's limiter, the PMOS pair as ABBA ABBA ABBA ABBA with the shunt pair and the switch in the n-well on tail_p, the folded sources interleaved with the keep-alive device beside them, then the cascodes and the PMOS tail in the n-well on vdd, dummies at the ends of every matched group. The limiter and the keep-alive device are shorter than their rows' tracks and take the tracks nearest the row's middle |
| bias | at the bottom, the vswitch and ncas capacitors with the offset resistor between them, drawn as 20 straight rppd sections that LVS merges; above them the nsink and ptail capacitors, with the Metal2 bus of every line over the nsink capacitor; above that, on the left, one NMOS row with the reference diode's five units and the NMOS copy of every line interdigitated between dummies, their cascodes in the same order, and the nsink diode, and on the right, in the n-well, the psource diode with the nsink and ncas copies, the vswitch parts and the ptail and pcas diodes, each group interdigitated between dummies, with the psource and pcas capacitors; the inverters, mode gates and off switches in short rows at the top. Every capacitor is tied to its own line's rail |
| output_stage | the sink as two rows of 20 fingers of 20 um around a substrate tie strip, the driver and the clamp in one n-well, and Cc over the sink with its bottom plate on out and its top plate on mirror_out, which runs up its own Metal3 trunk to the port; the driver's and the sink's drains meet on one short out strap |

NMOS dummies have every terminal on vss, and PMOS dummies on their well's
net, so LVS drops them. To change a size, edit the device's line in the
table at the top of its script (total width and length as in the schematic,
and the drawn finger count, which the schematic's ng repeats) and run
`make layout`. The scripts stop if a finger width falls off the 0.005 um
grid or a row cannot hold its tracks.

`make rules` measures LU.b and the wide-metal spacing rules on the whole
macro's GDS, and `make doc/buffer_layout.png` draws the picture above from
it. The figures of the layout, from `make check` on 2026-12-25:

| Cell | Area (um²) | Configuration |
|---|---|---|
| buffer | 28752 | signoff/macro.toml, LEF check passed, budget 30000 |
| core | 5598 | signoff/core.toml |
| bias | 13871 | signoff/bias.toml |
| output_stage | 5816 | signoff/output_stage.toml |

Each is DRC clean and LVS matched. The farthest N+ point of the macro lies
15.3 um from a substrate tie (LU.b, at most 20 um), in the sink, and every
wide-metal spacing rule holds.

## Ports

| Pin | Kind | Function |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | supply | ground |
| ibias | input | 5 uA from outside into the stacked reference diode (the cascode gate). No gate whose drain swings with out hangs on this pin |
| enable | input | static, 0 or VDD. Low turns every branch off and leaves out at high impedance |
| low_power | input | static, 0 or VDD. High selects low-power mode |
| inp | input | non-inverting input, 0.2 V to VDD − 0.2 V |
| inn | input | inverting input. Tie it to out ahead of the ADC's sampling switch |
| out | output | drives 0.5 pF to 4 pF |

You must tie inn to out on the buffer's side of the sampling switch. Feedback
taken at the capacitor opens the loop whenever the ADC holds, the output then
runs to a rail, and the next sample misses the settling limit (the hold
bench with `tap=1`, run by `make hold-at-capacitor`).

## Using it

Two commands set up and run everything, in a fresh clone too:

- `make sim` simulates the follower's 0.6 V to 1.8 V step and back at
  slow_hot in both modes and writes doc/settling_error.png.
- `make check` runs what CI runs: the unit tests, the four layouts from
  their scripts, `signoff run` on each configuration in signoff/, the
  datasheet's tables and plots from those runs (`make datasheet`), the
  project's own measurement of the latch-up tie distance (LU.b) and the
  wide-metal spacing rules on the macro's GDS (`make rules`), and then prints
  signoff/pending. On 8 cores the clean-clone run of 2026-12-25 took
  1078 s, 930 s of them in signoff/buffer.toml, whose cmrr bench alone runs
  336 times on two copies of the extracted macro.

On first use, make creates a Python virtual environment in build/venv from
requirements.txt with whichever python3 comes first on PATH, and every
Python step, the model bench under signoff included, runs in it. On a
Debian python3 that needs the python3-venv package, which .ci/run installs
where it is missing.

`make results` writes the table above from the last runs. `make crossings`
runs the follow, loop, settle, gain, cmrr, devices and cascode benches once at
each crossing of the specification's ranges that the locked corners leave
out, on the schematic, and writes doc/crossings.md (about 20 minutes with
`JOBS=2`).

Two targets record distortion on the whole extracted macro outside CI, and
their rows gate nothing. `make distortion-sweep` simulates the nominal
netlist at typical from 1 kHz to 200 kHz in both modes and writes
doc/distortion_sweep.md and doc/distortion.png. `make distortion-mismatch`
simulates 40 fixed-seed mismatch samples in fast mode at 10 kHz, at typical
and slow_hot, and writes doc/distortion_mismatch.md. On the run of
2026-12-26 each distortion run took 13 s to 26 s, the sweep's 16 runs 4.7 min
of CPU time (1 min 49 s with `JOBS=3`) and the mismatch target's 80 runs
20 min (7 min 12 s with `JOBS=3`).

The project needs:

- ngspice 45 with the kit's OSDI models,
- Magic 8.3 for the layouts and their LEF,
- the IHP SG13G2 kit under `$PDK_ROOT`,
- signoff, the sign-off command,
- python3 (3.11 or later) with its venv module; pip then installs numpy,
  scipy, matplotlib, pytest and klayout into build/venv.

signoff judges the project. Its last line is the verdict, and only SIGNOFF
PASS is signed off. The core, bias, output_stage and macro configurations
end SIGNOFF PASS. The devices and buffer configurations end SIGNOFF OPEN,
because some of the project's own rows in them are not yet met.
signoff/pending lists those rows and every other open aim, each with its best
figure, and `make check` prints it. Note that signoff calls a run of
signoff/buffer.toml "configured" netlists; the table above names the whole
extracted macro in its Netlist column.

## Files

| Path | Contents |
|---|---|
| circuit/bias.spice | stacked reference with its mode switch, cascoded generators, vswitch offset, decoupling, inverters |
| circuit/core.spice | PMOS tail, current switch and NMOS tail mirror, input pairs, folded sources, cascodes, NMOS mirror |
| circuit/output_stage.spice | driver, sink, Cc to mirror_out, power-down clamp |
| circuit/buffer.spice | top-level wiring of the three blocks, which the macro's LVS compares against |
| layout/common.tcl | row, tie and via procedures that every layout script sources |
| layout/core.tcl, layout/bias.tcl, layout/output_stage.tcl | each block's layout script |
| layout/buffer.tcl | the macro: the three blocks placed, the channel, the pins and the LEF |
| requirements.txt | the Python packages of build/venv |
| model/ | the buffer's model, its bench and the block decks that it simulates |
| benches/ | one ngspice deck for each figure group |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | the crossings' configuration, run by `make crossings` only |
| records/ | the distortion records' configuration, run by `make distortion-sweep` and `make distortion-mismatch` only |
| tests/ | unit tests, their cases and the planted faults |
| tools/ | netlist reader, results table, datasheet tables and plots, model figure reader, layout plot, EXTBlock marker, crossings record, distortion records and plot, rules script |
| doc/ | datasheet, design review, failures, crossings, distortion records, plots |
