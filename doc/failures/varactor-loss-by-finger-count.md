# Varactor loss depends on how its fingers are written

## What was seen
A scratch deck at tt (2026-12-25, the kit's start-up file with ngbehavior=hsa) drove the gate of one varactor unit and read its admittance at 1.9 GHz. The same 200 um of gate, written two ways, gives the same capacitance but not the same loss.

| vtune | One pfet_01v8, W=200 nf=40 | Forty pfet_01v8, W=5 nf=1 |
|---|---|---|
| 0.2 V | 100.9 fF, Q 67 | 101.0 fF, Q 2332 |
| 0.9 V | Q 314 | Q 1153 |
| 1.6 V | Q 691 | Q 704 |

The schematic of vco_tank writes the varactor as 44 units of W=200 nf=40 a side. Magic's extraction writes it finger by finger, and the merged extraction as one device of W=5 with M=1760, so an extracted tank shows far less loss at vtune 0.2 V (Q about 1,300 in the tank_ac bench on the extraction against 87 on the schematic).

## Cause
The kit's model computes part of the device's loss per instance from nf, so the figure follows the netlist's finger grouping, not the drawing. Neither form includes the gate poly's own resistance, since the model has rgatemod = 0 and the extraction is capacitance only.

## Fix
Not done. Until the loss at vtune 0.2 V is settled against a physical estimate (gate poly and n-well resistance of the drawn fingers), benches on an extracted tank would see too little loss at the band's top. The project's merged extraction could write the varactor back as the schematic's units of W=200 nf=40, so that the model sees the same grouping as the schematic.
