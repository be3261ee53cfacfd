# Measurements

Every figure here comes from `make measure` on the sources of commit 7d641e2, run on 2026-12-19 on the 8-core development machine. It runs `timecell measure` for each configured cell at the two locked corners, tt (1.2 V, 25 C) and ss (1.08 V, 125 C). Both the cell and its kit reference are simulated on the netlist that `signoff extract` wrote from their layouts, with the same bench, so the two columns are comparable. Areas are from the abstracts: ours from the LEF that `timecell layout` wrote, the kit's from its LEF.

## Benches

Each bench drives A with an ideal linear ramp, 0 to 100 % of VDD in 50 ps. Delays are taken from 50 % of the input to 50 % of the output. The energy is the charge drawn from the cell's own supply over one rise and one fall of the input, times VDD, less the leakage of each input state over its 1000 ps of the window.

| Cell | Load on the output |
|---|---|
| tdc_dly_1 | the next tdc_dly_1 and 3.1 fF for the D input of a tap register |
| inv_gr_4 | 22.4 fF, the CLK inputs of four tap registers |
| dco_stage_1 | the next dco_stage_1 at the same trim code, its output open |

dfrbp_dice_1 is not drawn yet, so its D and CLK inputs are taken as twice those of the kit's sg13g2_dfrbp_1 at tt (1.55 fF and 2.80 fF in its Liberty). The DICE master takes D on two write paths, and each redundant path has its own clock inverter. These loads move to the drawn cell's extracted inputs once it exists.

## Delay cells at tt

| Figure | tdc_dly_1 | sg13g2_buf_1 | inv_gr_4 | sg13g2_inv_4 | dco_stage_1, code 0 | sg13g2_inv_1 |
|---|---|---|---|---|---|---|
| delay_rise_ps | 70.80 | 62.75 | 36.40 | 36.38 | 50.82 | 27.13 |
| delay_fall_ps | 71.16 | 65.25 | 34.69 | 32.74 | 45.47 | 25.42 |
| mismatch_ps | 0.36 | 2.50 | 1.71 | 3.64 | 5.35 | 1.71 |
| mismatch_pct | 0.50 | 3.90 | 4.80 | 10.53 | 11.12 | 6.50 |
| vdd_sensitivity_pct (% per %) | -1.78 | -1.72 | -1.42 | -1.39 | -1.56 | -1.21 |
| energy_fj | 19.21 | 19.82 | 43.54 | 44.09 | 20.07 | 7.68 |
| area_um2 | 16.33 | 7.26 | 19.96 | 10.89 | 38.10 | 5.44 |

## Delay cells at ss

| Figure | tdc_dly_1 | sg13g2_buf_1 | inv_gr_4 | sg13g2_inv_4 | dco_stage_1, code 0 | sg13g2_inv_1 |
|---|---|---|---|---|---|---|
| delay_rise_ps | 107.8 | 94.16 | 50.45 | 50.56 | 72.75 | 35.75 |
| delay_fall_ps | 107.5 | 97.50 | 49.66 | 45.96 | 68.05 | 33.45 |
| mismatch_ps | 0.22 | 3.34 | 0.79 | 4.60 | 4.69 | 2.30 |
| mismatch_pct | 0.20 | 3.49 | 1.58 | 9.53 | 6.66 | 6.65 |
| vdd_sensitivity_pct (% per %) | -2.07 | -2.00 | -1.71 | -1.66 | -1.87 | -1.47 |
| energy_fj | 15.52 | 16.12 | 35.75 | 36.26 | 16.24 | 6.26 |

## Trim of dco_stage_1

The delay is the mean of rise and fall at each trim code. The unit step is the delay that code 7 adds, over 7.

| Code | tt (ps) | ss (ps) |
|---|---|---|
| 0 | 48.15 | 70.40 |
| 1 | 51.50 | 75.21 |
| 2 | 54.84 | 80.00 |
| 3 | 58.17 | 84.78 |
| 4 | 61.49 | 89.54 |
| 5 | 64.82 | 94.31 |
| 6 | 68.13 | 99.06 |
| 7 | 71.44 | 103.8 |
| unit step | 3.33 | 4.77 |
| trim_step_error_pct | 1.14 | 1.14 |
| trim_monotonic | 1 | 1 |

## Against the specification

| Row | Limit | tt | ss |
|---|---|---|---|
| tdc_dly_mismatch | at most 3 % | 0.50 % | 0.20 % |
| clock_inverter_mismatch | at most 10 % | 4.80 % | 1.58 % |
| dco_trim_monotonic | 1 | 1 | 1 |
| dco_trim_step | at most 20 % | 1.14 % | 1.14 % |

Signoff's spec check simulates the same benches and gave the same values in its whole run on that commit.

## Notes

- tdc_dly_1 met its mismatch only after its output PMOS went from 1.12 um to 1.00 um (two fingers). At 1.12 um (the layout of commit b4c39c1) the same bench read 4.8 % at tt through `timecell measure` and 4.2 % at ss in a plain ngspice run of the deck.
- tdc_dly_1 is 9 to 14 % slower than sg13g2_buf_1, at 2.25 times its area. inv_gr_4 switches within 6 % of sg13g2_inv_4 at 1.83 times its area.
- At code 0 dco_stage_1 is about twice as slow as sg13g2_inv_1 and takes 2.6 times its energy. Most of that is the varactors, which load Y even with the trim inputs low. The same bench at tt on the extracted netlist with the seven varactor fingers deleted (same commit, one run) gave 35.3 ps rise, 32.5 ps fall and 11.9 fJ. The kit cell has no trim, so this is the cost of the trim rather than of the rings. The area is 7 times the kit's, and the varactors take 6.4 um of the 10.08 um width.
- At code 0 dco_stage_1 rises 11 % slower than it falls at tt, against 6.5 % for sg13g2_inv_1, whose transistors have the same ratio. Without the varactors the run above gave 8.5 %. No row of the specification bounds it, and in a ring only the sum of the two delays counts.
