# Sizing of agstix_buf_6

Written by `python -m agstix.study --jobs 7` at commit 827016fcd9ba on 2026-12-21 11:42 UTC. It is the run that every figure here comes from.

## Result

The study chose a P/N ratio of 1.60 and a taper of 3, which gives stages of 3.24/2.02, then 9.72/6.08 um (Wp/Wn) and goes into `cells/library.yaml`. On signoff's extraction at typ, agstix_buf_6 takes 141.15 fJ per output transition at 140.4 fF, and uses 0.47% less energy than sg13g2_buf_8 on the same load. The extracted cell met its rows at the point that the estimate chose.

| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy saved |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | extracted | | | | 133.5 / 133.7 | 191.9 | 79.5 | 9.18 | 141.81 | |
| Baseline, Wp/Wn = 2 | estimate | 2.00 | 4 | 2.22/1.11, then 8.88/4.44 | 154.2 / 159.0 | 232.5 | 85.9 | 5.36 | 133.11 | +6.13% |
| Baseline, Wp/Wn = 2 | extracted | 2.00 | 4 | 2.22/1.11, then 8.88/4.44 | 154.0 / 158.8 | 232.2 | 85.9 | 5.34 | 133.02 | +6.19% |
| Starting sizes | extracted | 1.51 | 4 | 1.68/1.11, then 6.72/4.44 | 163.0 / 162.9 | 237.0 | 104.4 | 4.68 | 128.46 | +9.41% |
| Chosen | estimate | 1.60 | 3 | 3.24/2.02, then 9.72/6.08 | 133.6 / 133.6 | 191.0 | 74.3 | 8.76 | 141.24 | +0.40% |
| Chosen | extracted | 1.60 | 3 | 3.24/2.02, then 9.72/6.08 | 133.6 / 133.6 | 191.0 | 74.3 | 8.67 | 141.15 | +0.47% |

Delays are the slower of rise and fall where one figure is given. Every row drives 140.4 fF, sg13g2_buf_8 as well, and energy saved compares the energy per output transition with sg13g2_buf_8's at typ. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell Layouts) at the kit's 0.74 um of NMOS per unit of drive, where a buffer keeps its starting taper.

## Rows of the chosen point

| Corner | Row | Value | Limit | Met |
|---|---|---|---|---|
| typ | delay | 0.9992 | at most 1 | yes |
| typ | slew | 0.9344 | at most 1 | yes |
| typ | capacitance | 0.9444 | at most 1 | yes |
| typ | energy | 0.9953 | below 1 | yes |
| slow | delay | 0.9956 | at most 1 | yes |
| slow | slew | 0.9360 | at most 1 | yes |
| slow | capacitance | 0.9447 | at most 1 | yes |

Both cells drive 140.4 fF, and every figure is compared as it is. The energy row is stated at typ only.

## Sweep

![Energy per transition against delay at typ](agstix_buf_6.svg)

Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.

| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy saved | Note |
|---|---|---|---|---|---|---|
| 1.20 | 2 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 2.5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 3 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 3.5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 2 | 1050 | 123.3 | 144.38 | -1.81% | capacitance unmet at the least size that is fast enough |
| 1.40 | 2.5 | 1060 | 129.4 | 142.12 | -0.22% | capacitance unmet at the least size that is fast enough |
| 1.40 | 3 | 1100 | 133.3 | 141.67 | +0.10% |  |
| 1.40 | 3.5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 2 | 920 | 125.9 | 142.06 | -0.18% | capacitance unmet at the least size that is fast enough |
| 1.60 | 2.5 | 930 | 132.0 | 140.11 | +1.19% | capacitance unmet at the least size that is fast enough |
| 1.60 | 3 | 1010 | 133.6 | 141.24 | +0.40% | chosen |
| 1.60 | 3.5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 2 | 820 | 128.7 | 140.41 | +0.99% | capacitance unmet at the least size that is fast enough |
| 1.80 | 2.5 | 870 | 132.4 | 140.09 | +1.21% | capacitance unmet at the least size that is fast enough |
| 1.80 | 3 | 1000 | 133.5 | 143.75 | -1.37% |  |
| 1.80 | 3.5 | 1130 | 133.6 | 146.95 | -3.62% |  |
| 1.80 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.00 | 2 | 810 | 127.7 | 142.07 | -0.18% | capacitance unmet at the least size that is fast enough |
| 2.00 | 2.5 | 880 | 131.6 | 143.17 | -0.96% | capacitance unmet at the least size that is fast enough |
| 2.00 | 3 | 980 | 132.4 | 145.27 | -2.44% | capacitance unmet at the least size that is fast enough |
| 2.00 | 3.5 | 1120 | 133.6 | 149.63 | -5.51% | capacitance unmet at the least size that is fast enough |
| 2.00 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.00 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.00 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.20 | 2 | 830 | 126.9 | 146.30 | -3.17% | capacitance unmet at the least size that is fast enough |
| 2.20 | 2.5 | 870 | 131.1 | 144.82 | -2.12% | capacitance unmet at the least size that is fast enough |
| 2.20 | 3 | 970 | 132.6 | 147.69 | -4.15% | capacitance unmet at the least size that is fast enough |
| 2.20 | 3.5 | 1080 | 133.5 | 150.58 | -6.18% | capacitance unmet at the least size that is fast enough |
| 2.20 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.20 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.20 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.40 | 2 | 830 | 125.9 | 148.38 | -4.63% | capacitance unmet at the least size that is fast enough |
| 2.40 | 2.5 | 850 | 131.0 | 146.00 | -2.95% | capacitance unmet at the least size that is fast enough |
| 2.40 | 3 | 960 | 131.8 | 149.45 | -5.39% | capacitance unmet at the least size that is fast enough |
| 2.40 | 3.5 | 1080 | 133.0 | 153.54 | -8.27% | capacitance unmet at the least size that is fast enough |
| 2.40 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.40 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.40 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.60 | 2 | 840 | 125.4 | 151.56 | -6.87% | capacitance unmet at the least size that is fast enough |
| 2.60 | 2.5 | 860 | 130.9 | 149.81 | -5.64% | capacitance unmet at the least size that is fast enough |
| 2.60 | 3 | 940 | 131.8 | 150.72 | -6.28% | capacitance unmet at the least size that is fast enough |
| 2.60 | 3.5 | 1060 | 132.5 | 154.98 | -9.29% | capacitance unmet at the least size that is fast enough |
| 2.60 | 4 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.60 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.60 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |

## Estimate and extraction

The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's extraction of the inverters and buffers at starting sizes (31 cells drawn and extracted by `make study` at commit 827016fcd9ba). At the chosen point before any step up, estimate and extraction compare as follows at typ.

| Figure | Estimate | Extracted |
|---|---|---|
| Delay rise / fall (ps) | 133.6 / 133.6 | 133.6 / 133.6 |
| Input capacitance (fF) | 8.76 | 8.67 |
| Energy per transition (fJ) | 141.24 | 141.15 |
