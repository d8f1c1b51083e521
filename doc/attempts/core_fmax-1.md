# core_fmax, attempt 1

The core was drawn as six slices of 44 um, each a ring stage under its varactor pair and bank, with the stage's two nodes on mirrored TopMetal1 columns, a ring-node bus of partner pairs between vss shields under the stages and the four combiners under the middle slices (layout/oscillator_core.tcl at b43c3db). It passed DRC and LVS (374 devices, 16 ports) and was extracted with capacitance only. The core bench of the oscillator_core configuration ran at the three corners in the sign-off run of that commit.

| Corner | fmax_ghz, extracted | fmax_ghz, schematic | Loss (%) | fmin_ghz, extracted | Limit (GHz) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.810 | 1.375 | 41.1 | 0.314 | 1.00 |
| slow_1p14V_125C | 0.728 | 1.199 | 39.3 | 0.268 | 1.00 |
| fast_1p26V_m40C | 1.034 | 1.745 | 40.8 | 0.458 | 1.00 |

Each ring node carries 64.1 to 77.1 fF of extracted wiring (partners within 0.6 fF), and each combined node 15.6 fF. Alone, the bank tile adds 23.7 fF to its node with every bit off, mostly the Metal5 bottom plates that the keepers tie to the node, and each varactor gate net carries 6 to 8 fF of bottom plate to vss. That is about 0.27 of band 0's node capacitance before the devices' own junctions, past the 0.24 that more tail current can recover while band 63 stays under 0.76 GHz at fast. Best figure at slow: 0.728 GHz.

The next attempt cuts the fixed capacitance (bottom plates and keepers in the bank, the varactor gate nets, a bus over fewer slices), scales the bank's capacitors by what remains, and re-centres with the tail current.
