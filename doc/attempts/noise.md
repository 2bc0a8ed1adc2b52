# Attempts on the noise row

The row is the differential input-referred noise at 85 C from `benches/noise.sp`, at most 180 uVrms at every corner. It is met since the redesign of Section 3, with 171.0 uVrms at ff_cold, the worst corner, on the schematic (`signoff sim signoff/ermsha.toml noise --schematic --corner tt,ss_hot,ff_cold`).

## 1 First cut

The first attempts were judged at tt (`signoff sim signoff/ermsha.toml noise --corner tt`, tt process at 85 C).

| Attempt | Netlist change | track_uv | amplify_uv | noise_uvrms |
|---------|----------------|----------|------------|-------------|
| 0 | first cut: NMOS cascodes w=72u l=1.2u, Cc = 3.2 pF to fx | 131.0 | 264.5 | 295.2 |
| 1 | NMOS cascodes w=576u l=1.2u (gm/ID 24), cascode bias diode w=1.6u, Cc = 4.8 pF | 123.8 | 165.4 | 206.6 |

Attempt 1 gave 218.6 uV at ff_cold (track 131.6, amplify 174.6). Attempts 2 and 3 were run on the deck that `signoff sim signoff/ermsha.toml noise --corner ff_cold` writes, with the opamp of its cells file edited, and neither was kept.

| Attempt | Netlist change from attempt 1 | amplify_uv at ff_cold, 85 C | Kept |
|---------|-------------------------------|-----------------------------|------|
| 2 | tail and sinks 140 to 190 uA, pair, loads and PMOS cascodes scaled with them, output stage 300 to 200 uA (same power) | 167.0 | no, 4 % for a new operating point |
| 3 | series resistor of 0.5, 1, 2 or 4 kohm between Cc and fx | 211.6, 268.3, 432.6, 1451 | no, worse, and the margins collapse above 1 kohm |

## 2 Breakdown of attempt 1

The table below splits both terms of attempt 1 at ff_cold and 85 C by device group. It was made by `python3 -m ermsha.breakdown` on the run folder of `signoff sim signoff/ermsha.toml noise --corner ff_cold`. Each group's MOS devices are given a copy of the kit's model with zero thermal and flicker noise coefficients, and the drop in noise power is the group's share. The resistors are what remains with every MOS device quiet. The shares add up to the whole within 1 uV².

| Group | track (uV²) | share | amplify (uV²) | share |
|-------|-------------|-------|---------------|-------|
| input pair | 2831 | 16.4 % | 10698 | 35.1 % |
| tail | 291 | 1.7 % | 220 | 0.7 % |
| folding sinks | 839 | 4.8 % | 4520 | 14.8 % |
| NMOS cascodes | 94 | 0.5 % | 3045 | 10.0 % |
| PMOS cascodes | 9 | 0.1 % | 786 | 2.6 % |
| mirror load | 952 | 5.5 % | 6018 | 19.7 % |
| output NMOS | 8 | 0.0 % | 591 | 1.9 % |
| output PMOS | 21 | 0.1 % | 1729 | 5.7 % |
| opamp bias branches | 325 | 1.9 % | 1507 | 4.9 % |
| vx buffer and bias | 8 | 0.0 % | 36 | 0.1 % |
| summing-node switches | 8363 | 48.3 % | 2 | 0.0 % |
| track-and-reset switches | 3 | 0.0 % | 93 | 0.3 % |
| next-stage switches | 1 | 0.0 % | 311 | 1.0 % |
| resistors | 3563 | 20.6 % | 926 | 3.0 % |
| whole | 17306 | | 30483 | |

The first stage (pair, sinks, mirror load and NMOS cascodes) makes 80 % of the amplify term. The output stage, which the plan suspected first, makes less than 8 %. Split by frequency, the amplify power of the same run lies 15 % below 1 MHz (mostly the pair's flicker noise), 41 % between 1 and 30 MHz, where the loop sets it to about kT nf/(beta Cc), and 42 % in a shelf from 30 to 300 MHz. The shelf is first-stage current at fx that takes Cc to the output rather than the NMOS cascode, and the NMOS cascodes, the mirror load and the output PMOS show there too.

The in-band part does not depend on gm1 at a fixed Cc, because the bandwidth rises as the density falls. This is why attempt 2 moved so little. Cc must grow with gm1, which holds the loop bandwidth and the settling, and the cascode must keep enough current to stay low in impedance at fx against the larger Cc. The track term is 62 % kT/C of the whole summing node and the front-end resistors, so only a larger unit capacitor lowers it.

## 3 Redesign

Attempts 4 to 7 were run on copies of the decks that `signoff sim signoff/ermsha.toml noise pm --corner ss_hot,ff_cold` writes, with the opamp and the capacitor unit of the cells file edited. Each row gives the figures at ff_cold and 85 C, the amplify-phase loop bandwidth (difference) at ss_hot, which sets the settling, and the supply current of the static operating point at ff_cold and 85 C.

| Attempt | Change from attempt 1 | track_uv | amplify_uv | noise_uvrms | bandwidth at ss_hot | supply |
|---------|-----------------------|----------|------------|-------------|---------------------|--------|
| 1 | none | 131.6 | 174.6 | 218.6 | 7.20 MHz | 1.396 mA |
| 4a | output stage 300 to 200 uA | 132.2 | 169.7 | 215.1 | 7.27 MHz | 1.173 mA |
| 4b | Cc 4.8 to 6.4 pF | 129.9 | 164.4 | 209.6 | 5.43 MHz | 1.396 mA |
| 4c | Cu 0.45 to 0.6 pF | 114.5 | 169.3 | 204.4 | 7.24 MHz | 1.396 mA |
| 4d | mirror load L 1.5 to 3 um | 133.3 | 169.5 | 215.6 | 6.88 MHz | 1.396 mA |
| 4e | NMOS cascodes halved to 288 um | 132.4 | 193.1 | 234.1 | 7.13 MHz | 1.391 mA |
| 5 | first stage scaled by 1.75 (tail 245 uA) with Cc 8.4 pF, output stage 150 uA, Cu 0.6 pF | 109.8 | 128.5 | 169.1 | 7.33 MHz | 1.495 mA |
| 6 | tail 280 uA and sinks 210 uA, so each cascode keeps 70 uA, otherwise as 5 | 108.0 | 145.1 | 180.8 | 7.54 MHz | 1.319 mA |
| 7 | tail 260 uA, sinks 230 uA (100 uA in each cascode), NMOS cascodes w=900u l=0.8u, output stage 120 uA, Cc 8.9 pF, Cu 0.6 pF | 109.5 | 126.6 | 167.4 | 7.42 MHz | 1.332 mA |

Attempt 7 met the noise row but failed the settling row, 3.59 mV at ss_hot against 0.4 mV (`signoff sim signoff/ermsha.toml settle --corner ss_hot`). Its output stage could not slew the outputs up onto the larger Cc, and the larger units slowed the reset of the summing nodes through Sr and Sa (doc/notes/settling-after-noise-redesign.md). Attempts 8 to 10 trade some of the noise margin for settling within the power row. The settling figure is the larger error of the two steps of the settle bench at ss_hot. For attempts 8 and 9 it comes from copies of its deck with the fast run alone, against the slow run of attempt 7, and for attempt 10 from `signoff sim signoff/ermsha.toml settle --schematic --corner ss_hot`.

| Attempt | Change from attempt 7 | noise_uvrms at ff_cold | bandwidth at ss_hot | settling at ss_hot | supply |
|---------|-----------------------|------------------------|---------------------|--------------------|--------|
| 8 | output stage 240 uA, tail 250 uA, sinks 215 uA, Cc 8.0 pF | 169.9 | 7.95 MHz | 0.44 mV | 1.542 mA |
| 9 | pair w=240u (gm/ID 19), tail 220 uA, sinks 200 uA, Cc 7.3 pF, output stage 270 uA | 170.9 | 8.98 MHz | 0.22 mV | 1.549 mA |
| 10 | as 9 with the output stage at 266 uA (1.794 mW at tt was too close to the power row), Sr and Sa 1.5 times wider | 171.0 | 9.11 MHz | 0.19 mV | 1.505 mA |

Attempt 10 is in the design. A wider pair was the cheapest lever, because it raises gm1 at the same current and so allows the same noise with a smaller Cc. A wider output PMOS at the same current made the settling worse, through the larger kick of its Cgd into vbo.

## 4 Result

The figures below are from `signoff sim signoff/ermsha.toml noise --schematic --corner tt,ss_hot,ff_cold` on the netlists of attempt 10. The noise row runs every corner at 85 C, so ss_cold equals ss_hot.

| Corner (at 85 C) | track_uv | amplify_uv | noise_uvrms |
|------------------|----------|------------|-------------|
| tt | 102.6 | 122.6 | 159.9 |
| ss_hot | 97.3 | 116.7 | 151.9 |
| ff_cold | 108.6 | 132.1 | 171.0 |

The whole sign-off, with the two drawn leaves simulated from their extractions, gives 169.4 uVrms at ff_cold, 158.8 uVrms at tt and 151.0 uVrms at ss_cold and ss_hot (`bash .ci/run` in a fresh clone).

The stretch row of 130 uVrms is not met. The estimate still adds the two phases as if they were uncorrelated, although below the sample rate the opamp noise frozen in reset returns in amplify with the other sign.
