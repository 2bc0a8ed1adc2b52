# Attempts on the noise row

The row is the differential input-referred noise at 85 C from `benches/noise.sp`, at most 180 uVrms. Each figure below is from `signoff sim signoff/ermsha.toml noise --corner tt` (tt process at 85 C).

| Attempt | Netlist change | track_uv | amplify_uv | noise_uvrms |
|---------|----------------|----------|------------|-------------|
| 0 | first cut: NMOS cascodes w=72u l=1.2u, Cc = 3.2 pF to fx | 131.0 | 264.5 | 295.2 |
| 1 | NMOS cascodes w=576u l=1.2u (gm/ID 24), cascode bias diode w=1.6u, Cc = 4.8 pF | 123.8 | 165.4 | 206.6 |

Attempt 1 is in the design. At ff_cold and 85 C, the worst corner, it gives 218.6 uV (track 131.6, amplify 174.6) in `signoff run signoff/ermsha.toml`. Attempts 2 and 3 were run on the deck that `signoff sim signoff/ermsha.toml noise --corner ff_cold` writes, with the opamp of its cells file edited, and neither was kept.

| Attempt | Netlist change from attempt 1 | amplify_uv at ff_cold, 85 C | Kept |
|---------|-------------------------------|-----------------------------|------|
| 2 | tail and sinks 140 to 190 uA, pair, loads and PMOS cascodes scaled with them, output stage 300 to 200 uA (same power) | 167.0 | no, 4 % for a new operating point |
| 3 | series resistor of 0.5, 1, 2 or 4 kohm between Cc and fx | 211.6, 268.3, 432.6, 1451 | no, worse, and the margins collapse above 1 kohm |

Two more checks moved nothing. Decoupling every bias line of the opamp with 1 nF gave 181.2 uV, and replacing the next stage's switches by noiseless resistors gave 175.8 uV, so neither the bias network nor the bench load sets the figure.

## 1 Analysis

The track term is close to its floor. kT/C of the whole summing node (Cs + Cf + Cx + Cp, the bench prints it as ktc_node_uv) is 107 uV at 85 C, so the opamp's frozen noise adds about 60 uV on top.

In the output noise spectrum of the same tt run, the amplify term of attempt 0 had 60 % of its power above 30 MHz. Noise currents at the folding node fx split between the NMOS cascode and the compensation capacitor, and the part that takes Cc reaches the output directly, above the loop bandwidth. A wider cascode lowers the impedance at fx and sends more of it into the loop. Raising Cc alone from 3.2 to 4.8 pF changed the amplify term by only 2 %.

The estimate adds the two phases as if they were uncorrelated. Below the sample rate the opamp's noise is frozen in reset and seen again in amplify with a weight of the other sign, so the figure overstates the noise there.

In the output noise spectrum at ff_cold after attempt 1, 15 % of the amplify noise power lies below 1 MHz, 42 % between 1 and 30 MHz and 43 % above 30 MHz. The part above the loop bandwidth still comes from the first stage through Cc, because at 100 MHz the 4.8 pF of Cc is lower in impedance than the cascode's 1/gm of about 600 ohm. More first-stage current (attempt 2) raises that gm too little to matter.

## 2 Status

The row is not met after three recorded attempts. The amplify term must fall to about 125 uV. What is left is a different second stage or compensation, for example a Miller capacitor with a nulling resistor, which the specification's cascode compensation rules out, or a larger feedback factor, which needs other capacitor ratios. A periodic noise estimate that credits the correlation between reset and amplify below the sample rate would also lower the figure, by up to the 15 % of power found below 1 MHz.
