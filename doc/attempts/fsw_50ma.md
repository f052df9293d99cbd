# Attempts at the 2 MHz clamp (fsw_50ma)

The specification's row holds the switching frequency at 50 mA to 2 MHz within 15 % at every corner. The plan's review showed that an rppd and cap_cmim clamp spans 0.83 to 1.23 of nominal, which is more than the window, so the clamp is built to depend on R x Cox only.

## Attempt 1: MOS-gate ramp capacitor

The ramp capacitor is the gate of an sg13_hv PMOS (168/10 um, 18 fingers, about 8.4 pF) with source, drain and bulk at avin. The ramp rises from agnd to the trip level, so the device stays in inversion over the whole swing. The trip level is the VCO bias current (2 uA) through twelve 24.5 kOhm rppd segments (0.59 V at tt), and the clamp current is five units of the same bias current (10 uA). The clamp frequency is therefore 5/(R x C) and does not depend on the bias current.

The capacitor was trimmed from 7.9 pF to 8.4 pF while the comparator delay was cut from about 70 ns to about 35 ns. The table holds the clamp frequency of the vco cell alone at VE = 1.8 V, from a short deck of the vco and peak_comp cells (schematic, run during block design).

| Case | Clamp (MHz) |
|---|---|
| tt | 1.987 |
| ss_cold | 1.875 |
| ss_hot | 1.817 |
| ff_hot | 2.109 |
| ff, 2.2 V, 85 C, bcs | 2.088 |
| ff, 3.3 V, -20 C, bcs | 2.154 |
| ss with bcs passives, -20 C | 2.271 |
| ss with bcs passives, 85 C | 2.198 |
| ff with wcs passives, 85 C | 1.739 |
| ff with wcs passives, -20 C | 1.775 |

Every case lies inside 1.7 to 2.3 MHz. The two worst crossings (ss with bcs passives at -20 C, ff with wcs passives at 85 C) have 1 to 2 % of margin, and most of the spread comes from the rppd corners (10 %) adding to the oxide thickness (4 %). The converter's own figure at 50 mA is taken by load_50ma and stands in the results of the README.
