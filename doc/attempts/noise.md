# Attempts on the noise row

The row is the differential input-referred noise at 85 C from `benches/noise.sp`, at most 180 uVrms. Each figure below is from `signoff sim signoff/ermsha.toml noise --corner tt` (tt process at 85 C).

| Attempt | Netlist change | track_uv | amplify_uv | noise_uvrms |
|---------|----------------|----------|------------|-------------|
| 0 | first cut: NMOS cascodes w=72u l=1.2u, Cc = 3.2 pF to fx | 131.0 | 264.5 | 295.2 |
| 1 | NMOS cascodes w=576u l=1.2u (gm/ID 24), cascode bias diode w=1.6u, Cc = 4.8 pF | 124 | 163 | 206.6 |

## 1 Analysis

The track term is close to its floor. kT/C of the whole summing node (Cs + Cf + Cx + Cp, the bench prints it as ktc_node_uv) is 107 uV at 85 C, so the opamp's frozen noise adds about 60 uV on top.

The amplify term of attempt 0 had 60 % of its power above 30 MHz. Noise currents at the folding node fx split between the NMOS cascode and the compensation capacitor, and the part that takes Cc reaches the output directly, above the loop bandwidth. A wider cascode lowers the impedance at fx and sends more of it into the loop. Raising Cc alone from 3.2 to 4.8 pF changed the amplify term by only 2 %.

The estimate adds the two phases as if they were uncorrelated. Below the sample rate the opamp's noise is frozen in reset and seen again in amplify with a weight of the other sign, so the figure overstates the noise there.

## 2 Next

The amplify term must fall to about 125 uV for the row to be met. The folding sinks carry the whole tail at gm/ID 8.5, so their noise equals that of the input pair. Longer sinks at a lower gm/ID, or a larger tail within the power row (1.62 mW against 1.8 mW at tt), are the next candidates.
