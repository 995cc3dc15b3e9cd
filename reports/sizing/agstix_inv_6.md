# Sizing of agstix_inv_6

Written by `python -m agstix.study --jobs 7` at commit 827016fcd9ba on 2026-12-21 11:42 UTC. It is the run that every figure here comes from.

## Result

The study chose a P/N ratio of 1.70, which gives stages of 8.88/5.24 um (Wp/Wn) and goes into `cells/library.yaml`. On signoff's extraction at typ, agstix_inv_6 takes 127.17 fJ per output transition at 140.4 fF, and uses 2.03% less energy than sg13g2_inv_8 on the same load. The extracted cell met its rows at the point that the estimate chose.

| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy saved |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_8 | extracted | | | | 98.2 / 89.3 | 132.3 | 79.1 | 23.80 | 129.81 | |
| Baseline, Wp/Wn = 2 | estimate | 2.00 |  | 8.88/4.44 | 97.5 / 104.1 | 146.3 | 78.9 | 20.59 | 125.61 | +3.23% |
| Baseline, Wp/Wn = 2 | extracted | 2.00 |  | 8.88/4.44 | 97.5 / 104.1 | 146.2 | 78.8 | 20.66 | 125.61 | +3.23% |
| Starting sizes | extracted | 1.51 |  | 6.72/4.44 | 113.9 / 101.7 | 156.8 | 100.0 | 17.46 | 121.90 | +6.09% |
| Chosen | estimate | 1.70 |  | 8.88/5.24 | 97.8 / 94.8 | 131.7 | 79.1 | 21.97 | 127.12 | +2.07% |
| Chosen | extracted | 1.70 |  | 8.88/5.24 | 97.8 / 94.8 | 131.7 | 79.1 | 21.99 | 127.17 | +2.03% |

Delays are the slower of rise and fall where one figure is given. Every row drives 140.4 fF, sg13g2_inv_8 as well, and energy saved compares the energy per output transition with sg13g2_inv_8's at typ. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell Layouts) at the kit's 0.74 um of NMOS per unit of drive, where a buffer keeps its starting taper.

## Rows of the chosen point

| Corner | Row | Value | Limit | Met |
|---|---|---|---|---|
| typ | delay | 0.9966 | at most 1 | yes |
| typ | slew | 0.9999 | at most 1 | yes |
| typ | capacitance | 0.9240 | at most 1 | yes |
| typ | energy | 0.9797 | below 1 | yes |
| slow | delay | 0.9957 | at most 1 | yes |
| slow | slew | 0.9989 | at most 1 | yes |
| slow | capacitance | 0.9233 | at most 1 | yes |

Both cells drive 140.4 fF, and every figure is compared as it is. The energy row is stated at typ only.

## Sweep

![Energy per transition against delay at typ](agstix_inv_6.svg)

Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.

| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy saved | Note |
|---|---|---|---|---|---|---|
| 1.00 |  | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.10 |  | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 |  | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.30 |  | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 |  | 1060 | 98.1 | 129.28 | +0.40% | capacitance unmet at the least size that is fast enough |
| 1.50 |  | 990 | 97.9 | 128.53 | +0.98% |  |
| 1.60 |  | 930 | 97.7 | 127.86 | +1.50% |  |
| 1.70 |  | 870 | 97.8 | 127.12 | +2.07% | chosen |
| 1.80 |  | 860 | 95.7 | 127.52 | +1.76% |  |
| 1.90 |  | 860 | 95.9 | 128.24 | +1.20% |  |
| 2.00 |  | 880 | 95.7 | 130.20 | -0.31% | capacitance unmet at the least size that is fast enough |
| 2.10 |  | 890 | 95.4 | 131.19 | -1.07% | capacitance unmet at the least size that is fast enough |
| 2.20 |  | 890 | 95.6 | 131.94 | -1.65% | capacitance unmet at the least size that is fast enough |
| 2.30 |  | 910 | 95.4 | 133.90 | -3.15% | capacitance unmet at the least size that is fast enough |
| 2.40 |  | 920 | 95.0 | 134.99 | -4.00% | capacitance unmet at the least size that is fast enough |
| 2.50 |  | 920 | 95.2 | 135.73 | -4.56% | capacitance unmet at the least size that is fast enough |
| 2.60 |  | 920 | 95.3 | 136.47 | -5.13% | capacitance unmet at the least size that is fast enough |
| 2.70 |  | 930 | 95.1 | 138.25 | -6.50% | capacitance unmet at the least size that is fast enough |
| 2.80 |  | 940 | 94.7 | 139.43 | -7.41% | capacitance unmet at the least size that is fast enough |
| 2.90 |  | 940 | 94.9 | 140.19 | -8.00% | capacitance unmet at the least size that is fast enough |
| 3.00 |  | 940 | 95.0 | 140.95 | -8.58% | capacitance unmet at the least size that is fast enough |

## Estimate and extraction

The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's extraction of the inverters and buffers at starting sizes (31 cells drawn and extracted by `make study` at commit 827016fcd9ba). At the chosen point before any step up, estimate and extraction compare as follows at typ.

| Figure | Estimate | Extracted |
|---|---|---|
| Delay rise / fall (ps) | 97.8 / 94.8 | 97.8 / 94.8 |
| Input capacitance (fF) | 21.97 | 21.99 |
| Energy per transition (fJ) | 127.12 | 127.17 |
