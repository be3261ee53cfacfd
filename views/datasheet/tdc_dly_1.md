# tdc_dly_1

Delay stage of the TDC line, X = A.

Function: X = A (Liberty syntax). The kit reference is sg13g2_buf_1, characterised by the same runs on its own layout, extracted the same way as ours. Figures come from `timecell views on 8b7b2b5`, on the extracted netlists at tt (1.2 V, 25 C) and ss (1.08 V, 125 C).

## Pins

| Pin | Direction | Function | Capacitance tt (fF) | sg13g2_buf_1 tt (fF) | Capacitance ss (fF) | sg13g2_buf_1 ss (fF) |
|---|---|---|---|---|---|---|
| A | input | | 2.79 | 2.64 | 2.72 | 2.55 |
| X | output | A | | | | |

## Area

| | tdc_dly_1 | sg13g2_buf_1 | ratio |
|---|---|---|---|
| area (um2) | 16.33 | 7.26 | 2.25 |

## Delay and transition

At an input slew of 45.0 ps. Delays are taken from 50 % to 50 % and transitions from 20 % to 80 % of the swing, in ps; the kit reference is in the second column of each pair.

| Corner | Load (fF) | Delay rise | sg13g2_buf_1 | Delay fall | sg13g2_buf_1 | Transition rise | sg13g2_buf_1 | Transition fall | sg13g2_buf_1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 62.4 | 57.3 | 64.2 | 60.5 | 15.7 | 15.3 | 15.2 | 14.8 |
| tt | 11 | 95.7 | 87.0 | 92.0 | 86.3 | 57.6 | 54.0 | 44.4 | 43.1 |
| tt | 50 | 215.5 | 195.2 | 181.4 | 172.9 | 228.3 | 209.6 | 163.3 | 157.9 |
| ss | 1 | 91.0 | 82.3 | 92.7 | 86.4 | 24.9 | 24.3 | 24.4 | 23.9 |
| ss | 11 | 143.5 | 128.8 | 138.4 | 128.6 | 90.3 | 84.2 | 73.7 | 71.0 |
| ss | 50 | 332.3 | 298.0 | 289.7 | 272.8 | 356.3 | 324.7 | 275.0 | 261.8 |

## Energy and leakage

Energy is the internal energy of one rise and one fall of the output (from the supply, less leakage and the load's CV2) at an input slew of 18.6 ps and 1 fF. Leakage is the mean over all input states, with the least and the greatest state in brackets.

| Corner | Energy (fJ) | sg13g2_buf_1 (fJ) | Leakage (pW) | sg13g2_buf_1 (pW) |
|---|---|---|---|---|
| tt | 10.47 | 11.34 | 87.1 (79.5 to 94.7) | 100.9 (97.0 to 104.9) |
| ss | 8.50 | 9.32 | 437.9 (397.6 to 478.1) | 525.8 (488.5 to 563.1) |

## Table indices

The tables are 5 by 5, input slew by output load, the same at both corners: slews 18.6, 45.0, 90.0, 170.0, 300.0 ps and loads 1, 4, 11, 25, 50 fF (drive 1). Between points, linear interpolation stays within 3.7 % of ngspice on our cells and the kit references, under the 5 % that sign-off allows there; grids of five points that reached further went over it at slow inputs and light loads (Characterisation and views, section Table indices). The last slew and load are the pins' max_transition and max_capacitance. The Verilog specify delays are the tt table's at 45.0 ps and 4 fF.
