# dco_stage_1

Inverting DCO stage with binary-weighted trim inputs T0, T1, T2.

Function: Y = !A (Liberty syntax). The kit reference is sg13g2_inv_1, characterised by the same runs on its own layout, extracted the same way as ours. Figures come from `timecell views on 8b7b2b5`, on the extracted netlists at tt (1.2 V, 25 C) and ss (1.08 V, 125 C).

## Pins

| Pin | Direction | Function | Capacitance tt (fF) | sg13g2_inv_1 tt (fF) | Capacitance ss (fF) | sg13g2_inv_1 ss (fF) |
|---|---|---|---|---|---|---|
| A | input | | 3.99 | 3.10 | 3.87 | 2.98 |
| T0 | input | | 3.87 | - | 3.90 | - |
| T1 | input | | 6.74 | - | 6.77 | - |
| T2 | input | | 12.55 | - | 12.59 | - |
| Y | output | !A | | | | |

## Area

| | dco_stage_1 | sg13g2_inv_1 | ratio |
|---|---|---|---|
| area (um2) | 38.10 | 5.44 | 7.00 |

## Delay and transition

At an input slew of 45.0 ps. Delays are taken from 50 % to 50 % and transitions from 20 % to 80 % of the swing, in ps; the kit reference is in the second column of each pair. Our figures are those of the slowest state of the side pins at each point.

| Corner | Load (fF) | Delay rise | sg13g2_inv_1 | Delay fall | sg13g2_inv_1 | Transition rise | sg13g2_inv_1 | Transition fall | sg13g2_inv_1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 87.2 | 28.6 | 58.4 | 27.2 | 76.8 | 18.1 | 64.3 | 14.9 |
| tt | 11 | 114.7 | 58.7 | 81.3 | 52.2 | 116.1 | 51.5 | 94.6 | 38.5 |
| tt | 50 | 221.3 | 166.6 | 169.7 | 138.0 | 269.3 | 207.3 | 215.2 | 153.9 |
| ss | 1 | 122.2 | 38.0 | 82.9 | 36.2 | 112.9 | 21.0 | 101.1 | 17.5 |
| ss | 11 | 165.3 | 82.3 | 121.7 | 74.2 | 173.9 | 79.8 | 153.2 | 63.6 |
| ss | 50 | 332.8 | 251.2 | 271.7 | 217.6 | 412.0 | 320.7 | 356.6 | 255.6 |

Delay at tt for each state of the side pins, at the same slew and 11 fF:

| When | Delay rise (ps) | Delay fall (ps) |
|---|---|---|
| !T0&!T1&!T2 | 79.3 | 70.4 |
| !T0&!T1&T2 | 99.6 | 76.6 |
| !T0&T1&!T2 | 89.5 | 73.5 |
| !T0&T1&T2 | 109.6 | 79.7 |
| T0&!T1&!T2 | 84.4 | 71.9 |
| T0&!T1&T2 | 104.6 | 78.2 |
| T0&T1&!T2 | 94.5 | 75.1 |
| T0&T1&T2 | 114.7 | 81.3 |

## Energy and leakage

Energy is the internal energy of one rise and one fall of the output (from the supply, less leakage and the load's CV2) at an input slew of 18.6 ps and 1 fF. Leakage is the mean over all input states, with the least and the greatest state in brackets. Our energy is that of the slowest state.

| Corner | Energy (fJ) | sg13g2_inv_1 (fJ) | Leakage (pW) | sg13g2_inv_1 (pW) |
|---|---|---|---|---|
| tt | 27.14 | 3.22 | 99.9 (32.1 to 247.5) | 58.0 (37.5 to 78.5) |
| ss | 21.01 | 2.80 | 819.9 (102.6 to 1512.2) | 303.5 (131.9 to 475.0) |

## Table indices

The tables are 5 by 5, input slew by output load, the same at both corners: slews 18.6, 45.0, 90.0, 170.0, 300.0 ps and loads 1, 4, 11, 25, 50 fF (drive 1). Between points, linear interpolation stays within 3.7 % of ngspice on our cells and the kit references, under the 5 % that sign-off allows there; grids of five points that reached further went over it at slow inputs and light loads (Characterisation and views, section Table indices). The last slew and load are the pins' max_transition and max_capacitance. The Verilog specify delays are the tt table's at 45.0 ps and 4 fF.
