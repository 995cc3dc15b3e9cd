# Sizing of agstix_inv_6

Written by `python -m agstix.study --jobs 6` at commit eb3fb94c3ee8 on 2026-12-20 23:43 UTC. It is the run that every figure here comes from.

## Result

The study chose a P/N ratio of 1.70, which gives stages of 6.72/3.96 um (Wp/Wn) and goes into `cells/library.yaml`. On signoff's extraction at typ, agstix_inv_6 takes 121.03 fJ per output transition at 140.4 fF, and uses 1.49% less energy per unit of drive than sg13g2_inv_8 at 187.2 fF. The extracted cell met its rows at the point that the estimate chose.

| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy per drive saved |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_8 | extracted | | | | 114.4 / 102.2 | 157.7 | 100.5 | 23.80 | 163.81 | |
| Baseline, Wp/Wn = 2 | estimate | 2.00 |  | 8.88/4.44 | 97.5 / 104.1 | 146.3 | 78.9 | 20.59 | 125.61 | -2.24% |
| Baseline, Wp/Wn = 2 | extracted | 2.00 |  | 8.88/4.44 | 97.5 / 104.1 | 146.2 | 78.8 | 20.66 | 125.61 | -2.24% |
| Starting sizes | extracted | 1.51 |  | 6.72/4.44 | 113.9 / 101.7 | 156.8 | 100.0 | 17.46 | 121.90 | +0.78% |
| Chosen | estimate | 1.70 |  | 6.72/3.96 | 113.6 / 109.0 | 156.4 | 99.8 | 16.65 | 121.03 | +1.49% |
| Chosen | extracted | 1.70 |  | 6.72/3.96 | 113.6 / 109.0 | 156.4 | 99.8 | 16.66 | 121.03 | +1.49% |

Delays are the slower of rise and fall where one figure is given. Energy per drive saved compares energy per unit of drive with sg13g2_inv_8 at typ, each cell at its own reference load. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell Layouts) at the kit's 0.74 um of NMOS per unit of drive, where a buffer keeps its starting taper.

## Rows of the chosen point

| Corner | Row | Value | Limit | Met |
|---|---|---|---|---|
| typ | delay | 0.9931 | at most 1 | yes |
| typ | slew | 0.9937 | at most 1 | yes |
| typ | capacitance | 0.9331 | at most 1 | yes |
| typ | energy | 0.9851 | below 1 | yes |
| slow | delay | 0.9919 | at most 1 | yes |
| slow | slew | 0.9927 | at most 1 | yes |
| slow | capacitance | 0.9325 | at most 1 | yes |

Delay, slew and the clock spread are compared as they are, input capacitance and energy per unit of drive. The energy row is stated at typ only.

## Sweep

![Energy per unit of drive against delay at typ](agstix_inv_6.svg)

Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.

| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy per drive saved | Note |
|---|---|---|---|---|---|---|
| 1.00 |  | 1140 | 114.2 | 127.30 | -3.62% | capacitance unmet at the least size that is fast enough |
| 1.10 |  | 1030 | 114.3 | 126.05 | -2.59% | capacitance unmet at the least size that is fast enough |
| 1.20 |  | 940 | 114.0 | 124.29 | -1.17% | capacitance unmet at the least size that is fast enough |
| 1.30 |  | 860 | 114.3 | 123.30 | -0.36% | capacitance unmet at the least size that is fast enough |
| 1.40 |  | 800 | 114.1 | 122.62 | +0.19% | capacitance unmet at the least size that is fast enough |
| 1.50 |  | 750 | 113.6 | 122.09 | +0.62% |  |
| 1.60 |  | 700 | 113.7 | 121.48 | +1.12% |  |
| 1.70 |  | 660 | 113.6 | 121.03 | +1.49% | chosen |
| 1.80 |  | 650 | 110.7 | 121.33 | +1.24% |  |
| 1.90 |  | 670 | 109.6 | 123.14 | -0.23% | capacitance unmet at the least size that is fast enough |
| 2.00 |  | 670 | 109.8 | 123.69 | -0.68% | capacitance unmet at the least size that is fast enough |
| 2.10 |  | 670 | 109.9 | 124.25 | -1.13% | capacitance unmet at the least size that is fast enough |
| 2.20 |  | 670 | 110.1 | 124.80 | -1.58% | capacitance unmet at the least size that is fast enough |
| 2.30 |  | 670 | 110.2 | 125.36 | -2.03% | capacitance unmet at the least size that is fast enough |
| 2.40 |  | 670 | 110.4 | 125.91 | -2.48% | capacitance unmet at the least size that is fast enough |
| 2.50 |  | 690 | 109.6 | 127.77 | -3.99% | capacitance unmet at the least size that is fast enough |
| 2.60 |  | 690 | 109.7 | 128.32 | -4.44% | capacitance unmet at the least size that is fast enough |
| 2.70 |  | 690 | 109.9 | 128.94 | -4.95% | capacitance unmet at the least size that is fast enough |
| 2.80 |  | 690 | 110.1 | 129.49 | -5.39% | capacitance unmet at the least size that is fast enough |
| 2.90 |  | 700 | 109.5 | 130.40 | -6.14% | capacitance unmet at the least size that is fast enough |
| 3.00 |  | 700 | 109.6 | 131.62 | -7.13% | capacitance unmet at the least size that is fast enough |

## Estimate and extraction

The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's extraction of the inverters and buffers at starting sizes (31 cells drawn and extracted by `make study` at commit eb3fb94c3ee8). At the chosen point before any step up, estimate and extraction compare as follows at typ.

| Figure | Estimate | Extracted |
|---|---|---|
| Delay rise / fall (ps) | 113.6 / 109.0 | 113.6 / 109.0 |
| Input capacitance (fF) | 16.65 | 16.66 |
| Energy per transition (fJ) | 121.03 | 121.03 |
