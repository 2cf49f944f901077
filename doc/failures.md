# Design failures

Each failure below was met while the first cut of the buffer was brought up.
Figures come from `signoff sim signoff/buffer.toml BENCH` or `signoff run
signoff/buffer.toml` on the schematic netlists, at the corner named.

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
