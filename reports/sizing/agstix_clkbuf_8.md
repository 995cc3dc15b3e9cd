# Sizing of agstix_clkbuf_8

Written by `python -m agstix.study --jobs 7` at commit 827016fcd9ba on 2026-12-21 11:42 UTC. It is the run that every figure here comes from.

## Result

The study chose a P/N ratio of 1.60 and a taper of 3, which gives stages of 3.20/2.00, then 9.60/6.00 um (Wp/Wn) and goes into `cells/library.yaml`. On signoff's extraction at typ, agstix_clkbuf_8 takes 174.77 fJ per output transition at 187.2 fF, and uses 0.59% less energy than sg13g2_buf_8 on the same load. The extracted cell met its rows at the point that the estimate chose.

| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy saved |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | extracted | | | | 149.8 / 147.0 | 215.4 | 102.8 | 9.18 | 175.81 | |
| Baseline, Wp/Wn = 2 | estimate | 2.00 | 4 | 2.96/1.48, then 11.85/5.90 | 154.3 / 158.2 | 231.0 | 85.3 | 7.43 | 177.20 | -0.79% |
| Baseline, Wp/Wn = 2 | extracted | 2.00 | 4 | 2.96/1.48, then 11.85/5.90 | 154.6 / 158.5 | 231.4 | 85.3 | 7.46 | 177.22 | -0.80% |
| Starting sizes | extracted | 1.51 | 4 | 2.24/1.48, then 8.96/5.92 | 161.0 / 162.0 | 235.8 | 104.1 | 5.96 | 170.66 | +2.93% |
| Chosen | estimate | 1.60 | 3 | 3.20/2.00, then 9.60/6.00 | 149.4 / 147.4 | 214.9 | 96.7 | 8.68 | 174.85 | +0.55% |
| Chosen | extracted | 1.60 | 3 | 3.20/2.00, then 9.60/6.00 | 149.4 / 147.4 | 214.9 | 96.7 | 8.59 | 174.77 | +0.59% |

Delays are the slower of rise and fall where one figure is given. Every row drives 187.2 fF, sg13g2_buf_8 as well, and energy saved compares the energy per output transition with sg13g2_buf_8's at typ. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell Layouts) at the kit's 0.74 um of NMOS per unit of drive, where a buffer keeps its starting taper.

## Rows of the chosen point

| Corner | Row | Value | Limit | Met |
|---|---|---|---|---|
| typ | delay | 0.9973 | at most 1 | yes |
| typ | slew | 0.9412 | at most 1 | yes |
| typ | capacitance | 0.9358 | at most 1 | yes |
| typ | energy | 0.9941 | below 1 | yes |
| typ | clock | 0.0136 | at most 0.05 | yes |
| slow | delay | 0.9981 | at most 1 | yes |
| slow | slew | 0.9425 | at most 1 | yes |
| slow | capacitance | 0.9363 | at most 1 | yes |
| slow | clock | 0.0049 | at most 0.05 | yes |

Both cells drive 187.2 fF, and every figure is compared as it is. The energy row is stated at typ only.

## Sweep

![Energy per transition against delay at typ](agstix_clkbuf_8.svg)

Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.

| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy saved | Note |
|---|---|---|---|---|---|---|
| 1.20 | 2 | 930 | 136.5 | 181.82 | -3.42% | capacitance and clock unmet at the least size that is fast enough |
| 1.20 | 2.5 | 930 | 142.8 | 179.10 | -1.87% | capacitance and clock unmet at the least size that is fast enough |
| 1.20 | 3 | 940 | 147.5 | 177.72 | -1.09% | capacitance unmet at the least size that is fast enough |
| 1.20 | 3.5 | 1000 | 149.1 | 179.30 | -1.98% |  |
| 1.20 | 4 | 1090 | 149.7 | 181.40 | -3.18% |  |
| 1.20 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.20 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 2 | 790 | 139.8 | 178.38 | -1.46% | capacitance and clock unmet at the least size that is fast enough |
| 1.40 | 2.5 | 800 | 145.4 | 176.33 | -0.30% | capacitance unmet at the least size that is fast enough |
| 1.40 | 3 | 820 | 149.3 | 175.57 | +0.14% |  |
| 1.40 | 3.5 | 900 | 149.2 | 178.19 | -1.35% |  |
| 1.40 | 4 | 1000 | 149.3 | 181.04 | -2.98% |  |
| 1.40 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.40 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 2 | 690 | 142.3 | 176.04 | -0.13% | capacitance unmet at the least size that is fast enough |
| 1.60 | 2.5 | 700 | 148.1 | 174.16 | +0.94% | capacitance unmet at the least size that is fast enough |
| 1.60 | 3 | 750 | 149.4 | 174.85 | +0.55% | chosen |
| 1.60 | 3.5 | 850 | 148.5 | 178.65 | -1.61% |  |
| 1.60 | 4 | 930 | 149.4 | 180.97 | -2.94% |  |
| 1.60 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.60 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 2 | 620 | 144.1 | 174.57 | +0.70% | capacitance unmet at the least size that is fast enough |
| 1.80 | 2.5 | 670 | 145.7 | 174.87 | +0.53% | capacitance unmet at the least size that is fast enough |
| 1.80 | 3 | 750 | 146.8 | 177.79 | -1.13% |  |
| 1.80 | 3.5 | 810 | 148.2 | 179.33 | -2.00% |  |
| 1.80 | 4 | 920 | 148.6 | 183.86 | -4.58% |  |
| 1.80 | 5 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 1.80 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.00 | 2 | 610 | 143.6 | 176.13 | -0.18% | capacitance and clock unmet at the least size that is fast enough |
| 2.00 | 2.5 | 670 | 145.9 | 177.62 | -1.03% | capacitance and clock unmet at the least size that is fast enough |
| 2.00 | 3 | 730 | 146.5 | 179.14 | -1.89% | capacitance unmet at the least size that is fast enough |
| 2.00 | 3.5 | 810 | 147.9 | 182.31 | -3.70% |  |
| 2.00 | 4 | 890 | 148.2 | 184.98 | -5.22% |  |
| 2.00 | 5 | 1130 | 149.5 | 195.34 | -11.11% |  |
| 2.00 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.20 | 2 | 620 | 143.4 | 180.10 | -2.44% | capacitance and clock unmet at the least size that is fast enough |
| 2.20 | 2.5 | 660 | 145.2 | 179.29 | -1.98% | capacitance and clock unmet at the least size that is fast enough |
| 2.20 | 3 | 730 | 146.4 | 181.93 | -3.48% | capacitance and clock unmet at the least size that is fast enough |
| 2.20 | 3.5 | 790 | 147.7 | 183.65 | -4.46% | capacitance unmet at the least size that is fast enough |
| 2.20 | 4 | 880 | 148.0 | 187.67 | -6.74% |  |
| 2.20 | 5 | 1080 | 149.4 | 196.05 | -11.51% |  |
| 2.20 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.40 | 2 | 620 | 142.4 | 182.20 | -3.64% | capacitance and clock unmet at the least size that is fast enough |
| 2.40 | 2.5 | 670 | 145.0 | 183.16 | -4.18% | capacitance and clock unmet at the least size that is fast enough |
| 2.40 | 3 | 720 | 145.8 | 183.56 | -4.41% | capacitance and clock unmet at the least size that is fast enough |
| 2.40 | 3.5 | 800 | 146.5 | 187.06 | -6.40% | capacitance and clock unmet at the least size that is fast enough |
| 2.40 | 4 | 860 | 147.9 | 189.03 | -7.52% | capacitance unmet at the least size that is fast enough |
| 2.40 | 5 | 1110 | 148.0 | 201.09 | -14.38% | capacitance unmet at the least size that is fast enough |
| 2.40 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |
| 2.60 | 2 | 630 | 141.2 | 185.62 | -5.58% | capacitance and clock unmet at the least size that is fast enough |
| 2.60 | 2.5 | 660 | 144.8 | 184.77 | -5.10% | capacitance and clock unmet at the least size that is fast enough |
| 2.60 | 3 | 730 | 145.5 | 187.62 | -6.72% | capacitance and clock unmet at the least size that is fast enough |
| 2.60 | 3.5 | 780 | 146.8 | 188.29 | -7.10% | capacitance unmet at the least size that is fast enough |
| 2.60 | 4 | 860 | 147.5 | 192.15 | -9.29% | capacitance unmet at the least size that is fast enough |
| 2.60 | 5 | 1130 | 147.8 | 205.59 | -16.94% | capacitance unmet at the least size that is fast enough |
| 2.60 | 6 | | | | | too slow up to 1140 nm of NMOS per unit of drive |

## Estimate and extraction

The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's extraction of the inverters and buffers at starting sizes (31 cells drawn and extracted by `make study` at commit 827016fcd9ba). At the chosen point before any step up, estimate and extraction compare as follows at typ.

| Figure | Estimate | Extracted |
|---|---|---|
| Delay rise / fall (ps) | 149.4 / 147.4 | 149.4 / 147.4 |
| Input capacitance (fF) | 8.68 | 8.59 |
| Energy per transition (fJ) | 174.85 | 174.77 |
