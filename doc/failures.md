# Design failures

Each failure below was met while the buffer was brought up, first with each
pair on its own tail and then with the current switch. Figures come from
`signoff sim signoff/buffer.toml BENCH`, `signoff run signoff/buffer.toml` or
scratch decks of the same benches on the schematic netlists, at the corner
named.

## NMOS mirror in triode

The first ncas generator was one narrow diode (2 um by 4 um) fed by one unit.
It set ncas to 1.08 V in fast mode and 0.80 V in low-power mode, which left the
mirror's lower devices 61 mV and 72 mV under VDS,sat at typical. In the PMOS
pair's range the follower error reached 12.0 mV in low-power mode, and 29 of 40
typical mismatch samples missed 10 mV.

The generator was changed to a replica stack: a cascode replica (3 um by 1 um)
on a long device (1 um by 5 um) whose gate is ncas. In the current design the
mirror keeps 198 mV and 77 mV of margin at typical, and the error is 0.27 mV and
0.56 mV.

## Open-loop gain lost at three corners

The gain bench first closed the loop at DC with a 1 TOhm resistor. At slow_cold,
slow_hot and fast_cold the operating point converged only through ngspice's
transient fallback, and gain_db read −110 dB to −134 dB. A 1 TH inductor, which
is a short in the operating point, replaced the resistor. The least gain is now
90.9 dB (fast_cold).

## CMRR below 55 dB at slow_hot in low-power mode

At slow_hot, low-power mode and 0.4 V, CMRR was 54.4 dB. The NMOS pair starts to
conduct near 0.45 V there, and the follower error stepped from 0.57 mV (PMOS pair
alone) to 0.20 mV (both pairs) across that edge. A PMOS tail with L = 2 um made
no difference (54.3 dB). The NMOS cascodes of the mirror were then lengthened
from 1 um to 2 um, so that both sides of the mirror see the same VDS in either
pair's range. CMRR there rose to 62.3 dB. The longer PMOS tail was kept, because
it holds the tail current flatter across the input range.

## Bench measures that did not run

Three measures failed on their first run, and each run was void until it was
mended. The settle bench read the final value at the last time point, which the
low-power transient did not reach exactly, so the final values are now taken
2 ns before each edge. The noise bench used `meas` on the noise plot, which
ngspice does not support, so it now runs a single frequency point at 100 kHz.
The follow bench passed `{vdd-0.2}` to a control-section `dc` line, which
ngspice cannot evaluate, so the sweep end now comes through `.csparam`.

## Output-side cascode cut off at the input edge (open)

The output-side NMOS cascode cuts off after the falling input edge in both
modes, and the output-side PMOS cascode after the rising edge in low-power
mode. At typical in fast mode, the PMOS input device carries up to 49 uA for
about 4 ns while the PMOS pair's common-source node falls 1.15 V. This charge
lifts the mirror's output node to 1.42 V, which then returns with only the
one-unit margin, so the cascode carries no current for about 15 ns. While the
output slews after that, the cascode carries 1.8 units.

Three changes were tried at typical, and none lifted the least current from
zero:

| Attempt | Least current (fast, low power) |
|---|---|
| PMOS pair halved, 24 um by 1 um | 2.5e-8 units, 1.5e-16 units |
| Folded sources of 8 and of 10 units | 1.2e-10 and 0.0028 units (fast mode) |
| PMOS tail at L = 2 um | 1.2e-12 units, 1.5e-18 units |

Row output_cascode_current stays in signoff/pending with this analysis. Settling
is not hurt by it (fall_ns at most 290 ns and 715 ns over the corners).

## Mirror pole read from the wrong response

The mirror bench first took the 3 dB point of the diode side's voltage with the
loop open for AC. That response has a 3 dB shelf near 4 MHz that is not the
mirror's pole, and the bench reported 4.1 MHz. The bench now drives a test
current into the diode side with the follower closed and takes the 3 dB point of
that impedance (211 MHz at typical).

## Operating point lost while the switch is off

With the current switch, most runs of the loop bench at fast_cold and one at
typical failed gmin stepping and source stepping and fell back on ngspice's
transient operating point, and one loop run at typical gave no value at all.
The deck converged once a 1 GOhm resistor was placed from switch_drain to vss
in a scratch copy, and not when the same resistor was placed on tail_n. With
the input below the handover the switch carries nothing, so the diode of the
NMOS tail mirror has no current and its node floats on leakage, which the PSP
models cannot solve from a cold start. A keep-alive PMOS on ptail (2 um by
8 um, about 1/80 of a unit) now feeds that diode. The loop bench then needs no
transient fallback at any corner. At 0.4 V the NMOS pair passes part of the
keep-alive current, and its share of the tail there is at most 0.26 % (slow_hot,
low-power mode) against the 1 % limit.

## Open-loop gain read from unbiased operating points

The gain bench ran an AC analysis at each of 291 input levels, and ngspice
solved a fresh operating point for each. At fast_cold in fast mode 133 of them
fell back on the transient operating point, whose 10 us cannot charge the 1 F
that holds inn, and gain_db read −206 dB at 3.4 V. The bench now takes the gain
from one DC sweep, in which every point starts from the last: two open-loop
copies take inp moved up and down by 2 uV and inn from the follower's output,
and the gain is their output difference over 4 uV.

## vswitch pulled the wrong way in power-down

The first vswitch generator pulled its line to vdd when disabled. That drove
8.6 uA to 16 uA through the 200 kOhm offset resistor into the switch diode at
every corner with enable low. vswitch is now pulled to vss, and its decoupling
goes to vss as well, because the line is set from vss.

## A slow vswitch offset

An offset of 1 uA through 400 kOhm, which costs no supply current in
low-power mode, gave the line a time constant of 2.6 us to 3.2 us with the
decoupling that the 20 mV excursion budget needs. vswitch then arrived 15 us
to 33 us after each event, and at slow_cold the operating point's transient
fallback left it drifting, so the settle bench read a 170 mV excursion. The
offset is now 2 uA through 200 kOhm (about 1.3 us).

## Narrow fractional copies read high

A 2.6 um wide PMOS copy for part of the fixed 2 uA read 2.5 % to 3.9 % high
against its 13 um unit, from the narrow-width effect. Every part of that
current now uses 5.2 um fingers, and it stays within 1 % of 2 uA.

## NMOS tail mirror running high at the top of the range

The first NMOS tail mirror (30 um by 1 um a side) carried 4.3 to 5.4 units at
VDD − 0.2 V against the 4 units of the switch, because its output sits 1.5 V
to 2.5 V above the diode's VDS. That left the output-side cascode 0.1 unit
while slewing at fast_cold in low-power mode, and lifted the NMOS pair's gm so
that input gm least against largest fell to 0.70. The mirror is now 15 um by
2 um a side (the same 30 um²), which holds it at 4.07 to 4.50 units.

## Input gm ratio under 0.75

With the tail mirror corrected, the ratio was 0.767 to 0.78 in fast mode,
because the PMOS pair (48 um by 1 um) gave 131 uS against up to 163 uS for
the NMOS pair at typical. The PMOS pair is now 80 um by 1.5 um. The least
ratio is 0.776 (slow_hot, fast mode).

## Mirror offset referred to the input by 2.2

With the first circuit's NMOS mirror (30 um by 3 um) the mirror alone gave an
offset σ of 2.3 mV at slow_cold in low-power mode over 24 samples with the
other devices' mismatch turned off (mm_ok=0), a referral near 2.2 against a
σ of 1.04 mV in its VT difference. At 20 um by 6 um it gives about 1.2 mV to
1.4 mV and its diode-side pole is 73 MHz at typical in fast mode. Its larger
VGS then left it only 26 mV above VDS,sat in low-power mode. The ncas replica's
long device went from 5 um to 7 um, which gave at least 67 mV, but at the
crossing of fast process, 85 °C and 2.7 V the diode-side NMOS cascode then
fell 4 mV under VDS,sat in fast mode. The room between the two is about the
mirror's VT less the cascode's VDS,sat, so the long device is now 6 um: the
mirror keeps at least 46 mV (fast_cold, low-power mode) and the cascode at
least 50 mV (that crossing, fast mode).

## Low-power supply over its budget

The sink at 2 um length drew 16.6 % more at out = VDD − 0.2 V than at its
diode's VDS, which put low-power supply at 45.4 uA at typical against the
44 uA budget. The sink and its unit are now at 3 um (600 um by 3 um, unit 30 um
by 3 um), and low-power supply is 44.1 uA.

## vswitch kicked by the switch's gate

After the switch was widened to 160 um by 1.5 um with the PMOS pair, vswitch
moved 27 mV at typical and 37 mV at slow_cold in fast mode during the 1.2 V
step, against the 20 mV of the bias_kick row, on the schematic and on the
extracted core alike. The switch's gate-source capacitance ties vswitch to
tail_p, which follows the input through the whole step. The switch is now
40 um by 1 um, a sixth of that gate area, and vswitch moves at most 8 mV.
The largest excursion is now on nsink (11.4 mV at typical), and the handover
centre sits 25 mV to 55 mV above vswitch.

## Operating point at one crossing

In `make crossings`, one loop run at the crossing of fs process, −40 °C
and 2.7 V (4 pF, fast mode, VDD − 0.4 V) still found no operating point after
gmin and source stepping, and ngspice's transient fallback stopped on a time
step too small. The same deck converged with a 1 GOhm resistor from fold_in to
vss in a scratch copy, and not with it on any of thirteen other nodes, so no
floating node was found. After the sink and nsink changes below, that run
converges (78.8°), and two others at the same crossing, 4 pF and fast mode,
find no operating point instead (inputs 0.4 V and VDD/2). They are listed as
failed in doc/crossings.md, and the 106 other loop runs of the crossings give
a least phase margin of 67.5°.

## Sink current spread over its budget

At 3 um the sink still drew 18.7 % more at out = VDD − 0.2 V than at 0.2 V at
fast_cold in low-power mode (15.4 % in fast mode), against the 15 % that the
current budget allows. The sink and its nsink unit are now at 4 um (800 um by
4 um, unit 40 um by 4 um, the same W/L), which brings the spread to 11.3 % and
13.3 % at fast_cold (devices bench, schematic). In single-corner `signoff sim`
runs with the core extracted, the slow_hot settling moved by under 2 ns rising
and 14 ns falling, and the least phase margin at fast_cold from 65.8° to
65.3°.

## Model settling: what it took to agree

The model's fast-mode settling time has to agree with the transistors' within
20 % at every corner. Each step below was run at all four corners against
the model bench's own transient, on the extracted core with the 3 um sink
(scratch runs of the model bench, not committed).

1. Slewing at the tail current into Cc, with every parameter taken at the
   final input level: 18 % too fast at typical and 28 % too slow at slow_hot.
   The transistors' rising step leaves a tail of about 1 mV that decays with
   a time constant near 150 ns, which the model lacked.
2. The output stage's held-output admittance showed about 3 pF behind
   50 kOhm at out, the sink's gate line, with its corner near 1 MHz. Fitted as
   a branch at out, it reproduced the tail within 3 %. The agreement was then
   6.5 %, 3.6 %, 28.5 % and 13.9 % (typical, slow_cold, slow_hot,
   fast_cold). At slow_hot the transistors' tail peaked at 0.97 mV, inside
   the 1 mV band, and the model's at 1.01 mV, outside it, so the settling time
   jumped by 60 ns on a 4 % difference in the tail.
3. The slewing current and the current that the input edge couples in were
   taken from the core alone, its inputs stepped and inn ramped, and the
   current that the moving tails take was taken as a capacitance. The model
   still lagged the transistors by about 10 ns from the edge on. One attempt
   referred the edge current to the model's own rolled-off steering with
   scipy's lsim on the transient's uneven time points, which lsim does not
   accept, and led the transistors by 15 ns. The times are now resampled.
4. The first stage's roll-off had been measured from inp, whose signal
   reaches stage1 directly, but the loop closes through inn, whose signal
   passes the NMOS mirror. Taken from inn, the roll-off brought the settling
   time within 2 % of the transistors' at every corner.
5. After the changes of the next note, the model overshot by 2.4 mV at
   fast_cold and missed by 19 %. Its roll-off, one zero and two poles, had
   been fitted up to 300 MHz, where the mirror and cascode nodes put a notch
   near 100 MHz that it cannot follow, and the fit bent below 50 MHz to
   reach it. Fitted up to five times the crossover that Gm / Cc sets, it
   brought the settling time within 2.3 % of the transistors' at every
   corner and the phase margin within 1° of the loop testbench's, in
   `signoff run signoff/buffer.toml` of 2026-12-25, core extracted.

## Settling tail at the edge of the band

With the sink at 4 um, `signoff run signoff/buffer.toml` (core extracted) put
the transistors' rising settling at 177 ns at typical and 145 ns at fast_cold,
against 230 ns and 182 ns before, while the model gave 214 ns and 180 ns, so
model_agreement missed at both corners (20.9 % and 24.5 %). The waveforms
still agreed within 0.3 mV after the main approach. The cause was the tail
of item 2 above: it peaked at 0.70 mV to 0.92 mV over the corners, so a few
percent of error decided whether settling ended at the main approach or
60 ns later on the tail. That is a fault of the design more than of the
model. The tail is the sink line's recovery after each output step, and its
size goes with the line's kick over its time constant. The nsink capacitor is
now twice as large (about 8 pF), which lowers the kick and lengthens the
recovery. The tail now peaks at 0.46 mV to 0.57 mV over the corners, nsink
moves 9.0 mV to 10.7 mV, and low-power start-up at slow_cold takes 6.9 us.

## Poly resistors without their EXTBlock

Magic writes the rppd resistors of the bias block and the output stage
without EXTBlock (111/0), which the kit's rules need around the resistor's
poly, so the drawn cells failed LVS ("the resistor has no EXTBlock") and
Rppd.d. tools/extblock.py adds the marker to every GDS that `make layout`
writes. Its first version marked only the GatPoly heads that touch PolyRes,
but in the generator's rppd the body is PolyRes alone, so the body stayed
bare. The marker now covers the PolyRes body and its heads, grown by 0.18 um
and merged across sections that lie side by side. A marker set in the cell
through Magic's mask hints was tried as well and dropped, because Magic keeps
the hints in the GDS but writes an empty value to the .mag, so the macro's
GDS, written from the leaves' .mag files, lost them.

## Miller capacitor clipped to 30 um

The kit's cap_cmim generator limits each side to 30 um unless its wmax and
lmax are raised, and it clips a larger request without a message. The
output stage asks for 39.2 um with wmax and lmax at 75 um, which MIM.g
allows (at most 5625 um²).

## Offset resistor that the generator cannot fold

The rppd generator's folded form (snake) left both ends of the 385 um
resistor on one net at w = 3.01 um in Magic's extraction. The resistor is
drawn as 20 straight sections of 19.25 um, joined on Metal1, which LVS merges
into one of 385 um. Each joint adds two contact ends, so the extracted
resistor simulates 1.36 % above one straight resistor at typical (198.3 kOhm
against 195.6 kOhm), 1.24 % with wcs and 1.51 % with bcs resistors, which
raises the vswitch offset by about 5 mV.

## Model bench on the drawn bias block

The model found each bias line's diode by its connections in the extracted
bias block and expected one device. The drawn ptail diode is four fingers of
10 um, which Magic extracts as four devices, so the bench stopped with
"expected one diode on ptail, found 4". A diode is now every finger with its
gate and drain on the line, its width their sum and its current the sum of
their currents.

## Macro over its area budget in one row

The first floorplan set the three leaves side by side under a routing
channel. With the bias block at 172.6 um by 81.7 um, the core at 71.9 um by
77.7 um and the output stage at 90.8 um by 63.5 um, the macro came to
341.3 um by 100.5 um, 34300 um² against the budget of 30000 um², and the
channel alone took 18.8 um over the whole width. The bias block now lies
below the channel with its ports up, and the core and the output stage lie
above it upside down with their ports down, so the channel runs for 167 um
instead of 341 um. Nets with their pins at opposite edges share a track
where they do not overlap along it.

## KLU in the mismatch benches

The follow and cmrr benches were given `.option klu`, which found the flat
macro's operating point about three times faster in a trial run. On the
clean-clone run of 2026-12-25, one of the 320 cmrr mismatch runs (typical,
low-power mode, input at VDD − 0.4 V, sample 40) then gave no value: its
operating point failed with "timestep too small" and the AC analysis
stopped on ibias_dm. The row could not be judged, so the run failed. Both
benches are back on ngspice's default sparse solver, with which every
sample converges.

## Gain margin lost when Cc moved to mirror_out

With Cc returned from out to mirror_out at 1.2 pF and the summing stage
unchanged, the loop bench gave a phase margin of 57.8° to 79.4° and a gain
margin of 7.4 dB to 23.9 dB at typical on the schematic. The least gain margin
was in fast mode at VDD/2 with 0.5 pF (phase crossing at 156 MHz) and at
0.4 V with 4 pF (48 MHz). The output-side NMOS cascode, which now carries
Cc's return, had a gm of only 1.7 times the input pair's in the NMOS pair's
range (260 uS against 153 uS in fast mode, 88 uS against 51 uS in low-power
mode), so it formed a complex pole pair with the output stage.

Both NMOS cascodes went from 40 um by 2 um to 60 um by 1 um, and both folded
sources from 5.5 to 7.5 units. The cascode's gm is now 3.1 to 3.4 times the
input pair's over the whole input range at every corner, in both modes. The
wider cascode alone (80 um by 1 um) gave 11.4 dB at typical but cost the
phase margin at VDD − 0.4 V, because the zero that the cascode's 1/gm makes
with Cc moves up with its gm.

## Phase margin at fast_cold with Cc of 1.5 pF

With the cascode above and Cc at 1.49 pF (31.5 um square), the least phase
margin on the schematic was 60.2° to 61.4° at fast_cold in fast mode with 4 pF
at VDD − 0.4 V, over several cascode sizes and folded-source currents. The
crossover there is near 20 MHz, and the cascode's size moved the margin by
under 2°. The extraction costs 3° to 6° more, so Cc is now 1.64 pF (33 um
square), which gives 64.5° and a 16.6 MHz crossover at that case.

## Loop operating point on the schematic at fast_cold

On the schematic at fast_cold, in fast mode with 0.5 pF at VDD − 0.4 V, the
loop bench found no operating point: gmin and source stepping failed and
the transient fallback stopped on a time step too small. The same happens
with the circuit of the fourth step. The other load at the same level
converged, although a load capacitor cannot change the operating point, so
the fallback was only lucky there. `.option rshunt=1e12` in the loop bench
lets every run converge and draws at most 3.6 pA from any node.

## Start-up measure without a crossing

With the new compensation the output came within 1 mV of its final value
4.9 us into the 10 us supply ramp at typical in fast mode, so the start-up
bench's search for the last exit from the 1 mV band after the ramp found no
crossing and voided the run. The bench now takes the largest error after the
ramp first and searches for the exit only where that error exceeds 1 mV. An
output that is already settled when the ramp ends counts as 0 us.

## Operating point of a mismatch sample (open)

At typical, one of the 160 cmrr mismatch runs on the schematic (fast mode,
VDD − 0.4 V, sample 3) found no operating point after the NMOS cascodes and
folded sources changed, so cmrr_mismatch could not be judged there. The 1 TOhm
shunt of the loop bench let that sample converge (93.4 dB) but sample 24 then
failed the same way, so the shunt was not kept in the cmrr bench. The other
159 typical samples converge, and all 160 slow_hot samples give at least
74.8 dB.

## Test current on the Miller return in the held copies' run

The model's core deck (model bench, schematic, typical) first drove the
return node of a held copy with a 1 A test current in the same AC run as the copies that measure Gm and the
stage1 admittance. The copies share the bias block, so that current moved
ncas and pcas for every copy: the open return read 111 V per volt of input
at 10 MHz, and stage1's capacitance came out as 2.9 pF instead of 0.26 pF.
The test current now runs alone in a second AC analysis at each level, with
the other copies' sources at zero, and the two runs must share their
frequencies.

## Model step with the return node started at stage1's level

The step model carried over the start state of the old nulling-resistor
node, which sat at stage1's level. On the Miller return that state is off
its equilibrium, and LSODA stopped with repeated convergence failures on the
model's own known-answer loop. The return node now starts at zero, where its
conductance holds it.

## Tolerance of the 0.4 mV settling

With reltol = 2e-5 the 0.4 mV settling bench's rising figure on the whole
extracted macro, at typical in fast mode, moved from 129.0 ns to 115.8 ns
when the tolerance was halved, because the error hovers near 0.4 mV in that
stretch of the approach. At reltol = 1e-5 halving moves it by 0.97 %, so
the bench runs at 1e-5.

## Folded sources too wide for the core

Drawn as 15 fingers of 6.5 um, the 7.5-unit folded sources made the source
row, and so the core, 95.3 um wide, past the output stage at x = 75 um in
the macro. Moving the output stage would have taken the macro to about
32,300 um². The sources are ten fingers of 9.75 um instead, the core is
67.5 um wide and 81.0 um tall, and the macro measures 167.4 um by 175.0 um.

## Crossings configuration that signoff refused

crossings/crossings.toml included signoff/buffer.toml and
signoff/devices.toml together. Once the macro was listed in buffer.toml,
the two set library.cells to different lists and `signoff validate`
refused the file, so `make crossings` could not run. The crossings now sit
in crossings/corners.toml, included by one configuration for the buffer's
benches on the extracted macro and one for the device benches on the
schematic.

## Operating points of the cmrr bench on the new summing stage

After the folded sources and NMOS cascodes changed, the cmrr bench on the
extracted macro found no operating point at typical in fast mode at
VDD − 0.4 V, and in 7 of its 320 mismatch runs (typical, both modes).
ngspice first reported a singular matrix at nodes of the vswitch offset
resistor's sections, then gmin and source stepping and the transient
fallback all failed. A .nodeset of each output at its input level cured the
nominal run but left 5 mismatch runs without one. With `.option
rshunt=1e12` beside it, as in the loop bench, all 160 typical runs
converge, and the nominal CMRR moves by 0.01 dB.

## Noise density over its stretch limit after the folded sources grew

With the folded sources at 7.5 units, the noise density at 100 kHz rose
from 38.5 to 42.4 nV/rtHz at slow_hot in fast mode at 0.4 V on the
extracted macro (stretch limit 40). On the schematic at slow_hot the same
case gives 38.7 nV/rtHz with 5.5 units, 39.7 with 6.0 units and 80 um by
1 um cascodes, 40.7 with 6.5 units and those cascodes, and 42.7 with the
7.5 units as built. The 6-unit variant meets the gain margin (12.6 dB at
fast_cold) but leaves the cascode's gm at about 2.2 times the largest input
gm in fast mode and 2.0 in low-power mode (gm alone, typical), under the
2.5 to 3 that the cascode needs against the handover peak. The 7.5 units
stay, and the stretch row is listed as open.

## Sink line tail after the Miller capacitor moved

The 0.6 V to 1.8 V step to 0.4 mV missed 400 ns in fast mode on the landed
macro (412 ns at typical, 507 ns at slow_hot, extracted), because the sink
line's recovery left out +0.58 mV and −0.66 mV from its final value 250 ns
after the edges. That tail is the follower's closed-loop output inductance
times the sink current's rate of change. With Cc on mirror_out, measured
again on the whole extracted macro at typical (settle_fine deck with nsink
saved), nsink is still kicked by 11.2 mV and 11.4 mV, but out lies only
+0.049 mV and −0.071 mV from its final value 250 ns after the edges in fast
mode (+0.028 mV and −0.049 mV 1.25 us after them in low-power mode). The
0.4 mV settling takes 134 ns at typical and 143 ns at slow_hot, within a few
nanoseconds of the 1 mV figures. The coupling from out to nsink inside the
output stage adds about 7 % of the kick, so cutting it would take out under
0.01 mV, and twice the nsink capacitor would cost about 2800 um² against
the 600 um² left in the area budget. Neither was done.

## Model gain margin 5 dB to 12 dB below the transistors'

The model's loop first gave a gain margin of 8.8 dB, 10.2 dB and 9.9 dB at
0.4 V, VDD/2 and VDD − 0.4 V (typical, fast mode, 4 pF, schematic) against
14.2 dB, 21.6 dB and 22.2 dB from the loop testbench, with the phase margins
within 2°. Replacing the fitted roll-off with the measured Gm changed
little, so the fit was not the cause. The input current that enters at the
Miller return was taken as a constant, while Gm, which carries the same
current, rolls off through the NMOS mirror. At 50 MHz to 100 MHz that full
current then reached out through Cc. With the feedforward rolled off like
Gm, the model gives 16.3 dB, 17.6 dB and 17.9 dB at the same points, and
phase margins of 71.4°, 73.1° and 71.0° against 69.3°, 73.0° and 69.8°.

## Model settling 13 % slow after the Miller capacitor moved (left as it is)

With Cc on mirror_out, the model's rising step settles 13 % to 14 % later
than the transistors on the whole extracted macro at every corner
(131.6 ns against 115.6 ns at typical,
106.3 ns against 93.4 ns at fast_cold), within the model_agreement row's
20 % but far from the few percent of the landed circuit. The step model
puts the whole first-stage current into stage1, while in the NMOS pair's
range half of it, and in the PMOS pair's range all of it, enters at the
Miller return. A step model that split the current by the feedforward that
the held core measures gave 118.1 ns against 115.6 ns at typical and within
4 % at the slow corners, but 114.2 ns against 93.4 ns at fast_cold (22.3 %,
over the row), with a 2.2 mV overshoot where the transistors overshoot by
0.55 mV. The transistors also slew 6 % to 11 % faster than the tail current
over Cc (15.0 V/us against 13.5 V/us at fast_cold), while the model's slew
current is measured with stage1 held and the return open. That difference
was not traced further. The step model stays as it was, and the split and
the slew remain to be modelled.

## Fault patch broken by a comment

The Miller fault patch carries three comment lines of circuit/output_stage.spice
as context. Rewording the Cc comment after the patch was made left the patch
unable to apply, and the faults check of signoff/buffer.toml failed in the
clean-clone run. The patch was made again against the reworded file. Any
edit near a patched line, comments too, needs the patch made again.

## Handover shunt that dug a dip in low-power mode

The handover shunt (an unsummed PMOS pair on tail_p whose current an NMOS
limiter on switch_drain caps) was first drawn with the limiter as a 7.5u/3u
finger of the NMOS tail mirror, half its W/L. On the schematic devices bench
it took about 20 % of the tail at the handover centre in both modes. Fast
mode reached 0.886 to 0.903 at the four locked corners (PMOS pair 90u), but
low-power mode fell to 0.79 at typical and slow_hot, under its 0.80 before,
because both pairs run in weak inversion there, where the sum of their gm
has almost no peak, and the cut became a dip of about 5 %. A 1.2u/0.6u
limiter (0.4 of the diode's W/L) conducts less than its W/L in weak
inversion, so the cut takes 0.12 to 0.18 of the tail in low-power mode
against 0.16 to 0.21 in fast mode. With it and a 100u PMOS pair, the schematic
gives 0.873 to 0.904 in fast mode and 0.845 to 0.905 in low-power mode. The
cut's share now rests on the short device's threshold, which the four locked
corners cover but mismatch samples do not.

## Low-power input gm short of 0.85 at slow_hot (left as it is)

At slow_hot in low-power mode the schematic devices bench gives 0.845. The
cut no longer sets it. The PMOS pair alone gives 35.1 uS against the NMOS
pair's 39.2 uS to 41.5 uS, because in weak inversion a wider PMOS pair adds
little gm, and the NMOS tail mirror at L = 3 um still carries about 6 % more
current at VDD - 0.2 V than just above the handover. A wider PMOS pair
raises this figure but lowers fast mode at the cold corners, where the PMOS
pair already exceeds the NMOS pair (0.853 at slow_cold with 105u), and a
4 um tail mirror gained under 0.01.

With the NMOS pair at 125 um² and the 22u/6.6u mirror the same bench gives
0.851 there, which meets the row with 0.001 to spare.

## Folded sources' noise set by the psource line

The folded sources give about 47 % of the noise at slow_hot, 0.4 V. Their
gm/ID is fixed by the psource diode in the bias block (13u/2u a unit), since
every device on that line at the same W/L per unit runs at the same
overdrive. It cannot be lowered inside the core without a new line or
resistive degeneration that would make their current follow the rppd
corner, as the expansive tail mirror did. The noise row was met instead by
the wider PMOS pair (more gm at 0.4 V, held within the largest gm1) and a
larger NMOS mirror.

## Larger NMOS mirror that cost the phase margin across the handover

The NMOS mirror was first enlarged from 20u/6u to 24u/7.2u (173 um2 each,
same W/L) to cut its flicker, which took the schematic's noise at slow_hot,
0.4 V, from 40.1 nV/rtHz to 39.4 nV/rtHz. Its diode-side pole fell from
about 75 MHz to 56 MHz at slow_hot, and the loop bench at fast_cold, fast
mode, 4 pF gave 53.8 deg at 1.1 V and 55.6 deg at VDD - 0.4 V, against
58.2 deg and 59.8 deg with the 20u/6u mirror. The mirror is 22u/6.6u
(145 um2), which gives 55.9 deg and 57.6 deg there and 39.7 nV/rtHz. The
noise and the margin across the handover both sit within 1 unit of their
limits, and only a lower gm/ID in the folded sources (a change of the
psource line) would widen both.

## Offset step yield short of 38 of 40 with the NMOS pair alone

The offset_step_yield row asks for the follower error at VDD - 0.4 V minus
that at 0.4 V within 2 mV in 38 of 40 fixed-seed samples. On the schematic
(follow bench, `--samples 40`) the first circuit had 31 and 30 of 40 at
slow_cold and 31 and 32 at typical (fast and low-power mode), with a spread
of 1.50 mV to 1.54 mV.

Each device's share was found by a 10 mV gate shift and a 5 % width change
of one device at a time on the nominal schematic, the step's coefficient
being the change of the error at VDD - 0.4 V less that at 0.4 V. The VT
term uses the kit's 7 mV·um (NMOS) and 4.5 mV·um (PMOS) over sqrt(W L), and
the current-factor term its 0.5 %·um and 0.4 %·um with the 3 nm length
spread over L. Each pair's two devices are summed. The cascodes, tails,
switch and keep-alive device give under 0.05 % together.

| Group | VT term | current-factor term | share, typical fast | share, typical low power | share, slow_cold fast | share, slow_cold low power |
|---|---|---|---|---|---|---|
| NMOS pair, 80 um² | 1.10 mV | 0.08 mV to 0.15 mV | 66.7 % | 58.2 % | 70.5 % | 65.0 % |
| PMOS pair, 120 um² | 0.58 mV | 0.11 mV to 0.21 mV | 20.4 % | 16.8 % | 20.9 % | 18.5 % |
| NMOS mirror | 0.36 mV to 0.67 mV | 0.09 mV to 0.17 mV | 11.8 % | 22.2 % | 8.4 % | 15.3 % |
| folded sources | 0.04 mV to 0.23 mV | 0.02 mV to 0.08 mV | 1.0 % | 2.8 % | 0.1 % | 1.2 % |
| step sigma, sum | | | 1.36 mV | 1.45 mV | 1.33 mV | 1.38 mV |

The NMOS pair's coefficient is 1 at VDD - 0.4 V and 0 at 0.4 V, and the
PMOS pair's the reverse, so each pair adds its whole offset to the step.
The mirror's coefficient is 1.27 to 1.69 in the PMOS pair's range and 0.85
to 0.95 in the NMOS pair's, and the sources' 2.07 to 2.51 against 1.86 to
2.13, so only the difference of their referrals enters.

The NMOS pair was scaled at its W/L of 20 to 55u/2.75u (151 um² each,
143 um² of gate added), which holds its gm at VDD - 0.4 V at 151.1 uS
against 153.0 uS and the largest input gm at 171.1 uS (typical, fast mode,
devices bench). The spread fell to 1.16 mV to 1.22 mV, and the row reached
36 of 40 at slow_cold in both modes and 35 and 36 of 40 at typical. It still
misses.

A linear sum of each sample's draws times the coefficients reproduces the
measured steps within 0.07 mV rms, and, corrected by its residual, gives
the counts for other sizes. The NMOS pair alone needs about 300 um² each
(78u/3.9u, 450 um² more gate than the first circuit), which gave 38 and 39
of 40 at slow_cold and 38 and 39 at typical on the schematic, with a
spread of 0.91 mV to 0.98 mV. With the pair at 151 um², the PMOS pair would
have to grow to about 600 um² each. A larger mirror or larger folded sources
move none of these 40 samples inside 2 mV, because the samples outside are
set by their NMOS pair draws.

The larger pair adds gate and drain capacitance at tail_n and the folded
nodes. On the schematic at fast_cold, fast mode, 4 pF, the phase margin at
VDD - 0.4 V fell from 64.5° to 61.4° and at 1.1 V on the handover from
57.6° to 55.3°, and the least gain margin from 12.6 dB to 12.3 dB.

## Wrong-way jump of the output at the full-range falling step

When the input falls from VDD − 0.2 V to 0.2 V in 5 ns, out first rises
before it falls. The fullstep testbench measures the rise above the value
before the edge on the whole extracted macro. In fast mode it is 17.6 mV at
typical and 25.9 mV at fast_cold but under 1 mV at the slow corners. In
low-power mode it is 73.7 mV to 178.1 mV, again worst at fast_cold. The
fullstep_jump rows hold it at 26 mV and 179 mV. The
rising edge shows none, except 1.2 mV below the start at slow_cold in fast
mode.

The cause was traced at typical on the schematic, where the jump is 20.9 mV
and 149.2 mV, with ammeters on the terminals of the input pairs, the output
cascodes, Cc and the driver in a copy of the fullstep deck. The input edge
couples into both summing nodes, and in both cases in the direction that
pulls stage1 down. In low-power mode, during the first 6 ns of the edge, the
drain of the PMOS pair's inp device draws 50 fC out of mirror_out while its
channel is still off (its gate-drain capacitance, and its drain junction to
the well as tail_p falls by 0.9 V), and the drain of the NMOS pair's inp
device draws 32 fC out of fold_out through its gate-drain capacitance.
mirror_out falls by 53 mV, so the NMOS cascode pulls 45 fC more from stage1,
and fold_out falls by 44 mV, so the PMOS cascode delivers 15 fC less into it.
stage1 falls by 179 mV within 5.8 ns. The driver, biased at 21.5 µA in
low-power mode, then conducts up to 223 µA and pushes 1.1 pC more than its
bias into out by the peak, 14 ns after the edge. The loop's correct response
is carried by the NMOS pair's 2.2 µA, which the capacitive charge outweighs
during the edge. In fast mode the same path draws 71 fC and 37 fC, but the
summing nodes carry about five times the current, so mirror_out and fold_out
fall by only 24 mV and 15 mV, stage1 by 70 mV, and the driver adds 0.45 pC.

The jump is not fixed. A fix must either keep stage1 from falling during the
edge (for example a limit on the driver's gate drive) or cancel the pairs'
drain coupling, and it has to hold the loop rows. 50 mV is the aim in both
modes.

## Phase margin under the locked 55 deg once the handover changes were combined

The handover shunt, the 100u PMOS pair, the 3 um NMOS tail mirror, the
22u/6.6u NMOS mirror and a 55u/2.75u NMOS pair, put together with Cc at
1.64 pF, gave 54.8 deg at fast_cold, fast mode, 4 pF, VDD - 0.4 V on the
schematic loop bench, under the locked phase_margin row, and 54.0 deg at
1.1 V. Each change alone had cost 1 deg to 3 deg. The larger pairs and the
mirror add capacitance at the folded nodes and at mirror_gate, which lowers
the non-dominant poles, while the largest gm1 stayed near 159 uS to
189 uS.

Cc was raised to 1.84 pF (35 um square), which gives 59.5 deg and 57.8 deg
there on the schematic. A larger Cc raises the loop gain above crossover at
0.5 pF through the cascode's feed-forward path, so the least gain margin
(slow_cold, fast mode, 0.5 pF, VDD - 0.4 V) fell from 12.4 dB to 12.0 dB.
1.84 pF keeps both margins clear of their rows.

## Offset step yield: a third size of the NMOS pair

After the 151 um² pair, the NMOS pair was tried at 218 um² (66u/3.3u) and
245 um² (70u/3.5u), both of which reached exactly 38 of 40 at typical and
slow_cold in both modes on the schematic, and at 304 um² (78u/3.9u), which
reached 39 and 40 of 40. With the 218 um² pair and Cc at 1.84 pF the gain
margin fell to 10.6 dB (slow_cold, fast mode, 0.5 pF) and the phase margin
to 57.1 deg (fast_cold, fast mode, 4 pF) on the schematic, too close to the
locked 10 dB and 55 deg to hold on the extracted macro. Its 13.2 um
fingers would also have pushed the core over the macro's area goal.

The pair was drawn at 125 um² (50u/2.5u), which gives the same count as
the 151 um² pair (36 and 37 of 40) with fingers 1.25 um shorter. The row
stays open with its best figure in signoff/pending.

## Input gm flatness at slow_cold in fast mode

With the NMOS pair at 125 um² to 151 um², fast mode at slow_cold reads
0.863 to 0.865 on the schematic devices bench, under the 0.87 row. There
the PMOS pair gives about 168 uS, the NMOS pair 156 uS just past the
handover, rising to 161 uS at VDD - 0.2 V, and the cut leaves a peak of
182 uS. Three changes were tried on the schematic:

- a 95u PMOS pair: 0.870, but the noise at slow_hot, 0.4 V rose from
  39.67 nV/rtHz to 40.24 nV/rtHz, over its stretch row;
- a limiter of 1.5u/0.6u or 1.8u/0.6u: 0.871, but low-power mode fell to
  0.834 to 0.844 at typical, because the stronger cut digs a dip there;
- a limiter at the same W/L with a longer channel (3.3u/1.5u, 3.6u/1.8u):
  0.838 to 0.852, since a longer limiter conducts more in weak inversion
  relative to the diode and cuts less in fast mode.

The 100u pair and the 1.2u/0.6u limiter stay, and the row is open in
signoff/pending with its best figure.

## Limiter finger too short for its row

The 1.2u/0.6u limiter was first placed in the NMOS pair's row, whose six
source and drain tracks need a finger at least 3.3 um tall, and the layout
script refused it. A row of its own cost 4.1 um of core height and took the
macro over its area goal. The row builder now places a finger shorter than
the row's tracks on the tracks nearest the row's middle, so the limiter sits
in the NMOS pair's row and the keep-alive device (now 1.2u/4.8u, at the same
W/L as before) in the folded sources' row, which removed the keep-alive
device's own row as well.

## Operating points through the transient fallback and a second state of the DC-closed follower

On the circuit with the handover shunt, the initial solution of every bench
deck was taken alone (the bench's own netlist with a 1 ns transient, or `op`
for the AC and noise decks) on the extracted macro and on the schematic at all
four corners and in both modes. The noise bench (fast mode, 0.4 V, VDD/2 and
VDD − 0.4 V) and the mirror bench converge by gmin stepping everywhere, as
does a plain follower at typical, fast mode, VDD − 0.4 V with out free and no
nodeset. The hold bench converges by gmin stepping except at typical in
low-power mode, where source stepping finishes it. Only settle and
settle_fine at typical in low-power mode failed gmin and source stepping and
started from ngspice's transient fallback.

With the follower closed only at DC (inn to out through 1 TOhm, the signal
on inn through 1 F), ngspice reports a second operating point on the
extracted macro. At typical in fast mode with the input at 1.80 V, out sits at
3.2963 V while inn stays at 1.8000 V. The other nodes are tail_p 1.8665 V,
shunt 0 V, switch_drain 0.8801 V, tail_n 0.9023 V, fold_in 2.9204 V,
fold_out 2.9190 V, mirror_gate 1.0004 V, mirror_in 0.5825 V, mirror_out
0.5550 V and stage1 0.6090 V, with every bias line at its normal level. The
same happens in low-power mode (out 3.2991 V at 1.55 V, 3.2993 V at 1.80 V)
and at fast_cold in fast mode (3.5972 V), and on the schematic at fast_cold.
At typical in fast mode at 1.55 V the fallback left inn 2 mV above the input
and out at 2.7455 V, anywhere the open-loop gain puts it.
At typical the schematic converges by source stepping to 1.5501 V and
1.8001 V. In every such case gmin and source stepping had failed and the
value is the end of the transient fallback, during which the 1 F holds inn at
the input (a time constant of 10^12 s), so the loop never closes. It is the
open-loop amplifier at zero differential input: with inn driven by a source at
1.80 V, out is 3.2958 V and stage1 equals mirror_gate (1.0004 V). It is no
state of the follower. A transient of the follower started with `.ic` at the
voltages above leaves it within 50 ns and stays within 1 mV of 1.800 V from
250 ns on, and a 10 µs supply ramp from 0 V ends at 1.8001 V (typical, both
modes) and 1.8002 V (fast_cold, fast mode). With `.option gmin=1e-15` the
DC-closed deck converges by gmin stepping to 1.8001 V, because the 1 TOhm
loop is then no longer as weak as gmin. No circuit change is needed.

Dynamic gmin stepping reaches 10^-12 S in the failing settle runs and fails
only on its last step, when the shunt is removed. One 1 TOhm resistor from
xbias's switch_mid to vss lets gmin stepping finish, and the same resistor on
any of 28 other named nodes, or a nodeset on any one of them, does not (on
stage1 even the fallback then stops on a time step too small). In
low-power mode xmp_switch_copy has its gate at vdd, so switch_mid is held by
leakage alone. The summing stage itself has no such node, and its voltages
in the fallback's solution agree with the DC solution to within 0.2 mV.
Source stepping stalls near 1.5 % of the supplies, and a 1 TOhm resistor on
any of seven nodes (switch_drain, mirror_gate, mirror_in, nsink and three
bias nodes) lets it through, so no single node is to blame there.

The settle and settle_fine benches now set `.option rshunt=1e12`, as the
loop and cmrr benches do. Every initial solution of both benches then
converges by gmin stepping at every corner in both modes, on the schematic
and on the extracted macro, and matches the DC solution of `op` without the
shunt to within 0.03 mV. The fallback had started the low-power run with
vswitch 1.5 mV low and still settling, the likely cause of the change in
the rising edge below. In
`signoff sim signoff/buffer.toml settle --corner typical` on the extracted
macro, low-power settling went from 608.0 ns to 580.8 ns rising and stayed
at 732.2 ns falling, and fast mode stayed at 137.4 ns and 154.8 ns.
In settle_fine at typical in low-power mode, rising went from 633.5 ns to
606.1 ns and the row's slower direction from 741.9 ns to 742.5 ns. The noise
bench needs no shunt, and with one its figure at slow_hot in fast mode at
0.4 V stays at 39.419 nV/rtHz (39.41858 without, 39.41867 with, extracted
macro). A testbench of an integrator that closes the follower through a
large resistor should set the same shunt, or close the loop at DC with an
inductor, as the gain bench does.

The full run of signoff/buffer.toml then showed the supply rejection,
overdrive and distortion benches starting from the transient fallback in
low-power mode for the same reason, and they set the same shunt. A circuit
fix was tried on the schematic: an NMOS switch (1u/0.6u, gate on lp) that
ties switch_mid to switch_ref in low-power mode, where the cascode between
them carries no current. With it every low-power run of the settle, supply
rejection, overdrive and distortion benches converged by gmin stepping
without the shunt. It was not drawn, because the bias block's narrow rows
took it only with 0.6 um more height, which put the macro at 30,032 um²,
over its area goal, and its drain was left unconnected in that row.

## Wrong-way jump and falling slew after the input devices grew

On the whole extracted macro the full-range falling step's wrong-way jump
at fast_cold rose from 25.9 mV to 65.9 mV in fast mode and from 178.1 mV to
194.0 mV in low-power mode, over the fullstep_jump rows, and the falling
step itself slowed: fullstep_fast 392 ns against 324 ns, overdrive_fast
399.9 ns against 313 ns (limits 400 ns). On the schematic at fast_cold the
jump reads 30.8 mV with the landed input devices and 68.9 mV now. Taking
one change back at a time gives 55.5 mV with the PMOS pair at 80u, 58.6 mV
without the shunt pair, 60.0 mV with the NMOS pair at 40u/2u and 69.2 mV
with Cc at 1.64 pF, so every input device that grew adds to the jump.

The falling slew loses current to the gates on inn. While out falls, the
PMOS pair's inn device and the shunt pair's inn device are off and in
accumulation, and their gate-to-well capacitance (about 0.5 pF, the well
being tail_p) takes C·dV/dt from the tail. At fast_cold, fast mode, the
PMOS pair's inp device carries 13 uA to 16 uA of the 20.2 uA tail during the
fall (device currents in a copy of the fullstep deck, schematic).

Three repairs were tried on the schematic at fast_cold, fast mode:

- cross-coupled capacitors from inp to mirror_in and fold_in and from inn
  to mirror_out and fold_out (80 fF and 40 fF): 56.1 mV;
- a shunt pair of a quarter of the gate area (20u/0.75u): 61.1 mV, with
  low-power gm flatness down to 0.79 at fast_cold;
- 150 fF and 300 fF from stage1 to vdd: 72.6 mV and 72.4 mV, and the
  falling step slower.

None reaches the rows' 26 mV and 179 mV without giving up the gm flattening
or the smaller offset step, so both rows stay open in signoff/pending.

## Model overshoot at fast_cold after the handover shunt

After the handover shunt, the wider PMOS pair and Cc of 1.84 pF, the model's
rising step at fast_cold on the whole extracted macro settled in 130.2 ns
against the transistors' 103.8 ns (25.5 %, over the model_agreement row),
while the schematic gave 114.7 ns against 103.7 ns. The model's step
overshot by 1.3 mV near 120 ns and left the 1 mV band late, where the
transistors approach from below. A 10 mV step at 1.8 V showed the same in
the small signal: the model overshot by 0.8 % and the transistors not at
all. Of every loop parameter at 1.8 V, only the first stage's roll-off moved
the figure between the extracted and the schematic core (130.2 ns against
115.6 ns when swapped). In the NMOS pair's range Gm through inn has a notch
4 to 8 times above the crossover (79 MHz at fast_cold, crossover 16 MHz),
and the fit window of five times the crossover reached it. The fit then
left one real pole near 27 MHz with the other at its bound, and the small
difference between the two netlists near the notch decided which solution
it found.

The fit now also stops an octave below the notch, the least |Gm| above the
crossover. Both netlists then give a pole pair near 45 MHz with a zero near
90 MHz, and the overshoot falls to 0.1 mV. In `signoff sim
signoff/buffer.toml model` on the whole extracted macro (model against
transistors):

| Corner | Rising before (ns) | Rising after (ns) | Transistors (ns) | Error before / after |
|---|---|---|---|---|
| typical | 140.6 | 148.2 | 137.4 | 2.3 % / 7.8 % |
| slow_cold | 170.2 | 172.4 | 157.2 | 8.2 % / 9.7 % |
| slow_hot | 176.1 | 182.5 | 167.2 | 5.3 % / 9.1 % |
| fast_cold | 130.2 | 118.2 | 103.8 | 25.5 % / 13.9 % |

The falling figures did not move. The model is now slower than the
transistors at every corner, because it passes the handover about 8 ns
behind them. Its slewing current comes from a ramp of the held core at
I_tail/Cc (12 V/µs at fast_cold), while the transistors cross the handover
near 9 V/µs and finish it at a lower output level, with 3 µA to 4 µA more
current into Cc between 50 ns and 65 ns after the edge. That part is not
modelled yet.

## Planted fault refused by the row builder

With nmos_pair_wrong_side applied, the NMOS pair's row loses fold_out and
has five source and drain tracks instead of six. The row builder then put
the limiter's two nets on the middle track and the one beside it, 0.6 um
off the middle, past the contacts of the 1.2 um limiter, and refused to
draw the row, so the fault's build failed and the faults check of
signoff/core.toml reported no catch. When a short finger's track count and
the row's differ in parity, the builder now leaves a spare slot so that
the short finger's tracks lie half a pitch either side of the middle. The
patched core builds and fails LVS, and the unpatched core is drawn as
before.
