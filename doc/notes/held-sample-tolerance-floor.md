# Held samples limited by the solver tolerance

## 1 Failure

The first behavioural model gave 113.6 dBc of SFDR at tt from its block decks (`signoff sim signoff/ermsha.toml model --corner tt`), against 94.1 dBc for the transistors in the sign-off of the drawn core. The model follows the opamp's measured DC transfer, slewing, the top plate's fall and the leakage, so it was first taken to miss a mechanism.

The analog path without the sequencer was then held at nine DC input levels from -0.1 to +0.1 V per side (benches/model/amp_step.sp with its inputs stepped, tt). A cubic fitted to the held difference of the second sample gave a third harmonic of -77.8 dBc for a full-scale sine, far above the model's. The residual of each side against a quadratic was 7 to 30 uV with no smooth shape, and its sign changed from one level to the next.

## 2 Cause

Every deck ran with `reltol=1e-4`. With outputs near 0.6 V, the solver accepts each time point within about 60 uV, and the held samples carry an error of that order that depends on the sequence of steps. In a 64-sample record such an error spreads over the bins and sets the largest spur near -94 dBc, whatever the circuit does. The same runs at five levels with only the tolerance and step limit changed give the table below (tt, user CPU per run).

| reltol | Step limit | Residual of the difference (uV) | Third harmonic | CPU per run |
|---|---|---|---|---|
| 1e-4 | 0.1 ns | -29.9, 59.5, -0.9, -56.9, 28.3 | -78.3 dBc | 20 to 22 s |
| 1e-5 | 0.1 ns | -1.0, 2.0, 0.0, -2.1, 1.0 | -107.4 dBc | 20 to 21 s |
| 1e-5 | 0.5 ns | -0.3, 0.5, 0.0, -0.5, 0.3 | -119.2 dBc | 13 to 14 s |
| 1e-5 | 1 ns | -0.4, 0.8, 0.0, -0.8, 0.4 | -115.4 dBc | 10 to 12 s |

At `reltol=1e-5` the residual falls below 2 uV and no longer depends on the step limit, and the runs are no slower. The step limits of 0.2 ns that the sfdr, offset and function decks kept at `reltol=1e-4` (doc/notes/sequencer-timestep-stops.md, Section 4) were chasing this floor, because a shorter step only changed which errors the solver accepted.

An alternating input was also tried to look for memory between samples, because the held difference at +0.1 V moved by 296 uV when the previous sample was at -0.1 V. That move is the leakage of the next sample's input, which the column source applies while amplify is still on, and the model's leakage term carries it.

## 3 Fix

The sfdr deck and the fast run of the settle deck now run at `reltol=1e-5` with a 2 ns step limit. For the sfdr deck at tt, copies of the deck that `signoff sim signoff/ermsha.toml sfdr --corner tt` wrote were run by hand with only these lines changed. The table below gives their figures and user CPU.

| reltol | Step limit | SFDR | Third harmonic | CPU |
|---|---|---|---|---|
| 1e-4 | 0.2 ns | 94.1 dBc (fifth harmonic) | -110.6 dBc | 1182 s |
| 1e-5 | 0.5 ns | 109.7 dBc | -109.7 dBc | 1147 s |
| 1e-5 | 1 ns | 109.8 dBc | -109.8 dBc | 1036 s |
| 1e-5 | 2 ns | 110.3 dBc | -110.3 dBc | 920 s |
| 1e-6 | 1 ns | 112.5 dBc | -112.5 dBc | 2267 s |

The held samples at `1e-5` and `1e-6` differ by 1.0 uV rms, so the record at `1e-5` still carries about a decibel or two of solver error at this level. The sign-off cannot afford `1e-6` at four corners within its 3 CPU-hours. The settle deck gave 0.1526 mV at tt and 0.1611 mV at ss_hot at step limits of 1 and 2 ns, and 0.1526 and 0.1631 mV at 0.2 ns.

The decks whose rows have wide margins keep a looser tolerance, because at `1e-5` their runs take about twice as many time points at the clock edges (cm_drift 770 s against 370 s at tt). Their settings and figures are in doc/notes/sequencer-timestep-stops.md, Section 6.

## 4 Convergence of the record after the vcn change

With vcn decoupled (doc/notes/vcn-decoupling-startup.md) and without the node shunt, the record was run again at tighter tolerances at tt and ff_cold. Each run is a copy of the deck that `python3 -m ermsha.model sfdr` composed for `signoff sim signoff/ermsha.toml sfdr --corner CORNER`, with only the reltol of its .option line changed, run by hand with `ngspice -b` and measured by the same SFDR code. `make sfdr-tolerance CORNER=X RELTOL=Y` runs the same change through the bench. These runs were made before the flip-flops got their inner-node loads, which moved the tt record at 1e-5 from 114.13 to 114.61 dBc. The CPU is user time on a machine loaded with 10 to 16 other runs, which inflates it by up to two times.

| Corner | 1e-5 | 1e-6 | 1e-7 | CPU at 1e-6 | CPU at 1e-7 |
|---|---|---|---|---|---|
| tt | 114.13 dBc | 116.96 dBc | 117.17 dBc | 3502 s | 5884 s |
| ff_cold | 117.51 dBc | 116.67 dBc | 116.98 dBc | 3689 s | 6028 s |

Every SFDR is set by the third harmonic. At tt the record at 1e-5 is 3 dB below its converged figure, and 1e-6 is within 0.2 dB of 1e-7. At ff_cold the record has converged at 1e-5 within 0.9 dB. The sign-off still runs every corner at 1e-5, because the tt record at 1e-6 costs about twice the CPU of the record at 1e-5 and the CPU table does not pay for it (doc/notes/cpu-budget.md). The model's agreement at tt is therefore also given against the converged figure (doc/attempts/model_agreement.md, Section 8).

## 5 Tolerance of the sign-off's record at each corner

The records below were run on the tree with the loaded flip-flops and the vcn decoupling. "Gates" is the sequencer's gate netlist and "logic" its XSPICE form with trtol set back to 3 or 4 (doc/notes/sequencer-as-logic.md). The gate-netlist records at 1e-5 are from `signoff sim signoff/ermsha.toml sfdr --corner X`, the others from `make sfdr-tolerance CORNER=X RELTOL=Y` or the same configuration written under build/. The tt runs of the gate netlist at 1e-6 and 1e-7 predate the flip-flop loads (Section 4).

| Corner | Gates 1e-5 | Gates 1e-6 | Gates 1e-7 | Logic 1e-5 | Logic 1e-6 | Logic 1e-7 | Setting |
|---|---|---|---|---|---|---|---|
| tt | 114.61 | 116.96 | 117.17 | 116.03 (trtol 4) | 117.59 (trtol 4) | | 1e-6 |
| ss_cold | 110.8 | 111.48 | 114.49 | 111.41 (trtol 3) | 116.65 (trtol 3), 115.03 (trtol 4) | 113.55 (trtol 3) | 1e-6 |
| ss_hot | 96.73 | 96.70 | | 96.55 (trtol 4) | | | 1e-5 |
| ff_cold | 116.5 | 116.67 | 116.98 | 113.21 (trtol 4) | 116.34 (trtol 3), 116.24 (trtol 4) | | 1e-6 |

A corner runs at 1e-6 where its figure moves by more than 0.5 dB from 1e-5 to 1e-6, because there the record sits at the solver's floor. At tt the figure has converged at 1e-6. At ss_hot it has converged at 1e-5, where its third harmonic is about 6 uV. At ss_cold and ff_cold the third harmonic is 0.6 to 1 uV, and at ss_cold the held samples of the gate netlist at 1e-6 and 1e-7 differ by 0.49 uV rms (`python3 -m ermsha.edges compare`), so the figure there moves by several dB with the tolerance and with trtol and has not converged at any tolerance that was run. Both run at 1e-6 like tt, and their figures are read as lying 110 to 117 dBc. The gate netlist's own hold falls at ss_cold lie up to 2.07 ps off their multiple of the period, which at the input's largest slope of 0.712 V/us moves a sample by 1.5 uV, so with the gate netlist the record cannot settle below that level at any tolerance.

The sfdr bench takes the setting from the corner (FLOOR_RELTOL in ermsha/model.py), and `make sfdr-tolerance` still runs any corner at any tolerance. The records of the logic form took 574, 972 and 1617 s of CPU at ss_cold at 1e-5, 1e-6 and 1e-7 with trtol 3, run side by side, and those of the gate netlist 1010 s (ss_hot, 1e-5), 1726 s (ss_hot, 1e-6) and 3309 s (ss_cold, 1e-7), block decks included.
