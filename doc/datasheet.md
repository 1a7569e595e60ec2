# kainic VCO datasheet

## The design in brief

kainic is a self-calibrating LC VCO on SKY130 for the 860 to 960 MHz PLL of a sub-GHz radio. It runs at 1.72 to 1.92 GHz from a 1.7 to 1.9 V supply over -40 to 85 C, and its divided-by-2 CML output feeds the PLL. The tank is an external 3 nH inductor of Q 10 with its centre tap on vdd, and on chip a bank of inversion-mode PMOS varactors tunes it from vtune. An amplitude loop holds the differential swing near a quarter of vdd by driving the tail of the cross-coupled pair. At start-up, the calibration logic vco_cal sets a 4-bit code that places the band, and the PLL then takes vtune.

An ordinary varactor tank loses most of its tuning range to fixed capacitance. kainic cancels part of that capacitance with a balanced negative-impedance converter (NIC) built from 15 binary-weighted unit cells, so the varactor covers the band at every corner and the code moves the band as a whole. Each unit is a cross-coupled pair with a capacitor Cn between its sources, which presents -Cn across the tank. The plain cross-coupled NIC also adds a -2/gm term, and each unit cancels it with diode-connected devices and source followers that drive each gate from the node below the opposite diode (Application of Negative Capacitance Circuit to Extend Variable Frequency Range of On-Chip VCO, section 5, equation 13). The code switches units on through their tails.

vco_cal searches for the smallest code whose frequency at vtune 0.2 V clears the top of the band. It counts fdiv (fvco/16) over 8 cycles of the 16 MHz reference, a resolution of 32 MHz at the VCO, and a code passes at 61 counts (1.952 GHz) or more.

```
              vdd
               |  centre tap
          +--[ 3 nH, Q 10, off core ]--+
          |                            |
   lp ----+----+--------+--------+-----+---- ln
             |        |        |          |
          vco_tank  vco_pair  vco_nic x15  vco_buf
          (vtune)   (ptail)   (s[b]p/n, f[b], h[b], gb)
                      ^
                   vco_alc (peak of lp-ln against a share of vdd)
                                 |          |
                            vco_mirror    div2_cml --> outp/outn (860-960 MHz)
                          (iref, en, d[3:0])  |
                                 ^          div8_tspc --> fdiv (fvco/16, CMOS)
                                 |                          |
                                 +---- vco_cal (SystemVerilog) <-- clk_ref 16 MHz, rst_n
```

## Pins

| Pin | Block | Direction | Description |
|---|---|---|---|
| vdd, vss | VCO | supply | 1.7 to 1.9 V |
| iref | VCO | input | 200 uA reference current into the mirror |
| en | VCO | input | High enables the pair, the NIC tails, the buffer and the divider |
| vtune | VCO | input | Tuning voltage, 0.2 to 1.6 V |
| d3..d0 | VCO | input | NIC code, from code[3:0] of vco_cal |
| lp, ln | VCO | inout | Tank nodes, to the ends of the external inductor |
| outp, outn | VCO | output | Divided-by-2 CML output, 860 to 960 MHz |
| fdiv | VCO | output | fvco/16, CMOS, to vco_cal |
| clk_ref | vco_cal | input | 16 MHz reference clock |
| rst_n | vco_cal | input | Active-low reset, which starts a search when released |
| fdiv | vco_cal | input | Divided VCO output to be counted |
| code[3:0] | vco_cal | output | Code for d3..d0, 0 while rst_n is low |
| busy | vco_cal | output | High from reset until the search ends |
| done | vco_cal | output | High once the search has ended |
| err | vco_cal | output | The result cannot be trusted |
| count[6:0] | vco_cal | output | fdiv edges counted in the last trial |

The results below hold for the loads of the benches. The inductor is modelled as two 1.5 nH halves with Q 10 at 1.82 GHz and 50 fF at each end, iref comes through 1 Mohm and 1 pF, vtune through 1 kohm, and outp and outn each carry 30 fF.

## Operating sequence

1. Apply vdd and iref with rst_n low. The reference branch runs while en is low, so start-up does not wait for the mirror to charge.
2. Raise en. While rst_n is low the code is 0, so the VCO starts with no NIC unit on, and the swing reaches 90 % of its final value within 42.2 ns at the slowest corner (row startup).
3. Let the PLL bring vtune to 0.2 V, and keep rst_n low until it has settled there. A search that starts with vtune still high ends on a code that is too high, and err does not flag it.
4. Release rst_n. Two reference cycles later vco_cal applies code 7, its first trial. Each of the four trials takes one cycle for the VCO to settle, eight cycles of counting and one cycle to decide. While busy is high, hold vtune at 0.2 V, and size vdd and its decoupling for the first trial's current (see Current, swing and steps).
5. The search ends 42 reference cycles (2.625 us) after release. busy falls, done rises and code holds the result.
6. Hand vtune to the PLL. The code holds until rst_n falls again. To calibrate again, pull rst_n low and repeat the sequence from step 3.

err is set when a trial counts fewer than 48 edges (1.536 GHz, below any LC state at vtune 0.2 V), which means a dead, relaxing or miscounting VCO, and also when the result is code 15, which no trial tests. When err is high, do not use the code. Check en, iref and vtune, then pull rst_n low and run the search again from step 3. If err is set again, the VCO does not run in its LC mode or cannot reach the band, and the part has failed.

## Results at every corner

Every figure in this table comes from the sign-off run of signoff/vco.toml in the clean-clone run of .ci/run on commit 657d3d4 (2026-12-26). "Extracted core" means the flat extraction of the drawn core (capacitance only), with vco_alc, vco_buf and the dividers still simulated as schematics with estimated wire loads. A row judged at one corner leaves the other cells empty. The flow rows come from the slow and fast corners of the flow on the routed vco_cal, and alc_settle_code and alc_overshoot_code are the project's own rows.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| band_top, f at vtune 0.2 V, calibrated code (GHz) | at least 1.92 | 2.036 | 2.020 | 2.052 | extracted core |
| band_bottom, f at vtune 1.6 V, calibrated code (GHz) | at most 1.72 | 1.424 | 1.398 | 1.455 | extracted core |
| tuning_ratio, fmax/fmin over vtune 0.2 to 1.6 V | at least 1.22 | 1.430 | 1.445 | 1.410 | extracted core |
| step_min, NIC step per LSB beside the calibrated code (MHz) | at least 40 | 54.4 | 43.4 | 44.6 | extracted core |
| step_max, NIC step per LSB beside the calibrated code (MHz) | at most 70 | 54.4 | 43.4 | 44.6 | extracted core |
| swing, differential peak (mV) | at least 400 | 450 | 417 | 481 | extracted core |
| hd3 (dBc) | at most -20 | -40.0 | -38.4 | -40.4 | extracted core |
| startup, enable to 90 % swing (ns) | at most 50 | 26.3 | 42.2 | 33.7 | extracted core |
| nic_flat, Im(Y)/omega at 1.9 GHz against 100 MHz, worst code (%) | at most 20 | 1.96 | 11.25 | 14.47 | extracted core |
| nic_flat_mismatch, worst of 20 samples (%) | at most 20 | 5.61 | 14.93 | 19.50 | extracted core |
| first_decision, first search decision from reset | 1 (correct) | 1 | 1 | 1 | extracted core |
| chip_count, first count against the tank (counts) | at most 1 | 0.753 | | | extracted core |
| supply_current at the calibrated code (mA) | at most 10 | 7.00 | | | extracted core |
| search_time, reset to done (us) | at most 3 | 2.624 | 2.624 | 2.624 | model |
| search_code, against an exhaustive sweep (LSB) | at most 1 | 0 | 0 | 0 | model |
| model_agreement, model against transistors at mid-tune, five codes (%) | at most 2 | 23.65 | | | model |
| phase_noise at 1 MHz from 1.8 GHz, stretch (dBc/Hz) | at most -110 | -103.4 | -100.4 | -106.5 | model |
| logic_bench, failures of the self-checking bench | 0 | 0 | | | RTL |
| logic_reset, output bits unknown after reset | 0 | 0 | | | RTL |
| flow_violations, routing and DRC after the stock flow | 0 | 0 | | | routed layout |
| flow_slack_slow, worst slack with 5 % derate (ns) | at least 0 | 0.234 | | | routed layout |
| flow_slack_fast, worst slack with 5 % derate (ns) | at least 0 | 0.104 | | | routed layout |
| alc_settle_tune, vtune step 0.2 to 1.6 V (ns) | at most 62.5 | 27.4 | 32.0 | 22.7 | extracted core |
| alc_overshoot_tune (%) | at most 15 | 0.49 | 0.61 | 0.33 | extracted core |
| alc_settle_code, code step 0 to 7 (ns) | at most 62.5 | 99.7 | 99.6 | 99.6 | extracted core |
| alc_overshoot_code (%) | at most 15 | 142.5 | 145.2 | 116.6 | extracted core |
| Calibrated code | | 0 | 0 | 0 | extracted core |

## Current, swing and steps

At tt, 1.8 V and 27 C the VCO draws 7.00 mA at the calibrated code, the worse of the two vtune ends, against the specification's 10 mA. The figure covers the reference and bias, the amplitude loop, the pair's tail as the loop sets it, the buffer and the dividers. No NIC unit is on at code 0. In the design review's runs each unit switched on added about 7 mA, so a part that calibrates at code 1 or above exceeds 10 mA. The search switches units on as it tries codes, so during the first trial (code 7, ten reference cycles) vdd must deliver about seven units' current above the calibrated code's, some 49 mA more at 7 mA a unit, while it stays within 1.7 to 1.9 V.

The amplitude loop holds the differential peak swing at 450 mV (tt), 417 mV (ss_cold) and 481 mV (ff_hot), and the third harmonic stays at or below -38.4 dBc. Its level is a fixed ratio of vdd, so the swing follows the supply, and its replica detector runs at 1.5 times the detector's current density, which keeps the swing flat in temperature.

At vtune 0.2 V one LSB above the calibrated code raises the frequency by 54.4 MHz (tt), 43.4 MHz (ss_cold) and 44.6 MHz (ff_hot). The specification asks for 40 to 70 MHz beside the calibrated code only. Further up, the frequency does not rise at every code (see What is not yet shown).

After a vtune step from 0.2 to 1.6 V at the calibrated code, the swing envelope is back within 2 % of its settled value in 32.0 ns at the slowest corner, with at most 0.61 % of overshoot. After a code step from 0 to 7 the loop does not settle within the bench's 100 ns, because the seven units hold the tank without the pair and the loop drives the pair's tail to its bottom.

## Tuning curves

scripts/plots.py (`make plots`) drew the three plots below from the sign-off run in the clean-clone run of 657d3d4.

![Model tuning curves at codes 0 to 3 with the transistor points](tuning_curves.png)

tuning_curves.png shows the model's frequency against vtune at codes 0 to 3 for each corner. The circles are the transistor runs of the band bench at vtune 0.2 and 1.6 V, and the diamonds are the model bench's transistor runs at 0.9 V at tt. The shaded band is 1.72 to 1.92 GHz, which the calibrated code's curve must span between vtune 0.2 and 1.6 V.

![Frequency against code at vtune 0.2 V](frequency_code.png)

frequency_code.png shows the frequency at vtune 0.2 V against the code. The lines are the model's 16 codes, the open circles are the band bench's transistor sweep over codes 0 to 2 (at ff_hot code 2 falls below code 1), and the dashed line is the pass line at 1.952 GHz. A gap in a line is a code at which the model finds no LC mode. The model describes each unit by its small-signal admittance and one compression factor at the loop's swing, so it does not follow the transistors at codes where the switched-on units hold the tank without the pair.

![Swing envelope after the vtune step](swing_step.png)

swing_step.png shows the differential swing envelope (the peak of |vd| in each cycle) of the alc bench around the vtune step from 0.2 to 1.6 V at code 0. The dotted lines mark the step at each corner.

## Phase noise

The specification's stretch row asks for at most -110 dBc/Hz at 1 MHz from 1.8 GHz. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the figure is an estimate from .noise. The model bench runs .noise on the tank with the pair and the switched-on units at the calibrated code, at the vtune that gives 1.8 GHz, and turns the noise current across the tank into phase noise. It adds the amplitude loop's noise, which reaches the frequency through the swing and the varactor. The estimate is -103.4 dBc/Hz (tt), -100.4 dBc/Hz (ss_cold) and -106.5 dBc/Hz (ff_hot), short of the stretch row. The tank, the pair and the units give -115.6 dBc/Hz at each corner, and the loop's detector noise, carried through the swing to the varactor at -74, -118 and -48 MHz/V, gives -103.7, -100.5 and -107.0 dBc/Hz, so the loop sets the figure.

The estimate is small-signal at the operating point. It does not hold the noise of the pair and the units as they swing, which differs where the tails pass through triode, nor the up-conversion of flicker noise. One NIC unit switched on injects 18 to 24 times the inductor's loss noise at 1.95 GHz, so each code above 0 adds noise.

## Layout

The drawn core, vco_core, holds the mirror, the pair, the tank and the 15 NIC units, and measures 933.8 by 544.5 um. The units sit in one row, each straight above its tail column in the mirror, with the lp and ln buses on metal 5 above the row and the pair and the tank above the buses. vco_alc, vco_buf and the dividers are not drawn yet, and vco_cal goes through the kit's stock OpenROAD flow on its own.

| Cell | Size (um) |
|---|---|
| vco_core | 933.8 by 544.5 |
| vco_tank | 130.0 by 245.2 |
| vco_mirror | 919.9 by 113.0 |
| vco_nic | 50.8 by 77.2 |
| vco_pair | 19.6 by 24.1 |

The extraction is capacitance only, so the layout script gives the resistance of the tank's path from its squares. The straps to the tank are 0.060 ohm (lp) and 0.040 ohm (ln), and the tank's own metal 4 to its coupling capacitors adds 0.099 ohm a side. At vtune 1.6 V a series resistance of r ohm a side alone limits the tank's Q to about 15/r, so the path is kept under 0.3 ohm a side.

![Layout of vco_core](vco_core_layout.png)

## Varactor gate oxide

Each varactor has its gate at 0 V DC through res_high_po, its source and drain on vtune and its n-well on vdd. The wave bench prints the largest gate-oxide voltage over a cycle, taken as the larger of gate to well and gate to source and drain. In the clean-clone sign-off run of 48ec70c it was 1.998 V (tt), 1.887 V (ss_cold) and 2.107 V (ff_hot), each the gate-to-well voltage at vtune 0.2 V. The gate-to-source voltage, gate against vtune, peaked at 1.74 V at every corner in the design review's runs of the drawn core.

The SkyWater SKY130 PDK documentation (Device details, 1.8V PMOS FET) states the models valid for VDS and VGS of 0 to -1.95 V and VBS of -0.1 to +1.95 V. The varactor's VGS stays inside its range, and so does its VBS, which reaches vdd less 0.2 V (1.7 V at ff_hot). Its gate-to-well voltage exceeds 1.95 V by 0.05 V at tt and by 0.16 V at ff_hot, which is more than any voltage for which the documentation states the models valid. No reliability limit of the gate oxide has been compared with these figures, so you must treat the varactor as used outside the documented range until one is.

## What is not yet shown

- The amplitude loop does not settle within one reference cycle after a code step from 0 to 7, and its overshoot is far above 15 %. The seven units hold the tank without the pair, so the loop loses control, and the swing grows within 4 to 8 ns of the step, faster than a loop that senses the peak can act. A damper across the tank held code 7 but made the first trial miscount at ff_hot, and it was taken out. Both rows were missed in three recorded attempts, and further attempts wait until the rest of the specification is built.
- The model agrees with the transistors within 1.21 % at codes 0, 1 and 5 at vtune 0.9 V, but not at codes 3 (6.1 %) and 7 (23.7 %), against the specification's 2 %. Above code 1 the transistors' frequency depends on the code before it, since the units of a bit share their sources, so no model of a code can agree until every unit has its own tail. The row was missed in three recorded attempts at the model.
- The frequency does not rise at every code. In the band bench's sweep of codes 0 to 7 at vtune 0.2 V on 48ec70c (the same circuit) it falls from code 1 to code 2 at ff_hot and from code 3 to code 4 at ss_cold, and stays level from code 3 to code 4 at tt. The two units of bit 1 share their sources and latch against each other. In a scratch copy of the core that gave every unit its own tail pair, codes 0 to 2 rose at ff_hot, but separate tails are not drawn yet. Every corner calibrates at code 0, so no row reads these codes. The search visits them, though, and a part whose band lies lower can end on a wrong code without err (three codes off at tt with a 3.3 nH inductor in the design review's runs).
- At the crossing ss, 1.7 V, 85 C the NIC step is 29.8 MHz, short of the 40 MHz row, and it is 40.2 MHz at ff, 1.7 V, 85 C. The unit's headroom at low supply and high temperature is not mended yet. The code-step rows of the loop also miss at every crossing, and every other row of the block benches is met there.
- The sign-off extraction counts metal 4 over metal 3 inside each MIM capacitor as wiring capacitance, about 9 fF of the tank at vtune 0.2 V. The tank meets its row with that counted, and no own check stands in for it.
- The phase-noise estimate misses the stretch row's -110 dBc/Hz by 3.5 to 9.6 dB, and the loop's detector noise sets it.
- The model's step per code at ss_cold (65 MHz from code 0 to code 1) is half again the transistors' 43.4 MHz, and no row reads it.
- vco_alc, vco_buf and the dividers are schematics with estimated wire loads. Their layout, and the resistance of the core's wiring beyond the tank's path, are in no figure above. The extraction's varactor loss follows how the netlist groups the fingers, so the benches on the extracted core see less tank loss at vtune 0.2 V than the schematic did.
- No reliability limit of the varactor's gate oxide has been compared with its voltage (see Varactor gate oxide).
