# Sizing of agstix_buf_6

Written by `python -m agstix.study --jobs 6` at commit eb3fb94c3ee8 on 2026-12-20 23:43 UTC. It is the run that every figure here comes from.

## Result

The study chose a P/N ratio of 1.40 and a taper of 3, which gives stages of 2.27/1.62, then 6.81/4.86 um (Wp/Wn) and goes into `cells/library.yaml`. On signoff's extraction at typ, agstix_buf_6 takes 131.15 fJ per output transition at 140.4 fF, and uses 0.54% less energy per unit of drive than sg13g2_buf_8 at 187.2 fF. The extracted cell met its rows at the point that the estimate chose.

| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy per drive saved |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | extracted | | | | 149.8 / 147.0 | 215.4 | 102.8 | 9.18 | 175.81 | |
| Baseline, Wp/Wn = 2 | estimate | 2.00 | 4 | 2.22/1.11, then 8.88/4.44 | 154.2 / 159.0 | 232.5 | 85.9 | 5.36 | 133.11 | -0.95% |
| Baseline, Wp/Wn = 2 | extracted | 2.00 | 4 | 2.22/1.11, then 8.88/4.44 | 154.0 / 158.8 | 232.2 | 85.9 | 5.34 | 133.02 | -0.89% |
| Starting sizes | extracted | 1.51 | 4 | 1.68/1.11, then 6.72/4.44 | 163.0 / 162.9 | 237.0 | 104.4 | 4.68 | 128.46 | +2.57% |
| Chosen | estimate | 1.40 | 3 | 2.27/1.62, then 6.81/4.86 | 149.1 / 146.1 | 214.0 | 101.5 | 6.36 | 131.36 | +0.38% |
| Chosen | extracted | 1.40 | 3 | 2.27/1.62, then 6.81/4.86 | 148.8 / 145.6 | 213.5 | 101.5 | 6.23 | 131.15 | +0.54% |

Delays are the slower of rise and fall where one figure is given. Energy per drive saved compares energy per unit of drive with sg13g2_buf_8 at typ, each cell at its own reference load. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell Layouts) at the kit's 0.74 um of NMOS per unit of drive, where a buffer keeps its starting taper.

## Rows of the chosen point

| Corner | Row | Value | Limit | Met |
|---|---|---|---|---|
| typ | delay | 0.9933 | at most 1 | yes |
| typ | slew | 0.9877 | at most 1 | yes |
| typ | capacitance | 0.9048 | at most 1 | yes |
| typ | energy | 0.9946 | below 1 | yes |
| slow | delay | 0.9913 | at most 1 | yes |
| slow | slew | 0.9878 | at most 1 | yes |
| slow | capacitance | 0.9035 | at most 1 | yes |

Delay, slew and the clock spread are compared as they are, input capacitance and energy per unit of drive. The energy row is stated at typ only.

## Sweep

![Energy per unit of drive against delay at typ](agstix_buf_6.svg)

Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.

| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy per drive saved | Note |
|---|---|---|---|---|---|---|
| 1.20 | 2 | 930 | 138.1 | 137.06 | -3.95% | capacitance unmet at the least size that is fast enough |
| 1.20 | 2.5 | 930 | 144.5 | 135.00 | -2.38% | capacitance unmet at the least size that is fast enough |
| 1.20 | 3 | 940 | 146.3 | 133.31 | -1.10% |  |
| 1.20 | 3.5 | 980 | 149.4 | 134.12 | -1.71% |  |
| 1.20 | 4 | 1120 | 149.3 | 137.12 | -3.99% |  |
| 1.20 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 2 | 800 | 140.5 | 134.82 | -2.25% | capacitance unmet at the least size that is fast enough |
| 1.40 | 2.5 | 800 | 147.0 | 132.94 | -0.82% | capacitance unmet at the least size that is fast enough |
| 1.40 | 3 | 810 | 149.1 | 131.36 | +0.38% | chosen |
| 1.40 | 3.5 | 910 | 148.8 | 134.14 | -1.73% |  |
| 1.40 | 4 | 1010 | 149.5 | 136.32 | -3.39% |  |
| 1.40 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 2 | 700 | 143.0 | 133.07 | -0.92% | capacitance unmet at the least size that is fast enough |
| 1.60 | 2.5 | 710 | 148.7 | 131.63 | +0.17% | capacitance unmet at the least size that is fast enough |
| 1.60 | 3 | 790 | 148.0 | 133.91 | -1.56% | capacitance unmet at the least size that is fast enough |
| 1.60 | 3.5 | 870 | 147.9 | 134.86 | -2.27% |  |
| 1.60 | 4 | 950 | 149.5 | 136.55 | -3.56% |  |
| 1.60 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 2 | 620 | 145.7 | 131.62 | +0.18% | capacitance unmet at the least size that is fast enough |
| 1.80 | 2.5 | 670 | 146.7 | 131.87 | -0.01% | capacitance unmet at the least size that is fast enough |
| 1.80 | 3 | 760 | 147.4 | 134.55 | -2.04% | capacitance unmet at the least size that is fast enough |
| 1.80 | 3.5 | 830 | 148.4 | 136.03 | -3.16% | capacitance unmet at the least size that is fast enough |
| 1.80 | 4 | 950 | 149.0 | 139.83 | -6.05% |  |
| 1.80 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.00 | 2 | 610 | 144.6 | 132.79 | -0.71% | capacitance unmet at the least size that is fast enough |
| 2.00 | 2.5 | 690 | 144.8 | 134.98 | -2.37% | capacitance unmet at the least size that is fast enough |
| 2.00 | 3 | 740 | 147.2 | 135.53 | -2.78% | capacitance unmet at the least size that is fast enough |
| 2.00 | 3.5 | 810 | 147.6 | 137.15 | -4.01% | capacitance unmet at the least size that is fast enough |
| 2.00 | 4 | 920 | 148.4 | 140.78 | -6.76% | capacitance unmet at the least size that is fast enough |
| 2.00 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.00 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.20 | 2 | 630 | 142.6 | 135.97 | -3.12% | capacitance unmet at the least size that is fast enough |
| 2.20 | 2.5 | 670 | 145.3 | 135.78 | -2.98% | capacitance unmet at the least size that is fast enough |
| 2.20 | 3 | 730 | 146.1 | 136.86 | -3.79% | capacitance unmet at the least size that is fast enough |
| 2.20 | 3.5 | 820 | 147.0 | 139.86 | -6.07% | capacitance unmet at the least size that is fast enough |
| 2.20 | 4 | 890 | 147.6 | 141.68 | -7.45% | capacitance unmet at the least size that is fast enough |
| 2.20 | 5 | 1140 | 148.7 | 150.51 | -14.14% | capacitance unmet at the least size that is fast enough |
| 2.20 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.40 | 2 | 630 | 141.5 | 137.59 | -4.35% | capacitance unmet at the least size that is fast enough |
| 2.40 | 2.5 | 670 | 144.1 | 137.38 | -4.19% | capacitance unmet at the least size that is fast enough |
| 2.40 | 3 | 730 | 146.3 | 139.13 | -5.52% | capacitance unmet at the least size that is fast enough |
| 2.40 | 3.5 | 800 | 146.7 | 140.86 | -6.83% | capacitance unmet at the least size that is fast enough |
| 2.40 | 4 | 890 | 147.5 | 144.20 | -9.36% | capacitance unmet at the least size that is fast enough |
| 2.40 | 5 | 1140 | 147.4 | 152.83 | -15.91% | capacitance unmet at the least size that is fast enough |
| 2.40 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.60 | 2 | 630 | 140.6 | 139.20 | -5.57% | capacitance unmet at the least size that is fast enough |
| 2.60 | 2.5 | 670 | 144.7 | 139.59 | -5.86% | capacitance unmet at the least size that is fast enough |
| 2.60 | 3 | 730 | 145.1 | 140.83 | -6.81% | capacitance unmet at the least size that is fast enough |
| 2.60 | 3.5 | 780 | 146.8 | 141.76 | -7.51% | capacitance unmet at the least size that is fast enough |
| 2.60 | 4 | 870 | 147.7 | 145.12 | -10.06% | capacitance unmet at the least size that is fast enough |
| 2.60 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.60 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |

## Estimate and extraction

The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's extraction of the inverters and buffers at starting sizes (31 cells drawn and extracted by `make study` at commit eb3fb94c3ee8). At the chosen point before any step up, estimate and extraction compare as follows at typ.

| Figure | Estimate | Extracted |
|---|---|---|
| Delay rise / fall (ps) | 149.1 / 146.1 | 148.8 / 145.6 |
| Input capacitance (fF) | 6.36 | 6.23 |
| Energy per transition (fJ) | 131.36 | 131.15 |
