# Sequencer as logic in the whole-circuit decks

The whole-circuit decks function, sfdr, settle, cm_drift, offset and startup simulate the sequencer as XSPICE logic behind bridges, with amp and valid driven by kit cells on the circuit's supply. The logic is generated from the same Yosys netlist as the gate-level SPICE form, build/seq/ermsha_seq.v, and each cell's logic is read from the kit's Liberty file. The harness includes no sequencer, so each deck includes the form it runs. The power deck is left to the gate netlist build/seq/ermsha_seq.sp, and the logic bench, the flow and the block deck benches/blocks/seq.sp judge the sequencer as it is built.

## 1 Design

`make seq` writes build/seq/ermsha_seq_logic.sp with `python3 -m ermsha.digital`, beside build/seq/ermsha_seq.sp. The subcircuit keeps the name and ports of the gate netlist (`ermsha_seq clk rst_n amp valid vdd vss`), so spice/ermsha.sp is unchanged, and it carries no state outside the circuit. The logic of each cell is the `function` of its output pins and the `ff` group (`clocked_on`, `next_state`, `clear`, `preset`) of its flip-flop in libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib. A cell that the file lacks, a function that does not parse, a latch, statetable, tristate or bus pin, and a flip-flop with both clear and preset stop the conversion.

The table below lists the parts of the subcircuit.

| Part | Form | Setting |
|---|---|---|
| clk, rst_n | adc_bridge | threshold 1 uV below vdd/2, delay 50 ps |
| Gates | d_and, d_or, d_xor, d_nand, d_nor, d_xnor, d_inverter, d_buffer, d_pullup, d_pulldown | 10 ps, a negated input is read inverted (`~`) |
| Flip-flops | d_dff, clear on the inverted reset | 1 ps from the clock, 1 ps rise and fall |
| amp, valid | dac_bridge from 0 to vdd | 20 ps ramp |
| Drivers of amp and valid | sg13g2_nor2_1, sg13g2_nor3_1, sg13g2_nor2_1, sg13g2_inv_1 on vdd and vss, inputs of each cell tied | 7.7, 10.7 and 7.7 fF of cparasitic between them |
| Load of amp and valid | cparasitic | 8.158 and 7.411 fF |

The bridges and flip-flops add 62 ps at every corner, and the driver chain gives the rest of the delay from the clock to amp, so the delay follows the corner through the kit's devices. The loads between the drivers were set so that both edges of amp match the gate netlist at tt. The stacked PMOS of the NOR cells slow down at the cold corners as the flip-flop does, which an inverter chain does not (Section 7.1). The load on each output is the net's wire load of the kit's 0_1k model by fanout and the Liberty input capacitance of the cells that read it inside the gate netlist, which brings the edges of amp closer to the gate netlist's (Section 7.2). The driver cells are copies of the kit's netlists under the block's name (ermsha_seq_sg13g2_nor2_1 and so on), because the sfdr command composes its deck from the cells it lists, and these include no standard cell.

During the supply ramp of the startup deck the flip-flops are held in reset from the start, the output bridges drive 0 V and amp stays low while the drivers' supply rises. A copy of the composed startup deck at tt that also saved amp gave at most 0.165 V on amp during the 10 us ramp (0.166 V with the gate netlist), and amp first rose at 10.10 us, on the first clock rise after reset is released, with both forms.

The configuration signoff/ermsha.toml lists no sequencer cell, so signoff neither replaces nor drops the include. The composed decks of `signoff sim signoff/ermsha.toml function --corner tt` (run.sp) and of the sfdr command (sfdr.sp, written by ermsha/model.py) include build/seq/ermsha_seq_logic.sp after the harness, and their cells.spice holds no ermsha_seq.

## 2 Clock and reset

An adc_bridge reads its input only at the solver's time points. The harness clock is therefore a repeating PWL with a corner exactly at vdd/2 in the middle of each 0.5 ns edge, which forces a time point at the crossing, and the bridge's threshold sits 1 uV below that corner. The 50 ps delay of the bridge puts the flip-flop's event on a time point of its own.

```
vclk   clk_src  0  pwl(0 0 {tclk/2} 0 {tclk/2+0.25n} {vdd/2} {tclk/2+0.5n} {vdd}
+                      {tclk} {vdd} {tclk+0.25n} {vdd/2} {tclk+0.5n} 0 {1.5*tclk} 0) r={tclk/2}
```

The edges start at the times of the pulse source they replace, `pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})`. In a deck that ran both sources for 5 us at tclk = 200 ns, they differed by at most 2.1 pV at every time point. In the top cell clk and rst_n reach the sequencer alone, so with the logic form nothing capacitive sits behind their resistors and clk is exactly the PWL. Reset needs no corner, because it is released 50 ns before a clock edge.

The settle deck runs `alterparam tclk=4u` and `reset` before its slow run, and the clock follows tclk there. A copy of the composed deck of `signoff sim signoff/ermsha.toml settle --corner tt` that also wrote v(hold) after each run gave the hold falls below, read by `python3 -m ermsha.edges spacing`.

| Run | tclk | Hold falls | Spacing | Worst deviation from it |
|---|---|---|---|---|
| fast | 200 ns | 0.50096 to 2.10096 us | 400 ns | 0.139 ps |
| slow | 4 us | 10.00010 to 42.00010 us | 8 us | 0.002 ps |

Each hold fall of the slow run comes 0.96 ns after a clock rise at (k + 1/2) 4 us, as in the fast run at 200 ns, and the copy gave the deck's own figure, 0.0558 mV.

## 3 Delay against the gate netlist

benches/blocks/seq_logic.sp sets both forms side by side on the harness clock and reset, each driving its own phase generator, and measures the delay from the clock edge (50 %) to amp (50 %) and the skew of amp, hold and valid between the forms. It is run from a folder build/work/NAME after `make seq`, with its four corner lines rewritten for the other corners, and reads build/seq/ermsha_seq_logic_pair.sp, the logic form under the name ermsha_seq_logic. The table below gives the delays of the gate netlist and the skews of the logic form (logic less gates), as means over amp edges 2 to 4 with the range over edges 1 to 4.

| Corner | Clock to amp rise, gates | Clock to amp fall, gates | Skew of amp rise | Skew of amp fall | Skew of hold fall | Skew of valid rise |
|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C, mos_tt, cap_typ) | 499.3 ps | 486.4 ps | -0.9 ps (-1.0 to 0.1) | -1.1 ps (-1.2 to -1.1) | -1.3 to -0.2 ps | -0.3 ps |
| ss_cold (1.08 V, -20 C, mos_ss, cap_wcs) | 821.3 ps | 785.9 ps | -8.7 ps (-8.9 to 2.4) | -5.8 ps (-5.9 to -5.7) | -2.7 to -0.7 ps | 0.7 ps |
| ss_hot (1.08 V, 85 C, mos_ss, cap_wcs) | 791.9 ps | 764.9 ps | 7.9 ps (7.7 to 9.8) | 6.8 ps (6.6 to 6.8) | 9.1 to 10.9 ps | 9.4 ps |
| ff_cold (1.32 V, -20 C, mos_ff, cap_bcs) | 328.7 ps | 325.3 ps | 2.5 ps (2.4 to 2.9) | -1.4 ps (-1.4 to -1.4) | -2.8 to -2.1 ps | 2.7 ps |

The first rise of amp after reset differs from the later ones in the logic form, by 11 ps at ss_cold, and its skew is the end of each range away from the mean. Each run took 118 to 135 s of CPU.

## 4 Exactness over the sfdr record

`python3 -m ermsha.edges spacing FOLDER` finds each fall of the hold strobe in samples.dat through half its top and gives the worst deviation of the spacing of successive falls from 400 ns, and the worst deviation of any fall from the first fall plus its multiple of 400 ns. `python3 -m ermsha.edges compare REFERENCE RECORD` takes samples 3 to 66 of each record at its hold falls, moves the reference's fundamental to the record's phase, which is what a constant shift of every sampling instant does to it, removes the mean difference as the offset, and gives the rms and the largest difference that is left, with the fitted shift.

The records are those of `signoff sim signoff/ermsha.toml sfdr --corner CORNER` at reltol 1e-5 and a 2 ns step limit, for the gate netlist on the tree before this change and for the logic form with the deck as it is. The gate netlist's records were run twice at tt, in separate trees, with equal held samples. The table below gives their figures.

| Corner | Form | Spacing, all 67 falls | Spacing, falls 3 to 66 | From the grid | Held samples against the gate netlist | Fitted shift | SFDR |
|---|---|---|---|---|---|---|---|
| tt | gates | 1.053 ps | 0.093 ps | 1.150 ps | | | 114.61 dBc |
| tt | logic | 0.010 ps | 0.010 ps | 0.010 ps | 0.49 uV rms, 1.70 uV at most | -6.2 ps | 116.03 dBc |
| ss_hot | gates | 1.786 ps | 0.153 ps | 1.967 ps | | | 96.73 dBc |
| ss_hot | logic | 0.058 ps | 0.058 ps | 0.058 ps | 0.77 uV rms, 1.78 uV at most | 3.3 ps | 96.55 dBc |

The first three falls of the gate netlist lie 1 to 2 ps later than the rest, and those of the logic form do not. The hold falls of the logic form lie within 0.1 ps of their multiple of 400 ns at both corners, and its held samples within 1 uV rms of the gate netlist's.

The falls that move are the same in every logic record at both corners, falls 2, 11, 13, 20, 23 and 26, each by the same amount within a record, and that amount depends on the solver's trtol. The logic's events come at fixed times after each clock corner, so the deviation arises in the analog path from the output bridge through the drivers and the phase generator. The table below gives the tt record of the logic form at several settings of trtol (`set xtrtol`), from the same composed deck with only that line changed.

| trtol | Time points | Spacing | Held samples against the gate netlist | SFDR |
|---|---|---|---|---|
| 1 (ngspice's own with XSPICE) | 166,447 | 0.003 ps | 1.31 uV rms, 2.44 uV at most | 110.57 dBc |
| 2 | 135,198 | 0.003 ps | 1.25 uV rms, 2.88 uV at most | 116.62 dBc |
| 3 | 120,021 | 0.036 ps | 0.74 uV rms, 1.93 uV at most | 115.46 dBc |
| 4 (the deck) | 110,387 | 0.010 ps | 0.49 uV rms, 1.70 uV at most | 116.03 dBc |
| 7 (the gate netlist's) | 93,814 | 0.139 ps | 0.31 uV rms, 1.21 uV at most | 114.47 dBc |

The gate netlist's record has 105,264 time points at trtol 7. Its held samples are nearest to the logic form's at the same trtol, and at trtol 1 the difference is mostly a gain of 4.2 ppm, so what is left between the records is the solver's error at reltol 1e-5 more than the sequencer. For the same reason the SFDR at tt cannot decide between the forms. At 1e-5 the tt figure is 2.4 dB below its converged value (README, Section 2), and the logic form's records span 110.6 to 116.6 dBc with trtol alone. At ss_hot the logic form's 96.55 dBc lies 0.18 dB from the gate netlist's.

The fitted shift of the fundamental, -6.2 ps at tt and 3.3 ps at ss_hot, is the change of the input's sampling instant between the forms. It is not the skew of the hold falls in Section 3, and it is fitted out of the comparison.

## 5 Run time

With an XSPICE device in the circuit ngspice lowers trtol from its default of 7 to 1 for the whole circuit, unless the control variable xtrtol is set. The decks set it in their control section: 4 in the sfdr deck, the largest setting tried at which its hold falls stay within 0.1 ps (Section 4), and 7 in function, settle, cm_drift, offset and startup, whose figures were set against trtol 7 at looser tolerances.

Each deck was run at tt with both forms at the same time on this machine, the gate netlist from a copy of the tree before this change, by `signoff sim CONFIG BENCH --corner tt -j 1`. The sfdr record was also run by hand from the two composed decks, side by side, because the sfdr command adds the model's block decks, which do not include the sequencer. CPU is user and system time from /usr/bin/time. The same command took 1,116 s and 688 s of CPU on this machine an hour apart, so only figures of the same row compare. The table below gives the CPU of each deck.

| Configuration | Deck | Gate netlist | Logic form | Ratio | Figure, gates and logic |
|---|---|---|---|---|---|
| signoff/ermsha.toml | sfdr record, by hand | 608.8 s | 348.2 s | 0.57 | 114.61 and 116.03 dBc |
| signoff/ermsha.toml | sfdr command, with the model's decks | 688.5 s | 419.0 s | 0.61 | as above |
| signoff/ermsha.toml | function | 55.4 s | 31.8 s | 0.57 | gain 1.9988 and 1.9989 |
| signoff/ermsha.toml | settle | 146.3 s | 66.1 s | 0.45 | 0.0558 and 0.0558 mV |
| signoff/ermsha.toml | cm_drift | 142.9 s | 78.5 s | 0.55 | 0.0430 and 0.0413 mV |
| signoff/ermsha.toml | startup | 69.1 s | 37.1 s | 0.54 | 0.0382 and 0.0237 mV |
| signoff/ermsha.toml | offset, two samples (`--samples 2`) | 57.2 s | 29.8 s | 0.52 | -1.904, -1.627 and -2.880, 1.323 mV |
| signoff/ermsha_amp.toml | function | 53.8 s | 29.8 s | 0.55 | gain 1.9988 and 1.9988 |
| signoff/ermsha_amp.toml | settle | 107.1 s | 53.3 s | 0.50 | 0.0560 and 0.0560 mV |

Every deck's own CPU is within 0.6 of the gate netlist's. The sfdr command stays at 0.61, because the model's block decks take the same time with either form. The two sfdr commands overlapped for the first 7 minutes only, and the record by hand is the figure to compare. At trtol 3 the record by hand took 533.0 s against 852.4 s for the gate netlist beside it (0.63), which is why the deck sets 4.

`signoff sim` accepts no single sample (`--samples` takes 0 or 2 and more), so the offset deck ran two. Its samples differ between the forms by millivolts. The sequencer's timing cannot move a differential offset that far, so the fixed-seed mismatch draws on the analog blocks differ between the two netlists, and the offset row's 30 samples were run again with the logic form in the CI of the README, which gave 5.7 mV at 3 sigma against 4.9 mV with the gate netlist in the CI before, against the row's 30 mV.

## 6 Record at reltol 1e-6

`make sfdr-tolerance CORNER=tt RELTOL=1e-6` ran the logic form's record at reltol 1e-6 with the deck's 2 ns step limit and trtol 4. It gave 117.59 dBc (third harmonic -117.59 dBc), a rail excursion of 4.788 mV and hold falls within 0.002 ps of their spacing, and the whole command took 689 s of CPU (11.5 minutes), the model's block decks included. The same record with trtol 3 gave 117.59 dBc, and with trtol 7 117.05 dBc, 0.11 uV rms from the record at trtol 4. The README gives 117.0 dBc for the gate netlist at 1e-6 at tt from runs by hand, not repeated here.

## 7 Failures met

### 7.1 Delay over the corners

The first output drivers were four sg13g2_inv_1 behind a 100 ps output ramp, with 10 ps in each flip-flop, so that 120 ps of the delay did not scale with the corner. With the loads set for tt (9.3 and 31.8 fF), the logic form's amp came 58 and 47 ps early at ss_cold (rise and fall), 32 and 26 ps early at ss_hot and 28 and 26 ps late at ff_cold in benches/blocks/seq_logic.sp. The fixed part was then cut to 62 ps (1 ps in the flip-flop, a 20 ps ramp), and the inverter chain, set again for tt (13.6 and 41.3 fF), came 5 and 15 ps late at ss_cold and 32 and 37 ps late at ss_hot. The gate netlist's delay is 3 to 4 % shorter at ss_hot than at ss_cold, and the inverter chain's is the same at both within 0.2 %.

Chains of kit cells were then compared by hand on a 20 ps ramp with a 13 fF load at the four corners, and each chain's delays were scaled to the gate netlist's at tt. Cells whose output rises through stacked PMOS (sg13g2_nor2_1, sg13g2_nor3_1) slow down at the cold corners as the flip-flop does, and a chain of NOR2, NOR3, NOR2 and an inverter came within 10 ps of the gate netlist at the other three corners. Its delays in the block deck are in Section 3.

### 7.2 Hold falls against amp

With amp driven by the last inverter alone, the hold falls of the logic form came about 29 ps early at tt while amp fell about 14 ps early, because amp's edge was faster than the gate netlist's, whose amp also drives two of its own gates and their wire. With the load of Section 1 on each output, the hold skew of the final form at tt lies within 1 ps of the skew of amp's fall (Section 3).

### 7.3 Operating point of the block deck

benches/blocks/seq_logic.sp first ran with the full supply from t = 0. At ss_cold with the NOR drivers its operating point failed through gmin and source stepping, with NaN on every node of the gate netlist and of the logic form's amp driver, and ngspice named xgate._00_. The supply now ramps over 100 ns as in the harness, and every corner ran through.

### 7.4 Time points with XSPICE

With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit. With the logic form at trtol 1 the tt record took 166,447 time points against 105,264 for the gate netlist, and the sfdr command took 885 s of CPU against 1,116 s for the gate netlist beside it (0.79). The decks now set `set xtrtol` in their control section (Section 5).
