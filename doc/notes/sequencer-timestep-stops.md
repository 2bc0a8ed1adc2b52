# Timestep stops in the sequencer cells

## 1 Failure

With the step limit of the sfdr bench raised from 0.2 ns to 1 ns (`.tran 1n 26950n`), the tt run stopped at 0.900194 us with "Timestep too small ... trouble with node xdut.xseq._00_". The stop came 0.19 ns into a rising clock edge, with clk at 0.46 V, amp still high and _00_ (the D input of the amp flip-flop) at 0 V. The step had been cut by eight down to 1.25e-21 s, below the floor that ngspice sets at 1e-11 of the step limit.

The runs in this note were made on copies of the decks that `signoff sim signoff/ermsha.toml BENCH --corner tt` wrote, run with `ngspice -b` with only the named line changed, on the netlist of that run. Corner runs change only the header lines that signoff writes for the corner.

## 2 Cause

The Newton iteration at _00_ failed at every step from about 10 ps down to 1e-20 s. Raising the iteration limit itl4 from 10 to 40 or 100 gave the same stop at the same time, so the iteration budget is not the cause. Every device in the kit's cell netlists carries its junction areas (ad, as, pd, ps), and an AC probe of the inverter output loaded by the flip-flop's D input gives 3.1 fF at 1 GHz, so the node is not without capacitance. The cell netlists lack only the wire capacitance.

Every stop seen was at _00_ within the first 0.2 ns of a clock edge, before the flip-flop's own clock inverter had switched. The table below lists them.

| Run | Limit | Stop | Edge | _00_ |
|---|---|---|---|---|
| sfdr, tt, output step 1 ns | 1 ns | 0.900 us | rising | 0 V |
| sfdr, tt, output step 0.3 ns | 1 ns | 1.700 us | rising | 0 V |
| offset sample 1 at ff_cold, with wire loads | 2 ns | 0.600 us | falling | 1.32 V |

At each stop the input stage of the amp flip-flop has one transistor on with its gate at _00_ and a drain-source voltage of zero (XP1 with _00_ low, XN0 with _00_ high). The clock edge couples through the transfer gates into its drain (Db), which swung from -32 uV to +29 uV across the last accepted steps at ff_cold, so the transistor's source and drain changed places. The stop is consistent with a charge of the transistor model that is continuous but not smooth where its source and drain exchange. Near such a point the charge term at the gate node does not shrink with the step, so Newton does not converge at any step. This was not proven inside the model.

The stop is a rare event at such an edge. Small changes move a run past it: 0.2 fF added at _00_, a 0.2 ns output step instead of 1 ns, reltol 1e-3, vntol 1e-7, vntol 1e-5 or the KLU solver each let the stopped run finish. Its rate, not a single run, is what a remedy changes. The table below counts stops over a set of otherwise equal runs that differ only in the output step, which gives each run its own sequence of steps through the clock edges.

| Runs | Limit | Output steps | Stopped |
|---|---|---|---|
| sfdr, tt, 3 us (14 edges), without wire loads | 1 ns | 0.3 to 1.0 ns, 8 runs | 2 |
| the same with wire loads | 1 ns | 0.3 to 1.0 ns, 8 runs | 0 |
| offset sample 1, ff_cold, with wire loads | 2 ns | 0.5 to 2 ns, 6 runs | 1 |
| the same with 5 fF at _00_ | 2 ns | 0.5 to 2 ns, 6 runs | 0 |
| offset sample 1, ff_cold, with wire loads | 1 ns | 0.5 to 1 ns, 6 runs | L1N |
| offset sample 1, ff_cold, with wire loads | 0.2 ns | 0.15 to 0.2 ns, 6 runs | L02N |

## 3 Wire loads

ermsha/gates.py writes an estimated wire load onto every signal net of build/seq/ermsha_seq.sp, as a kit cparasitic to vss, so it follows the capacitor corner. The lengths come from the wire-load model 0_1k of the kit's Liberty files, which the library's own area selection gives to a block under 635 um2, at 0.1 fF/um. The fanout is the number of pins on a net less its driver, with a port counted as one pin. `python3 -m ermsha.gates --no-wire-load` leaves them out. The sequencer's nets get the loads below.

| Net | Fanout | Load |
|---|---|---|
| _00_, _01_, _02_, _03_, _06_ | 1 | 0.643 fF |
| _05_, count_1 | 2 | 1.446 fF |
| _04_, amp, valid, count_0 | 3 | 2.250 fF |
| clk, rst_n | 4 | 3.053 fF |

The wire loads are part of the schematic as the specification asks, and they lowered the rate at tt. They do not remove the stop, as the ff_cold run above shows. They delay the sequence by about 8 ps, which moved the held samples of the sfdr record at 0.2 ns by 21.7 uV rms and its SFDR at tt from 97.9 to 98.9 dBc, and offset sample 2 by 0.014 uV.

## 4 Step limits

STEP_LIMITS
