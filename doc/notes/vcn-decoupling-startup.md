# vcn decoupling that outlasted power-up

## 1 Failure

The opamp's NMOS cascode gate line vcn was decoupled by 4000 um2 of NMOS gate (w=500u, l=8u), about 45 pF, to remove the slow settling tail of doc/notes/opamp-settling-tail.md. In a closed-loop step of the analog path at ss_hot with amplify stretched to 2 us, the error 197 ns into amplify fell from 0.201 mV to 0.023 mV. The settle bench then missed its row at ss_hot with 0.483 mV against 0.4 mV (`signoff sim signoff/ermsha.toml settle --corner ss_hot`, extracted leaves), where the opamp without the capacitor gave 0.166 mV in the same deck.

## 2 Cause

The settle bench takes its two full-scale samples at 1.7 and 2.1 us, the first valid samples after a 100 ns supply ramp. The 5 uA diode of vcn charges 45 pF to 0.46 V in about 4 us, and the last millivolts settle with C/gm near 0.6 us. The fast run's held sample at -0.4 V was still 0.48 mV short of the slow reference, and the same sample 2 us later had settled. The capacitor had moved the tail from each amplify phase to the bias itself after power-up.

## 3 Fix

vcn now has twice the current (10 uA, diode m=2, so its level is unchanged) and 2000 um2 of gate (w=250u, l=8u, ng=10), which is 22.1 pF at tt, 21.3 pF at ss_hot and 23.0 pF at ff_cold at the level of vcn (an AC probe of the device alone at 1 MHz). This costs 12 uW. The table below gives the candidates, each from a hand-run copy of the settle deck at ss_hot with the schematic opamp, and from the stretched step at ss_hot (reltol=1e-6).

| vcn current | Added gate | Step error at 197 ns | Settle error |
|---|---|---|---|
| 5 uA | none (as before) | 0.201 mV | 0.166 mV |
| 5 uA | 4000 um2 | 0.023 mV | 0.483 mV |
| 10 uA | 1000 um2 | 0.071 mV | 0.056 mV |
| 10 uA | 2000 um2 | 0.042 mV | 0.033 mV |
| 15 uA | 1000 um2 | | 0.054 mV |
| 20 uA | none | 0.044 mV | 0.026 mV |

Twenty microamps alone did as well but cost 36 uW, which left 19 uW below the power row. The restart of vcn also sets part of the warm-up that a standby mode must wait after the bias returns.
