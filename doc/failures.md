# Design failures

Each entry is a failure met while the channel was designed, with its cause and the fix that went in.
Figures are from schematic runs at the corner named.

## Core

**Discharge loop had 35 degrees of phase margin.** About 45 fF sat on amp, mostly the drains of wide
cascodes. Narrower two-finger cascodes and a smaller Krummenacher gate on fb moved the crossover from
28 to 56 MHz, and the margin with the pair on is now 68 degrees at tt.

**Krummenacher settled 10 mV above vref.** The half-tail sink copy saw another Vds than the sink, and a
long lv NMOS still moves about 6 % per 100 mV. A replica pair now sets the copy's drain voltage.

**1 nA sink out of saturation at ff_hot.** The 1 nA NMOS diode sat at 21 mV and the sink ran at
1.36 nA. Stacks of four minimum-length devices replaced it, and the equilibrium is within 1.1 mV of
vref at tt, ss_cold and ff_hot.

**Discharge output leaked into the input.** With Vgs = 0 the sink leaked 37 pA at tt and about 3 nA at
ff_hot. Its source now sits on dis_b, which is at vdd while the discharge is idle, and its gate is
grounded then too (a lifted source alone still leaked 0.55 nA in reverse at ff_hot).

**Switch charge left on Cf.** A series source switch kicked its node to -0.22 V at turn-off (about
-130 aC into the input), a 2 um long sink released about 70 aC of channel charge, and the sink's gate
overlap left 36 aC (4.5 mV on amp). The source is now driven by the dis inverter, the sink is 0.25 um
long, and a dummy gate that swings the other way cancels the overlap charge.

**Discharge tail slow to start.** On its own the 0.2 uA tail needed about 30 ns to lift its common source
by 0.4 V. A kick capacitor from dis now moves that node at both edges.

**Tail copy ran 6 % high.** A half-width copy of the tail suffered the narrow-width effect and gave a
4 mV offset. The tail is now two units, each equal to the copy.

**Start-up stalled by bias decoupling.** Decoupling the Krummenacher bias line with 10 pF at 20 nA took
start-up past 100 us. The reference now runs at 200 nA with 1 pF.
