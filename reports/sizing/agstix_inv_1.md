# Sizing of agstix_inv_1

Written by `python -m agstix.study --jobs 7` at commit 827016fcd9ba on 2026-12-21 11:42 UTC. It is the run that every figure here comes from.

## Result

The study chose a P/N ratio of 1.70, which gives stages of 1.12/0.66 um (Wp/Wn) and goes into `cells/library.yaml`. On signoff's extraction at typ, agstix_inv_1 takes 20.63 fJ per output transition at 23.4 fF, and uses 1.01% less energy than sg13g2_inv_1 on the same load. The extracted cell met its rows at the point that the estimate chose.

| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy saved |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | extracted | | | | 115.4 / 103.0 | 159.5 | 101.9 | 3.09 | 20.84 | |
| Baseline, Wp/Wn = 2 | estimate | 2.00 |  | 1.48/0.74 | 98.2 / 105.3 | 149.7 | 79.6 | 3.75 | 21.34 | -2.40% |
| Baseline, Wp/Wn = 2 | extracted | 2.00 |  | 1.48/0.74 | 98.3 / 105.5 | 150.1 | 79.8 | 3.82 | 21.45 | -2.92% |
| Starting sizes | extracted | 1.51 |  | 1.12/0.74 | 115.3 / 102.9 | 159.2 | 101.8 | 3.05 | 20.78 | +0.30% |
| Chosen | estimate | 1.70 |  | 1.12/0.66 | 114.6 / 109.9 | 158.1 | 101.1 | 2.95 | 20.55 | +1.41% |
| Chosen | extracted | 1.70 |  | 1.12/0.66 | 115.0 / 110.3 | 158.8 | 101.6 | 2.92 | 20.63 | +1.01% |

Delays are the slower of rise and fall where one figure is given. Every row drives 23.4 fF, sg13g2_inv_1 as well, and energy saved compares the energy per output transition with sg13g2_inv_1's at typ. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell Layouts) at the kit's 0.74 um of NMOS per unit of drive, where a buffer keeps its starting taper.

## Rows of the chosen point

| Corner | Row | Value | Limit | Met |
|---|---|---|---|---|
| typ | delay | 0.9964 | at most 1 | yes |
| typ | slew | 0.9969 | at most 1 | yes |
| typ | capacitance | 0.9430 | at most 1 | yes |
| typ | energy | 0.9899 | below 1 | yes |
| slow | delay | 0.9957 | at most 1 | yes |
| slow | slew | 0.9964 | at most 1 | yes |
| slow | capacitance | 0.9428 | at most 1 | yes |

Both cells drive 23.4 fF, and every figure is compared as it is. The energy row is stated at typ only.

## Sweep

![Energy per transition against delay at typ](agstix_inv_1.svg)

Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.

| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy saved | Note |
|---|---|---|---|---|---|---|
| 1.00 |  | 1140 | 115.2 | 21.62 | -3.75% | capacitance unmet at the least size that is fast enough |
| 1.10 |  | 1040 | 114.9 | 21.43 | -2.85% | capacitance unmet at the least size that is fast enough |
| 1.20 |  | 940 | 115.1 | 21.12 | -1.35% | capacitance unmet at the least size that is fast enough |
| 1.30 |  | 860 | 115.4 | 20.95 | -0.51% | capacitance unmet at the least size that is fast enough |
| 1.40 |  | 800 | 115.1 | 20.83 | +0.06% | capacitance unmet at the least size that is fast enough |
| 1.50 |  | 750 | 115.0 | 20.73 | +0.54% | capacitance unmet at the least size that is fast enough |
| 1.60 |  | 700 | 114.8 | 20.63 | +1.02% |  |
| 1.70 |  | 660 | 114.6 | 20.55 | +1.41% | chosen |
| 1.80 |  | 650 | 111.7 | 20.60 | +1.14% |  |
| 1.90 |  | 670 | 110.5 | 20.92 | -0.37% | capacitance unmet at the least size that is fast enough |
| 2.00 |  | 670 | 110.6 | 21.02 | -0.84% | capacitance unmet at the least size that is fast enough |
| 2.10 |  | 680 | 110.0 | 21.16 | -1.53% | capacitance unmet at the least size that is fast enough |
| 2.20 |  | 680 | 110.2 | 21.26 | -1.99% | capacitance unmet at the least size that is fast enough |
| 2.30 |  | 680 | 110.3 | 21.34 | -2.39% | capacitance unmet at the least size that is fast enough |
| 2.40 |  | 680 | 110.5 | 21.44 | -2.85% | capacitance unmet at the least size that is fast enough |
| 2.50 |  | 680 | 110.6 | 21.53 | -3.31% | capacitance unmet at the least size that is fast enough |
| 2.60 |  | 690 | 110.0 | 21.67 | -4.00% | capacitance unmet at the least size that is fast enough |
| 2.70 |  | 690 | 110.2 | 21.77 | -4.46% | capacitance unmet at the least size that is fast enough |
| 2.80 |  | 690 | 110.3 | 21.87 | -4.92% | capacitance unmet at the least size that is fast enough |
| 2.90 |  | 690 | 110.5 | 21.96 | -5.38% | capacitance unmet at the least size that is fast enough |
| 3.00 |  | 690 | 110.6 | 22.06 | -5.84% | capacitance unmet at the least size that is fast enough |

## Estimate and extraction

The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's extraction of the inverters and buffers at starting sizes (31 cells drawn and extracted by `make study` at commit 827016fcd9ba). At the chosen point before any step up, estimate and extraction compare as follows at typ.

| Figure | Estimate | Extracted |
|---|---|---|
| Delay rise / fall (ps) | 114.6 / 109.9 | 115.0 / 110.3 |
| Input capacitance (fF) | 2.95 | 2.92 |
| Energy per transition (fJ) | 20.55 | 20.63 |
