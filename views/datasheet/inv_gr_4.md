# inv_gr_4

Clock inverter, Y = !A, drive 4.

Function: Y = !A (Liberty syntax). The kit reference is sg13g2_inv_4, characterised by the same runs on its own layout, extracted the same way as ours. Figures come from `timecell views on 8b7b2b5`, on the extracted netlists at tt (1.2 V, 25 C) and ss (1.08 V, 125 C).

## Pins

| Pin | Direction | Function | Capacitance tt (fF) | sg13g2_inv_4 tt (fF) | Capacitance ss (fF) | sg13g2_inv_4 ss (fF) |
|---|---|---|---|---|---|---|
| A | input | | 12.35 | 12.22 | 11.90 | 11.74 |
| Y | output | !A | | | | |

## Area

| | inv_gr_4 | sg13g2_inv_4 | ratio |
|---|---|---|---|
| area (um2) | 19.96 | 10.89 | 1.83 |

## Delay and transition

At an input slew of 45.0 ps. Delays are taken from 50 % to 50 % and transitions from 20 % to 80 % of the swing, in ps; the kit reference is in the second column of each pair.

| Corner | Load (fF) | Delay rise | sg13g2_inv_4 | Delay fall | sg13g2_inv_4 | Transition rise | sg13g2_inv_4 | Transition fall | sg13g2_inv_4 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 27.1 | 27.2 | 27.1 | 26.0 | 17.0 | 17.1 | 14.8 | 14.1 |
| tt | 44 | 58.2 | 57.9 | 55.1 | 51.5 | 50.6 | 50.2 | 42.4 | 37.6 |
| tt | 200 | 167.2 | 165.3 | 151.5 | 136.8 | 208.4 | 206.2 | 174.2 | 153.2 |
| ss | 4 | 36.0 | 36.3 | 36.2 | 34.6 | 19.1 | 19.2 | 17.2 | 16.2 |
| ss | 44 | 81.2 | 80.9 | 79.5 | 72.9 | 78.1 | 77.4 | 70.7 | 61.7 |
| ss | 200 | 251.8 | 249.2 | 242.6 | 215.7 | 322.2 | 318.5 | 291.9 | 253.8 |

## Energy and leakage

Energy is the internal energy of one rise and one fall of the output (from the supply, less leakage and the load's CV2) at an input slew of 18.6 ps and 4 fF. Leakage is the mean over all input states, with the least and the greatest state in brackets.

| Corner | Energy (fJ) | sg13g2_inv_4 (fJ) | Leakage (pW) | sg13g2_inv_4 (pW) |
|---|---|---|---|---|
| tt | 10.31 | 10.75 | 216.5 (128.3 to 304.8) | 232.0 (149.9 to 314.1) |
| ss | 8.89 | 9.29 | 1127.5 (402.9 to 1852.0) | 1213.5 (527.1 to 1900.0) |

## Table indices

The tables are 5 by 5, input slew by output load, the same at both corners: slews 18.6, 45.0, 90.0, 170.0, 300.0 ps and loads 4, 16, 44, 100, 200 fF (drive 4). Between points, linear interpolation stays within 3.7 % of ngspice on our cells and the kit references, under the 5 % that sign-off allows there; grids of five points that reached further went over it at slow inputs and light loads (Characterisation and views, section Table indices). The last slew and load are the pins' max_transition and max_capacitance. The Verilog specify delays are the tt table's at 45.0 ps and 16 fF.
