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
     - Row logic_bench (logic bench: a dead VCO, one that relaxes from code 6 on, slow and fast tables), tests/test_vco_cal.py
     - Met: 0 failures in 21 cases (clean-clone run of 657d3d4)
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
     - Met: 0 unknown output bits with fdiv stopped, running and starting late; flow slack 0.234 ns (slow) and 0.104 ns (fast) with the clocks asynchronous (clean-clone run of 657d3d4)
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
     - Estimate from .noise in the model bench: -103.4 dBc/Hz (tt), -100.4 (ss_cold) and -106.5 (ff_hot), set by the loop's detector noise through the varactor; the stretch row is missed (clean-clone run of 657d3d4)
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
     - Band bench, search_code (model), model bench at vtune 0.9 V
     - Open: on the extracted core (clean-clone run of 48ec70c) the frequency at vtune 0.2 V falls from code 1 to code 2 at ff_hot and from code 3 to code 4 at ss_cold, and stays level from code 3 to code 4 at tt (pending row code_monotonic). In the clean-clone run of 657d3d4 the band bench still falls from code 1 to code 2 at ff_hot, and the model bench's runs at vtune 0.9 V put code 3 below code 1 at tt. search_code runs on the model, whose code is monotonic, so it cannot catch this
   * - FC6
     - The drain shunts put res_high_po across the tank whenever a unit is on.
     - Minor
     - The shunt stays (1.2 kohm), since it nulls the unit's Re(Y) near 1.95 GHz. At 1.95 GHz it adds 39 % (tt), 40 % (ss_cold) and 37 % (ff_hot) of the fixture inductor's loss noise with its unit on, and about 1.3 % with its unit off. The whole unit on adds 18.4, 21.6 and 14.8 times the inductor's loss noise, mostly from its tails and followers, and the shunt gives 1.9 to 2.5 % of that.
     - nic_noise bench at tt, ss_cold and ff_hot on commit f0b2a20 (no row), run again on cdee7b3 with figures in the README; phase_noise (model bench) for the effect on the frequency
     - Done. The phase-noise estimate holds the units on at the calibrated code and the 15 units off with their shunts (clean-clone run of 657d3d4)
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
     - Codes 0 to 7 only, two parallel decks in the band bench, varactors as one instance with m per side (35 % faster). Later the decks that the rows read only at the calibrated codes stop at code 1 (code 2 for the band bench's steps), the model's decks use the mirror's extraction with fingers merged, and signoff runs twelve jobs.
     - The run time in the README
     - Met: 26 min 15 s for the whole of .ci/run on 8 cores (clean-clone run of 657d3d4) and 27 min 9 s on 131bc5d, with the model, search, logic and flow benches, after the sweeps were cut to the codes that the rows read and signoff was given twelve jobs; the run of 609d349 with eight jobs took 35 min 16 s, and earlier runs took 28 min 36 s (48ec70c) and 30 min 5 s (c92d27d)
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

Findings of the review of the drawn core and of revision 3
-----------------------------------------------------------

The landed core of commit d117783 was reviewed from its netlists, benches, failure notes, layout scripts and extraction. Its CI was repeated on a clean clone with an empty HOME, and short runs tried cases that no bench holds, with the inductor 10 % high, the reference current 10 % off either way, the inductor's Q at 8, ss at 1.75 V and 85 C, a 300 ns dwell a code, and the whole search on transistors to done. Those runs give the failing cases CC1 to CC14. Revision 3 of the plan answers them, and it was reviewed once by reading, which gave the cases RV1 to RV5 as hand estimates. The fix column gives what revision 3 plans, and the status column gives what stands on the project today. The NIC bank work of revision 3 is not built yet, so almost every row is open. The held-out cases that passed (the reference at 180 and 220 uA, the inductor's Q at 8 at ss_cold, ss at 1.75 V and 85 C) have no row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - CC1
     - tt, vtune 0.2 V, each of codes 0 to 7 held 300 ns: the frequency rises from 2.009 GHz at code 0 to 2.067 GHz at code 1, falls to 1.971 GHz at code 2 and ends at 1.990 GHz at code 7. From code 2 to 5 the units alone hold the tank and the swing runs to 0.66 to 1.5 V.
     - Serious
     - A tail pair inside every unit, so that no two units share a source node, and each unit's Re(Y) at or above about -0.1 mS from 1.7 GHz up to its corner's code-7 frequency at the regulated swing.
     - Code-table rows over codes 0 to 7 at vtune 0.2 V, read settled (not built yet)
     - Open (code_monotonic). Separate tails are not drawn yet. On the clean-clone run of 48ec70c the frequency falls from code 1 to code 2 at ff_hot and from code 3 to code 4 at ss_cold.
   * - CC2
     - tt, inductor at 3.3 nH, the whole search on transistors: the trials at codes 7, 3, 5 and 4 count 61, 57, 62 and 62, and the search ends at code 4 where the code table gives code 1. Code 4 then draws 32 to 38 mA with 0.56 to 0.86 V of swing outside the loop.
     - Serious
     - The units of CC1, and a make target outside CI that runs the chip deck from reset to done at tt with the inductor at 3.0, 3.15 and 3.3 nH.
     - That whole-search run, whose code must lie within one code of the code table's answer (not built yet)
     - Open. No bench or make target runs the whole search on transistors.
   * - CC3
     - tt, inductor at 3.2 nH: code 0 counts 60.8, so code 1 is calibrated and the VCO draws 12.25 mA against the 10 mA row. One unit adds 6.9 mA at vtune 0.2 V and 7.5 mA at 1.6 V, where revision 2 budgeted 5 mA.
     - Serious
     - Tails sized for the first trial, about 5.5 to 6 mA a unit, with the 10 mA row resting on tt calibrating at code 0.
     - Row supply_current, and the current bench's printout at the code above the calibrated one (not built yet)
     - Open. supply_current is met at 7.00 mA at tt with no unit on (clean-clone run of 48ec70c). The current bench reads the calibrated codes only.
   * - CC4
     - tt: the 15 off units at 18.4 fF add 277 fF, 13 % of the tank at code 0. Without them the tank would run near 2.16 GHz, above the best settled code at 2.067 GHz.
     - Serious
     - The units of CC1, so that code 7 runs near 2.6 GHz at tt, well above what the off capacitance costs.
     - The band bench's code 7 against code 0 with the off units' share, printed (not built yet), and row nic_off_capacitance
     - Open. The off unit meets nic_off_capacitance with 18.44 fF at tt. Code 7 runs at 2.033 GHz at tt, below code 0 at 2.036 GHz (clean-clone run of 48ec70c).
   * - CC5
     - The drawn core, tt: all 15 units draw from one 1.6 um metal 2 band fed through one 0.6 um metal 3 channel. With that wiring's resistance in the nic_ac deck, the units draw 13.3 mA instead of 37.4 mA at code 7 (313 mV of sag), the cancellation falls from -887 to -514 fF and nic_flat goes from 2 to 96 %.
     - Serious
     - vdd and vss reach each unit on wide metal from both ends, each unit's bias reference sits beside it, and the layout script prints the worst rail drop at code 15 from its squares (under 20 mV).
     - The layout script's rail drop, and nic_ac with the rails' resistance (both not built yet)
     - Open. The extraction is capacitance only, and make layout prints the resistance of the tank's straps, the lp and ln buses and the ln crossing, not of the rails.
   * - CC6
     - The mirror's bit references are separate pfets of 10, 20, 40 and 80 fingers, 230 to 510 um from the pb diode on 1.2 um buses fed from one end, and at code 15 they sit 33 to 73 mV below the diode's rail. tail_weighting reads exactly 100 % because the extraction has no resistance.
     - Serious
     - Bit references as unit devices interleaved common-centroid with the pb diode, and mirror_dc able to run with the buses' resistance. Revision 3 leaves the unit's own mirrored pairs (centroids 9.8 to 12.6 um apart) as they are.
     - Row tail_weighting, with mirror_dc run with the buses' resistance (not built yet)
     - Open. tail_weighting reads 100.0 % at every corner on an extraction without resistance.
   * - CC7
     - A clean clone on 8 cores ran the whole CI in 31 min 3 s, against the 30 minutes aimed at and the 27 min 54 s that the README gave. The wave bench, at 20 minutes a corner, is the critical path.
     - Serious
     - The decks at vtune 1.6 V run only codes 0 to 3, the 300 ns code table stays outside CI, no bench reads another's results, and the README gives the time of the last clean-clone run.
     - The clean-clone time of .ci/run in the README
     - Met: 26 min 15 s (clean-clone run of 657d3d4). The sweeps read only the codes that the rows use, and the chip bench at ss_cold is now the critical path.
   * - CC8
     - The band bench reads each code 62.5 to 82.5 ns after its step, before it settles, so the step at ss_cold reads 42.4 MHz against 46.6 MHz settled. The error is conservative at the three corners, but nothing stops it flattering step_max.
     - Minor
     - Code-table readings taken after each code has settled (about 150 ns), from static starts or in the search's own order.
     - Rows step_min and step_max, and the code-table rows (not built yet)
     - Open. The band bench still gives each code 82.5 ns, 62.5 ns to settle and 20 ns to measure.
   * - CC9
     - FC4 overstated the varactor's stress. The largest gate-to-vtune voltage is 1.74 V at every corner, and the README's 2.10 V is gate to well at vtune 0.2 V.
     - Minor
     - None in revision 3. The wave bench's figure is the larger of gate to well and gate to channel, so it errs high.
     - Wave bench (varactor_oxide_v)
     - Open. The 1.74 V is the review's figure, and no bench prints gate to vtune alone. The wave bench prints 1.998 V (tt), 1.887 V (ss_cold) and 2.107 V (ff_hot), gate to well, on the clean-clone run of 48ec70c.
   * - CC10
     - lp and ln are not symmetric in the core. ln's risers cross under the lp bus (0.56 ohm each on metal 4), and ln carries 488 fF against 462 fF on lp.
     - Minor
     - None in revision 3, which leaves the core's lp and ln routing as drawn.
     - make layout prints the ln crossing's resistance. No bench compares the two sides.
     - Open
   * - CC11
     - tt and ss_cold with 3 nH: code 7 settles at 1.990 and 1.983 GHz (62.2 and 62.0 counts) while seven compressed units hold the tank at 0.96 to 1.08 V. An inductor 4 to 6 % high flips the first decision, and the search then climbs into codes 8 to 15, which no bench runs.
     - Serious
     - The units of CC1, so that code 7 runs near 2.6 to 2.8 GHz under the loop, and the chip bench prints the first trial's margin in counts against its settled frequency.
     - Row first_decision, and the chip bench's margin of the first trial (not built yet)
     - Open. first_decision is met at every corner with 3 nH and chip_count is 0.753 counts at tt (clean-clone run of 48ec70c), but no bench prints the margin.
   * - CC12
     - For a tank near 61 counts the rule accepts any count within one of the window's own mean, so both a pass with next code 3 and a fail with next code 11 score correct.
     - Serious
     - first_decision scores the decision against the trial's settled frequency, accepts either decision only within one count of the line, and prints the margin.
     - tests/test_rules.py, with known answers on each side of the line
     - Open. first_decision still takes the tank frequency over the count window itself. It scores a decision correct when err is low and the count lies within one of that frequency over 32 MHz. Within one count of 61 either decision then scores correct, and elsewhere only the one that agrees with that frequency. It prints the count's error, not a margin. Its tests cover 75 and 56 counts each way, a dead divider, a count off by two and both decisions at 1.94 GHz.
   * - CC13
     - tt, 3 nH: code 3 runs at 2.022 GHz after code 2 (band bench) and near 2.12 GHz after code 7 (chip bench). With 3.3 nH, code 3 reached from code 7 ran at 2.08 GHz and fell to 1.93 GHz inside the count window as the units of bit 1 latched.
     - Serious
     - A tail pair inside every unit, as for CC1, and code-table readings from static starts or in the search's own order.
     - Code-table rows read from static starts or in the search's order (not built yet)
     - Open (code_monotonic). The band bench still sweeps up from code 0.
   * - CC14
     - Chip bench at ff_hot, 3 nH: after the step from code 7 to code 3 the tank sits at 1 mV from 850 to 870 ns, and with 3.3 nH at tt it is dead from 860 to 890 ns and again inside the next window. ngspice restarts from the 1 mV left in the tank, where silicon starts again from noise with a low tail.
     - Serious
     - A floor on the pair's tail that starts the tank alone, so that a step that switches units off (7 to 3, 3 to 1, 1 to 0) reaches 90 % of the swing within 62.5 ns.
     - The alc bench with steps 7 to 3, 3 to 1 and 1 to 0, and a row for 90 % of the swing within 62.5 ns of each (not built yet)
     - Open. The floor is not built, and the alc bench steps the code from 0 to 7 only.
   * - RV1
     - tt, code 7 with -120 fF units runs near 2.60 GHz (2.76 GHz with 70 MHz steps), where the tank loses 1.55 mS. Seven units at -0.2 mS, growing as the square of frequency past 2.5 GHz, give -1.51 mS and leave the pair nothing.
     - Serious
     - Each unit keeps Re(Y) at or above about -0.1 mS from 1.7 GHz up to its corner's code-7 frequency at the regulated swing, so that seven units take at most half the tank's loss.
     - The code-table row that keeps the swing within 10 % of the loop's level at codes 0 to 7 (not built yet), rows alc_settle_code and alc_overshoot_code
     - Open (alc_settle_code, alc_overshoot_code). The last recorded Re(Y) of a unit at tt, on 9fa99e8, is -0.50 mS at 1.95 GHz and -1.67 mS at 2.45 GHz (doc/failures/nic-unit-conductance.md), and code 7 runs collapsed at 2.03 to 2.11 GHz.
   * - RV2
     - ff_hot, code 7: in a 5 mA unit the followers take 1.8 mA and the references 0.4 mA, which leaves each tail 1.4 mA where 1.3 times the reactive current at 2.63 GHz, 0.47 V and 0.17 pF needs 1.73 mA. A cascode would need about 0.15 V that ss_cold does not have.
     - Serious
     - Each tail carries at least 1.3 times the unit's reactive current at its corner's code-7 frequency and swing, about 5.5 to 6 mA a unit, and the tails switch on over a few nanoseconds.
     - Row supply_current with the current at the code above the calibrated one, and the code-table rows up to code 7 (the printout and the rows not built yet)
     - Open. The tails are not resized yet.
   * - RV3
     - A fixed capacitance step gives a frequency step that grows as the cube of frequency, so 60 MHz into code 1 is about 116 MHz into code 7 at tt. A unit small enough for 70 MHz there gives 35.5 MHz into code 1 at ff_hot.
     - Serious
     - The 40 to 70 MHz rows stay beside the calibrated code. Over codes 0 to 7 the rows are a rise at every code and each capacitance step within 15 % of code 1's.
     - Rows step_min and step_max (band bench), and the code-table rows (not built yet)
     - Open. step_min and step_max are met at the three corners with 43.4 to 54.4 MHz (clean-clone run of 48ec70c). step_min misses at the crossing ss 1.7 V 85 C with 29.8 MHz (crossings).
   * - RV4
     - Dwells of 150 to 300 ns make each sweep deck 12 to 21 minutes and the wave bench 26 to 35 minutes a corner.
     - Serious
     - The decks at vtune 1.6 V run only the codes that the rows read (0 to 3), the long table stays in a make target outside CI, and no bench reads another's results.
     - The clean-clone time of .ci/run in the README
     - Open. No deck takes settled readings yet. CI takes 26 min 15 s (clean-clone run of 657d3d4), so settled code-table rows have about 4 minutes to spend, or must come with their own cuts.
   * - RV5
     - ss_cold: code 7 regulated at 2.57 to 2.76 GHz asks the divider for about 3.0 to 3.2 GHz with 15 % to spare, at 0.42 V of swing, where the buffer's pair switches fully only at about 0.2 V a side. The one run that held code 7 near the loop's level counted 79 against 72.5.
     - Serious
     - The divider and buffer count code 7 at each corner with 15 % of frequency to spare, and the chip bench prints the first trial's count against its settled frequency.
     - Row first_decision with the chip bench's margin of the first trial (not built yet). No bench drives the divider at 15 % above code 7.
     - Open. Code 7 still runs collapsed at 2.03 to 2.11 GHz, so the divider has not counted it at the loop's level.
   * - SR1
     - tt, vdd limited to twice the 10 mA row: the first trial at code 7 pulls vdd down, the tank stops and err is set.
     - Minor
     - The datasheet and README state the search's extra current.
     - Datasheet
     - Documented
