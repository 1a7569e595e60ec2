# The extracted unit's Re(Y) was twice the schematic's

## What failed
On the project's extraction of the drawn unit, the nic_unit bench at tt, 450 mV and 1.95 GHz gave a step of -106.5 fF and G on of -0.997 mS, against -137.2 fF and -0.508 mS on the schematic with its estimated wire loads. In the core each unit's sources also carry about 100 fF a side of the mirror's tail wiring, which the unit's own extraction leaves out. With that load the extracted unit gave -117.1 fF and -1.451 mS, and at 2.45 GHz its step turned positive at tt and ss_cold. In the VCO with the extracted unit, the frequency at vtune 0.2 V fell with the code from code 3 on.

## Cause
No single parasitic is to blame. Every capacitance that the drawing adds on the NIC loop adds lag, and their effects add up. The table adds each group of extracted capacitances alone to the schematic, in place of the estimate for the same node where there is one (nic_unit drive at tt, 450 mV, 1.95 GHz, no tail wiring). Values are per side.

| Added alone to the schematic | Extracted | Step | G on |
|---|---|---|---|
| Nothing, estimated loads | | -137.2 fF | -0.508 mS |
| Gate nodes gp and gn to ground (follower n-well, gate trunks) | 20.9 fF, estimate 7.5 fF | -128.7 fF | -0.635 mS |
| M1 drain to source (dp to sp, strips) | 12.95 fF | -134.9 fF | -0.592 mS |
| M1 gate to drain (gp to dp) | 2.9 fF | -130.6 fF | -0.592 mS |
| Between the sources (sp to sn), beside Cn | 12.4 fF | -143.3 fF | -0.584 mS |
| Drains dp and dn to ground (p-well of M3, trunks) | 22.1 fF, estimate 9.0 fF | -129.1 fF | -0.560 mS |
| M1 gate to source (gp to sp) | 3.7 fF | -136.4 fF | -0.533 mS |
| Sources sp and sn to ground (p-well of M1) | 16.3 fF, estimate 10.25 fF | -138.7 fF | -0.527 mS |
| Diode strips, tank pin to drain (lp to dp) | 10.6 fF | -141.7 fF | -0.513 mS, and 4.4 fF more off capacitance |
| Each of the rest (follower gate to source, follower inputs, drain to follower input, drain to drain, gate to gate, fb line, tank pin to gate) | 0.3 to 18.5 fF | -133.5 to -137.4 fF | -0.506 to -0.520 mS |
| Every extracted capacitance | | -106.2 fF | -1.003 mS |
| The extraction itself | | -106.5 fF | -0.997 mS |
| 100 fF of tail wiring on each source, on the extraction | | -117.1 fF | -1.451 mS |

Without their capacitances, the extracted devices and the schematic's devices agree (-144.7 fF and -0.362 mS against -143.7 fF and -0.365 mS), so the devices are not the cause. The gate-node load slows the followers, whose pole was already the unit's limit (nic-follower-pole.md). The load between and on the sources acts as more Cn against M1's gm, and the negative Re(Y) that the source pole leaves grows with the square of that capacitance. The mirror's tail wiring is the largest such load, 50 fF of extra differential capacitance, and it alone moved the extracted unit from -0.997 to -1.451 mS.

Magic counts metal 4 over metal 3 inside each MIM as a capacitor between the plates, about 8 fF of the 12.4 fF between sp and sn and about 16 fF of the 18.5 fF from each drain to its follower input. The kit's MIM model already counts that area, so these parts are not real. They sit across Cn and the coupling capacitors and change little.

## Attempts
All runs are on the extraction with 100 fF of tail wiring on each source, nic_unit drive at 450 mV and 1.95 GHz, at tt unless the row says otherwise.

| Change | Step | G on |
|---|---|---|
| None | -117.1 fF | -1.451 mS |
| Cn 0.15 pF | -110.2 fF | -1.121 mS |
| Cn 0.12 pF | -101.4 fF | -0.863 mS |
| Diodes M3 and M4 at 24 um | -104.9 fF | -1.458 mS |
| Diodes at 16 um | -71.7 fF | -1.434 mS |
| Drain shunt at 1.0 kohm | -115.4 fF | -1.254 mS |
| M1 and M2 at 80 um | -116.7 fF | -1.562 mS |
| M1 and M2 at 48 um | -100.3 fF | -1.407 mS |
| Follower sources M7 and M8 at 24 um (0.9 mA) alone | -115.2 fF | -0.892 mS, and -75.2 fF at ss_cold |
| Followers M5 to M8 scaled 1.5 times | -140.1 fF | -1.004 mS |
| As above, Cn 0.149 pF | -126.5 fF | -0.755 mS |
| As above, shunt 1.0 kohm | -122.8 fF | -0.597 mS |
| Followers scaled 1.75 times, Cn 0.149 pF | -128.5 fF | -0.653 mS |

Narrower diodes cost headroom before they advance the phase enough, and a wider M1 loads the followers more than it speeds the sources. More follower current alone raises the gate level and collapses the step at ss_cold. A lower shunt works but costs step and risks the mode of nic-shared-bit-oscillation.md.

## Fix
The followers M5 and M6 are now 48 um and their sources M7 and M8 24 um, so each follower carries 0.9 mA at the same gate level, and Cn is 0.144 pF (two 6 um halves), sized with the 10 fF that the drawing adds between the sources and the 50 fF that the mirror's tail wiring adds. A unit switched on now draws 6.9 mA at tt, 0.6 mA more. The layout keeps the cell's outline and every pin. The follower and bias pfets grew in place, and the follower output trunk stayed where it was, since its crossing must stop short of the deep n-well ring's vdd riser. The schematic's wire loads are now the extraction's, couplings included.

The nic_unit figures below are at 450 mV. Those after the fix without tail wiring come from the nic_unit bench, run with signoff sim on the schematic and with the extracted unit listed in a scratch copy of signoff/vco.toml. The others come from a scratch deck with the same drive, mirror and measurement, which gives the bench's figures at tt to the last digit, with 100 fF added on each source where the row says so.

| Unit, 1.95 GHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| Schematic before, estimated loads | -137.2 fF, -0.508 mS | -125.7 fF, -0.691 mS | -108.7 fF, -0.207 mS |
| Extraction before | -106.5 fF, -0.997 mS | -87.4 fF, -1.131 mS | -84.7 fF, -0.562 mS |
| Extraction before, with tail wiring | -117.1 fF, -1.451 mS | -85.4 fF, -1.526 mS | -99.4 fF, -0.937 mS |
| Schematic after | -100.9 fF, -0.444 mS | -93.5 fF, -0.567 mS | -79.0 fF, -0.155 mS |
| Extraction after | -99.0 fF, -0.440 mS | -91.3 fF, -0.564 mS | -77.1 fF, -0.145 mS |
| Schematic after, with tail wiring | -121.7 fF, -0.757 mS | -105.5 fF, -0.871 mS | -98.3 fF, -0.422 mS |
| Extraction after, with tail wiring | -119.3 fF, -0.753 mS | -102.8 fF, -0.867 mS | -96.1 fF, -0.412 mS |

| Unit, 2.45 GHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| Schematic before, estimated loads | -103.9 fF, -1.676 mS | -68.9 fF, -1.794 mS | -92.1 fF, -1.054 mS |
| Extraction before | -27.0 fF, -2.209 mS | +8.0 fF, -2.116 mS | -39.0 fF, -1.510 mS |
| Extraction before, with tail wiring | +16.7 fF, -2.763 mS | +62.4 fF, -2.383 mS | -25.6 fF, -2.117 mS |
| Extraction after | -68.9 fF, -1.331 mS | -47.1 fF, -1.404 mS | -57.6 fF, -0.817 mS |
| Extraction after, with tail wiring | -68.5 fF, -1.922 mS | -35.6 fF, -1.868 mS | -65.9 fF, -1.319 mS |

With the tail wiring that the core gives it, the extracted unit's G on at 1.95 GHz is now within 0.25 mS of the schematic's before the fix at every corner, and its step is unchanged at tt (-119.3 against -117.1 fF). One unit switched off gives 18.31 to 18.47 fF on its extraction (nic_off_capacitance, at most 20 fF).

The nic_ac bench on the extracted unit inside the schematic core gives these figures, with the lowest Re(Y_k - Y_0) at 1.9 GHz over the codes. The rows with tail wiring used a scratch copy of vco_core with 100 fF per unit on each of the mirror's tail nets.

| nic_ac | tt | ss_cold | ff_hot |
|---|---|---|---|
| Extraction before | 10.64 %, -11.95 mS | 1.15 %, -16.01 mS | 23.43 %, -5.95 mS |
| Extraction after | 12.31 %, -4.79 mS | 3.19 %, -7.53 mS | 23.49 %, -0.54 mS |
| Extraction before, with tail wiring | 6.55 %, -17.78 mS | 6.47 %, -22.17 mS | 20.05 %, -10.81 mS |
| Extraction after, with tail wiring | 7.77 %, -8.80 mS | 1.79 %, -11.60 mS | 19.05 %, -4.04 mS |

With 20 mismatch samples at tt, nic_flat spreads as below. The spread grew with the fix. In the worst samples the 100 MHz cancellation of a bit with several units moves, not the 1.9 GHz one (sample 5, code 4: -138 fF a unit at 100 MHz against -126 fF nominal). Two units that share a bit's sources have an antisymmetric resonance near 100 MHz (a scratch deck that drives one unit's drains against the other's shows a peak of 4.4 kohm at tt, 9.7 kohm before the fix), so mismatch between them reaches the 100 MHz reference point of the row.

| nic_flat, 20 samples at tt | Without tail wiring | With tail wiring |
|---|---|---|
| Extraction before | 10.38 to 14.92 % | 6.20 to 10.64 % |
| Extraction after | 12.42 to 20.48 % | 7.85 to 15.04 % |

The band bench on the schematics, whose mirror has no tail wiring, gives the figures below at vtune 0.2 V. Those before the fix are from the clean-clone CI run of cdee7b3. The frequency now rises with the code further than before, with no drop at codes 2 and 4. The steps are smaller, since the bench lacks the tail wiring that Cn is sized with, and code 0 sits lower, since the extracted loads add about 4 fF to every unit switched off.

| band, schematics | tt | ff_hot |
|---|---|---|
| Code 0 at vtune 0.2 V, before | 1.990 GHz | 1.975 GHz |
| Code 0 at vtune 0.2 V, after | 1.963 GHz | 1.949 GHz |
| Rises up to code, before | 3 | 4 |
| Rises up to code, after | 4 | 6 |
| Step at the calibrated code, before | 63.9 MHz | 51.4 MHz |
| Step at the calibrated code, after | 45.2 MHz | 35.6 MHz, under the 40 MHz of step_min |

The same bench with a scratch copy of vco_core that adds the tail wiring, 2^b times 100 fF on each of the mirror's tail nets, shows the VCO as the drawn core would run it.

| band, schematics with tail wiring, after | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 0 at vtune 0.2 V | 1.963 GHz | 1.958 GHz | 1.949 GHz |
| Rises up to code | 3 | 3 | 4 |
| Step at the calibrated code | 53.7 MHz | 41.7 MHz | 44.6 to 46.3 MHz |

## Open
- The schematic of vco_mirror has no load on its tail nets s0p to s3n, so every bench on it misses about 100 fF per unit on each source. Without it the unit's step at ff_hot is -79 fF, step_min misses at ff_hot (35.6 MHz) and nic_flat misses at ff_hot (23.5 %). The mirror's schematic needs its drawn tail wiring, about 2^b times 100 fF on s[b]p and s[b]n.
- The cancellation still rolls off by about 19 to 23 % between 100 MHz and 1.9 GHz at ff_hot. Without their capacitances the extracted devices give 13.5 %, and the drain and gate loads add the rest.
- Without the tail wiring, one of 20 mismatch samples at tt misses nic_flat_mismatch (20.48 %).
- Re(Y) at 2.45 GHz stays about -1.3 to -1.9 mS a unit (nic-unit-conductance.md). With the tail wiring, the frequency at vtune 0.2 V still falls above code 3 at tt and ss_cold and above code 4 at ff_hot, and the step at ss_cold is 41.7 MHz, close to the 40 MHz of step_min.
- Re-check codes 2, 4 and 8 on the assembled VCO (nic-shared-bit-oscillation.md), since the followers changed.
- Later runs showed that the wide spread of nic_flat_mismatch on the extraction came from its merged devices, which drew the mismatch of one finger (extracted-mismatch-one-finger.md). A scratch copy of the flat core with a tail pair for every unit spread as widely, so the resonance of units that share a bit's sources was not its cause.
