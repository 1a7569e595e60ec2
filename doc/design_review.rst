Design review
=============

The plan of the kainic VCO was reviewed before any design work by reviewers who had no part in it and read only the specification and the plan. Each finding below comes with the case that showed it. A second reading of the plan and the specification later added the cases R1 to R5. The status columns of the first two tables give the result of the clean-clone CI run of 2026-12-24, on the first cut's schematics, and were not run again since. Revision 2 of the plan replaced the fixed pair tail of DR1 and R3 by an amplitude loop; the third table, for the findings FC1 to FC16, gives the newer run. Where a status says "open", the row or part stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - DR1
     - Calibrated code, vtune 1.6 V: an NMOS-only pair with 1.6 mA gives about 0.26 V of differential peak swing.
     - Serious
     - The pair's tail was raised to about 3.5 mA in the plan. The first assembly then swung 0.9 V at vtune 0.2 V and drove the NIC units out of their linear range, so the tail is 3.2 mA now.
     - Row swing (wave bench, both vtune ends)
     - Open: 387 mV at tt and 330 mV at ff_hot at vtune 1.6 V; at ss_cold the swing is still growing at 100 ns
   * - DR2
     - tt, code 3, vtune 0.2 V: a current-starved NIC slews and its in-phase current is a negative conductance larger than the tank loss.
     - Serious
     - 15 unit cells with their own Cn, diodes, followers and tails. A res_high_po between the drains of each unit nulls its residual Re(Y).
     - Rows hd3 and swing at the calibrated code and code + 1, step_min, step_max, nic_flat
     - Partly open: hd3 met, step_min open (4 to 12 MHz, doc/failures/nic-step-too-small.md)
   * - DR3
     - nic_ac at tt, code 1: a follower pole near 3.8 GHz bends Im(Y)/omega and gives a strongly negative Re(Y).
     - Serious
     - Unit cells keep gm/Cn and the follower pole the same at every code. The pole is still near 4 GHz, not above 10 GHz.
     - nic_flat and nic_flat_mismatch (nic_ac bench, codes 1 to 15)
     - nic_flat met (14.7, 16.5 and 18.9 %); nic_flat_mismatch open (6 of 60 samples at 20.4 to 22.0 %)
   * - DR4
     - ss, -40 C, 1.7 V with 0.55 V of swing: the NIC arm has no bias point.
     - Serious
     - Tails switched at their gates, gb from a replica of M1 and its tail, deep n-well under M1 to M4 with bodies on sources.
     - Smallest drain-source voltages of M1 and its tail, printed by the wave bench at code + 1
     - Printed: at ss_cold, code 2 (code + 1), M1 0.157 V and tail 0.115 V at vtune 0.2 V, M1 0.324 V and tail 0.184 V at vtune 1.6 V
   * - DR5
     - ff_hot, cap low: the tuning ratio falls below 1.22.
     - Serious
     - Cc of 14 pF per side with bottom plates on the varactor side, and a NIC that cancels the same at both vtune ends.
     - Row tuning_ratio at ff_hot (band bench)
     - Met: 1.271 at ff_hot
   * - DR6
     - tt landing one code higher after a 1.5 % band error breaks the 10 mA row.
     - Serious
     - Typical calibrates at code 0 or 1, and the band bench prints the calibrated codes at every corner.
     - Row supply_current, and the calibrated codes in the band bench's log
     - Met: 8.14 mA at tt, calibrated codes 0 and 1
   * - DR7
     - A dead, relaxing or miscounting VCO at code 7 fails every trial and ends on untested code 15 with no error.
     - Serious
     - A count below 48 passes the trial and sets err. err is also set on a result of 15.
     - tests/test_vco_cal.py (Icarus, dead, slow and normal fdiv)
     - Met (pytest)
   * - DR8
     - Code 0 already above 1.952 GHz, or no code reaching it.
     - Minor
     - c_lo only when c_hi is 1 or more, steps only to neighbours that exist, the highest frequency printed when no code passes.
     - tests/test_rules.py, band bench at every corner
     - Met (pytest)
   * - DR9
     - Start-up waits for 100 uA to charge about 5 pF of mirror gates.
     - Minor
     - iref is 200 uA, the reference stays on, and en connects nbias and the NIC tail gates.
     - Row startup
     - Met at tt (29.0 ns) and ff_hot (26.7 ns); open at ss_cold, where the swing at vtune 1.6 V still grows at 100 ns
   * - DR10
     - Icarus reset test with the VCO off leaves the count unknown.
     - Minor
     - The fdiv flops reset asynchronously and leave reset through a synchroniser on fdiv.
     - Row logic_reset
     - Open: the reset test is not built yet. The Icarus test of DR7 runs a dead fdiv.
   * - DR11
     - A symmetric deck starts from round-off, so start-up time depends on numerics.
     - Minor
     - Every deck that starts the VCO kicks the tank (about 60 uV) and the divider just after enable (benches/fixture.spice).
     - Row startup
     - Done
   * - DR12
     - Reference noise reaches the frequency through the NIC tails. A 16-code sweep costs minutes a corner.
     - Minor
     - Codes are stepped inside one transient, at 10 ps trapezoidal steps. The nbias filter was dropped so that en can switch nbias quickly, which leaves reference noise unfiltered.
     - Row phase_noise (stretch), run time in the README
     - Open: no phase-noise model yet
   * - DR13
     - The first trial, code 7, runs its units beyond their linear range.
     - Minor
     - None needed so far: the first decision is correct at every corner.
     - Row first_decision (chip bench)
     - Met at tt, ss_cold and ff_hot

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - R1
     - At ss_cold a dead divider counts 0, the logic takes code 7 as passing, and the plan's decision row calls that correct.
     - Serious
     - The chip bench scores a decision correct only when err is low, the count lies within 1 of the tank frequency over 32 MHz, and the next code follows from that count.
     - Row first_decision at every corner, tests/test_rules.py
     - Met
   * - R2
     - A search that starts while vtune is still near 1.6 V ends on a code too high, without err.
     - Serious
     - busy is high from reset until done, and the user must hold rst_n low until vtune has settled at 0.2 V (README).
     - tests/test_vco_cal.py checks busy during reset
     - Met (pytest)
   * - R3
     - With a fixed pair tail, the swing at vtune 0.2 V is about 1.5 times that at 1.6 V, so the NIC arm leaves saturation.
     - Serious
     - Not fixed. The tail is trimmed to 3.2 mA, which leaves about 0.6 V at vtune 0.2 V. A tail that follows vtune is on the pending list.
     - Row swing, the wave bench's drain-source voltages
     - Open (tail_trim)
   * - R4
     - At code 15 and mid-tune the units are current-starved, so the model cannot agree with the transistors.
     - Serious
     - Not built yet: the model and its five mid-tune runs come later. Trimming the pair's tail with the code is on the pending list.
     - Row model_agreement
     - Open
   * - R5
     - The assembled core is never extracted, so its lp, ln and bias wiring stays an estimate.
     - Serious
     - A vco_core cell with the 15 units, pair, tank and mirror is to be drawn, checked and extracted whole.
     - layout_vco_core on the pending list
     - Open

Findings of the review of the first cut
---------------------------------------

The first cut's figures and revision 2 of the plan were reviewed once more. The findings FC1 to FC16 below are in the project's own words. The status column gives the result of the clean-clone run of commit cdee7b3 (2026-12-25, whole .ci/run 19 min 33 s), on schematics with estimated wire loads, where a status names no later run. Since dfdd49b the core is drawn and the benches simulate its extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - FC1
     - tt, calibrated codes, vtune 0.2 V: the first-cut unit cancels 46 fF at 0.45 V, and with a fixed pair tail the swing grows with the code.
     - Serious
     - Amplitude loop vco_alc on the pair's tail. Unit rebalanced (Cn 0.185 pF, M1 64 um at L = 0.2 um, 2.6 mA tails, diode bleeds, 1.2 kohm drain shunt), gb from a replica through an nfet follower. Each unit's tail gate is fed from 100 uA, and its follower inputs are held at gb while it is off and for about 25 ns after switch-on.
     - Rows step_min, step_max (band bench); benches/nic_unit.sp
     - Met on the extracted core (clean-clone run of 48ec70c): the step from code 0 to 1 is 54.4 MHz at tt, 43.4 MHz at ss_cold and 44.6 MHz at ff_hot
   * - FC2
     - With the loop, the supply current is highest at vtune 1.6 V, which the current bench did not run.
     - Serious
     - The current bench takes the worse of both vtune ends at the calibrated codes.
     - Row supply_current, tests/test_post.py
     - Met: 7.00 mA at tt on the extracted core (clean-clone run of 48ec70c)
   * - FC3
     - make typical ran 13 minutes and then stopped with a make error, so the tuning curve never printed.
     - Serious
     - make typical runs the band bench at tt only, prints the curve and the rows whether or not a row is met, fails only on a failed run, and prints its time.
     - make typical
     - Done
   * - FC4
     - The varactor's gate oxide sees about 2.2 V at ff_hot.
     - Minor
     - The wave bench prints the largest gate-oxide voltage over a cycle (varactor_oxide_v).
     - Wave bench, README
     - Printed on the extracted core (clean-clone run of 48ec70c): 1.998 V (tt), 1.887 V (ss_cold), 2.107 V (ff_hot). The kit's documentation states the models valid to 1.95 V of VGS, which tt and ff_hot exceed; no reliability limit beyond that range has been compared, so this stays open
   * - FC5
     - The frequency falls at some codes, and a binary search would return a wrong code without err.
     - Serious
     - The band bench prints whether the frequency rises at every swept code (rising) and where it first falls.
     - Band bench, search_code (not built)
     - Open: on the extracted core (clean-clone run of 48ec70c) the frequency at vtune 0.2 V falls from code 1 to code 2 at ff_hot and from code 3 to code 4 at ss_cold, and stays level from code 3 to code 4 at tt (pending row code_monotonic)
   * - FC6
     - The drain shunts put res_high_po across the tank whenever a unit is on.
     - Minor
     - The shunt stays (1.2 kohm), since it nulls the unit's Re(Y) near 1.95 GHz. At 1.95 GHz it adds 39 % (tt), 40 % (ss_cold) and 37 % (ff_hot) of the fixture inductor's loss noise with its unit on, and about 1.3 % with its unit off. The whole unit on adds 18.4, 21.6 and 14.8 times the inductor's loss noise, mostly from its tails and followers, and the shunt gives 1.9 to 2.5 % of that.
     - nic_noise bench at tt, ss_cold and ff_hot on commit f0b2a20 (no row), run again on cdee7b3 with figures in the README; phase_noise (not built) for the effect on the frequency
     - Done for the shunt. The unit's own noise is open until the phase-noise model uses it
   * - FC7
     - A unit fast enough for -120 fF breaks the 10 mA row if typical calibrates at code 1.
     - Serious
     - The tank is sized on the extracted core (22 units of L = 0.32 um a side), so typical calibrates at code 0 and the current row carries no unit; row core_capacitance_top keeps code 0 at 1.98 GHz at tt.
     - Rows supply_current, band_top, core_capacitance_top; calibrated codes in the band bench
     - Met on the extracted core: every corner calibrates at code 0, band_top 2.020 to 2.052 GHz, supply_current 7.00 mA (clean-clone run of 48ec70c)
   * - FC8
     - A loop level made from iref and a resistor spreads past the swing window.
     - Serious
     - The level is a res_high_po ratio of vdd (0.100), and the replica detector runs at 1.5 times the detector's density, which leaves the swing flat in temperature (doc/failures/alc-swing-spread.md).
     - Row swing at every corner; the wave bench at the crossings (make crossings)
     - Met: swing 450 mV (tt), 417 mV (ss_cold), 481 mV (ff_hot) on the extracted core (clean-clone run of 48ec70c)
   * - FC9
     - A high start tail meets the seven units of the reset code.
     - Serious
     - vco_cal resets the code to 0 and applies code 7 two reference cycles after release.
     - tests/test_vco_cal.py, row first_decision
     - Done in the logic (pytest); first_decision met at every corner
   * - FC10
     - Units sized at 1.95 GHz carry up to 2.45 GHz in the first trial.
     - Serious
     - Not fixed. A unit gives about -1.7 mS at 2.45 GHz at tt, so seven units hold the tank at the first trial and the loop loses control (doc/failures/nic-unit-conductance.md). A lower loop level does not help, since the conductance is negative at small swing too. A damper across the tank, driven from ptail, held code 7 but made the first trial miscount at ff_hot and was taken out (doc/failures/alc-code-step-overshoot.md).
     - Row first_decision, alc bench
     - Open: code 7 runs collapsed at every corner (2.03 to 2.11 GHz at vtune 0.2 V in the band bench), but first_decision is met at every corner and chip_count is 0.753 counts at tt (clean-clone run of 48ec70c)
   * - FC11
     - CI time grows past 30 minutes.
     - Serious
     - Codes 0 to 7 only, two parallel decks in the band bench, varactors as one instance with m per side (35 % faster).
     - The run time in the README
     - Open, at the edge: 28 min 36 s for the whole of .ci/run on 8 cores on the extracted core (clean-clone run of 48ec70c) and 30 min 5 s on c92d27d with the same circuit, 29 min 16 s on 46a9cf5 and 27 min 54 s on a958c8d; earlier runs took 31 min 7 s (8c43fb7), 31 min 44 s (ae97a71) and 35 min 28 s (c845122), so the margin is small
   * - FC12
     - The loop gain spreads about four times, so the loop may be stable at one end only.
     - Minor
     - The alc bench steps the code at vtune 0.2 V and vtune at code 0, at every corner, and prints overshoot and settling.
     - Rows alc_settle_code, alc_overshoot_code, alc_settle_tune, alc_overshoot_tune
     - Vtune step met at every corner (settles in 22.7 to 32.0 ns, clean-clone run of 48ec70c), now locked rows of the specification; code step missed (99.56 to 99.7 ns) because the units hold the tank at code 7
   * - FC13
     - Extraction is capacitance only, so the lp and ln bus resistance is unseen.
     - Minor
     - layout/core.py prints the resistance of the tank's straps, the units' buses and an ln crossing from their squares, and fails if the tank's strap exceeds 0.3 ohm.
     - make layout
     - Done: straps 0.060 and 0.040 ohm, with the tank's own 0.099 ohm a side (make layout of 48ec70c)
   * - FC14
     - A fresh machine needed three commands.
     - Minor
     - make typical and make check install the Python packages they use and check for the simulators.
     - .ci/run on a clean clone with an empty HOME
     - Done
   * - FC15
     - The off units' capacitance eats the tuning ratio.
     - Minor
     - The unit off is 16.3 fF at tt on the schematic with its wire loads (nic_unit bench), and 18.4 fF on the drawn unit's extraction (row nic_off_capacitance, at most 20 fF).
     - Row tuning_ratio at ff_hot, nic_unit bench, signoff/vco_nic.toml, row core_capacitance_top in signoff/vco_core.toml
     - Met: tuning_ratio 1.410 at ff_hot on the extracted core, core_capacitance_top 2.003 pF (clean-clone runs of 46a9cf5 and 48ec70c)
   * - FC16
     - The extracted core would simulate about 70 times slower.
     - Minor
     - make extract writes the drawn vco_nic and vco_core with parallel fingers merged (scripts/extract.py), and the benches of signoff/vco.toml simulate the core's flat extraction.
     - The run time in the README
     - Done: the band bench on the extracted core took 6 minutes at tt alone (scratch run of d93f491); the varactor's loss in the extraction is open (doc/failures/varactor-loss-by-finger-count.md)
