# Schematic 8/9 with wiring on every net, beside the kit-cell 8/9 (the issue "The swallow path")

Written by `python -m psg.swallow_report` (`make characterize`); every figure is read from a simulation. Made at commit c38fa48 by `python -m psg.swallow_report --corners tt,ss,ff --jobs 3` from 92 source files (their digests: `made_by` in reports/swallow.json).

Wiring conditions: **standard** +20 fF/net, +40 fF on CLK/CLKB (every net that drives a gate; supplies, VBN and MODE excepted), **legacy** +0 fF/net, +0 fF on CLK/CLKB (the earlier schematic condition: only the 5 fF load on FOUT/FOUTB). Clock: differential sine around clock_in.vcm, the amplitude per side as listed. Pass = exactly 8 then 9 Clk periods per Fout period over 10 periods each after 3 settling periods, d (hold path enabled) in [T, 1.5T) and |L-LB| >= 0.1 V through every hold. fmax = highest point of the grid [0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0] GHz with every lower point passing.

Designs: **sq** the tracking swallow path (params/swallow.yaml: squared clock, select straight out of one flip-flop on the same clock as the selective latch, CMOS select drivers); **dmp8_9** today's laid-out 8/9 (params/leaves.yaml, params/dmp8_9.yaml).

## Maximum input frequency

Hold start: from L's last crossing to the start of each counted hold; release margin: T/2 minus (hold start + d - T), how far before L's next crossing the hold ends. Both are the tracking design's criteria; today's design (dmp8_9) holds through NAND-pair selects with d up to 1.5 T, and its margins are listed for comparison only. Supply: the larger of the two modes' mean VDD current at fmax; power = that × VDD.

| design | wiring | corner | V/side | fmax (GHz) | first fail | supply at fmax (mA) | power (mW) | hold start after L's crossing (ps) | its margin to T/2 (ps) | release margin (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| dmp8_9 | legacy | ff | 0.3 | **none** | 0.5 | - | - | - | - | - |
| dmp8_9 | legacy | ff | 0.4 | **none** | 0.5 | - | - | - | - | - |
| dmp8_9 | legacy | ss | 0.3 | **1.5** | 2 | 0.704 | 0.76 | 154.1 | 179.2 | 43.6 |
| dmp8_9 | legacy | ss | 0.4 | **3** | 4 | 0.779 | 0.842 | 109.4 | 57.2 | -107 |
| dmp8_9 | legacy | tt | 0.3 | **none** | 0.5 | - | - | - | - | - |
| dmp8_9 | legacy | tt | 0.4 | **none** | 0.5 | - | - | - | - | - |
| dmp8_9 | standard | ff | 0.3 | **0.5** | 0.75 | 1.683 | 2.222 | 448.6 | 551.4 | 358.3 |
| dmp8_9 | standard | ff | 0.4 | **1.5** | 2 | 1.954 | 2.579 | 170.9 | 162.5 | -22.1 |
| dmp8_9 | standard | ss | 0.3 | **0.75** | 1 | 0.739 | 0.798 | 397.9 | 268.7 | -231 |
| dmp8_9 | standard | ss | 0.4 | **1** | 1.5 | 0.795 | 0.858 | 253.4 | 246.6 | -221.5 |
| dmp8_9 | standard | tt | 0.3 | **1** | 1.5 | 1.171 | 1.405 | 135.4 | 364.6 | 94.3 |
| dmp8_9 | standard | tt | 0.4 | **1.5** | 2 | 1.308 | 1.57 | 255.3 | 78.1 | -204.1 |
| sq | legacy | ff | 0.3 | **6** | - | 19.912 | 26.283 | 21 | 62.3 | 51.3 |
| sq | legacy | ff | 0.4 | **6** | - | 20.12 | 26.558 | 21.4 | 61.9 | 50.8 |
| sq | legacy | ss | 0.3 | **3** | 4 | 6.862 | 7.411 | 51.4 | 115.2 | 88.4 |
| sq | legacy | ss | 0.4 | **3** | 4 | 7.023 | 7.584 | 53.7 | 113 | 86.3 |
| sq | legacy | tt | 0.3 | **5** | 6 | 12.204 | 14.644 | 37.6 | 62.4 | 42.8 |
| sq | legacy | tt | 0.4 | **5** | 6 | 12.503 | 15.004 | 39.3 | 60.7 | 41.5 |
| sq | standard | ff | 0.3 | **5** | 6 | 20.207 | 26.674 | 23.1 | 76.9 | 62.5 |
| sq | standard | ff | 0.4 | **5** | 6 | 20.545 | 27.119 | 24.4 | 75.6 | 61.4 |
| sq | standard | ss | 0.3 | **2** | 3 | 6.611 | 7.14 | 49.1 | 200.9 | 171.6 |
| sq | standard | ss | 0.4 | **2** | 3 | 6.79 | 7.333 | 54.9 | 195.1 | 165.2 |
| sq | standard | tt | 0.3 | **4** | 5 | 12.074 | 14.488 | 42 | 83 | 56.7 |
| sq | standard | tt | 0.4 | **4** | 5 | 12.604 | 15.125 | 45.2 | 79.8 | 54.1 |

Must pass (the issue "The swallow path", sq, standard wiring, both amplitudes): tt 4 GHz, ss 2 GHz, ff 4 GHz; measured (lowest over the amplitudes): ff 5 GHz, ss 2 GHz, tt 4 GHz

## Beside the kit-cell 8/9 (psg.verify.kitref, params/kitref.yaml)

The kit's standard cells (sg13g2_dfrbp ×4, NAND2, NOR2) as a synchronous ÷4/5 and a ÷2, each cell Magic-extracted (C only), +10 fF per net between cells, clocked by an ideal rail-to-rail sine (it needs an input converter from a VCO's small sine, not included); its fmax is bisected to 2 %. Ours: schematic with +20 fF on every net, from a 0.3-0.4 V sine, receiver included, grid fmax.

| corner | sq fmax (GHz) | kit-cell fmax (GHz) | ratio | sq power (mW) | kit-cell power (mW) |
|---|---|---|---|---|---|
| tt | 4.0 | 1.9375 | 2.065 | 15.125 | 0.35 |
| ss | 2.0 | 1.1875 | 1.684 | 7.333 | 0.171 |
| ff | 5.0 | 3 | 1.667 | 27.119 | 0.674 |

Kit-cell area 241.315 µm² (sum of the cells' LEF SIZE).

## Every point of the tracking swallow path (standard wiring)

| corner | V/side | f (GHz) | mode low | mode high | d / T | hold start (ps) | T/2 (ps) | release margin (ps) | supply (mA) | pass |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 0.4 | 0.5 | [8] ×13 | [9] ×13 | 1.003–1.004 | 15–15 | 1000 | 976.8 | 12.15 | yes |
| ff | 0.4 | 0.75 | [8] ×13 | [9] ×13 | 1.005–1.006 | 18–18 | 667 | 641.4 | 12.67 | yes |
| ff | 0.4 | 1 | [8] ×13 | [9] ×13 | 1.008–1.008 | 19–19 | 500 | 472.8 | 13.20 | yes |
| ff | 0.4 | 1.5 | [8] ×13 | [9] ×13 | 1.013–1.013 | 20–20 | 333 | 304.9 | 14.31 | yes |
| ff | 0.4 | 2 | [8] ×13 | [9] ×13 | 1.017–1.017 | 20–20 | 250 | 221.3 | 15.38 | yes |
| ff | 0.4 | 3 | [8] ×12 | [9] ×13 | 1.029–1.029 | 20–20 | 167 | 136.8 | 17.31 | yes |
| ff | 0.4 | 4 | [8] ×13 | [9] ×13 | 1.047–1.048 | 22–22 | 125 | 91.4 | 19.15 | yes |
| ff | 0.4 | 5 | [8] ×12 | [9] ×13 | 1.071–1.071 | 24–24 | 100 | 61.4 | 20.54 | yes |
| ff | 0.4 | 6 | [8] ×11 | [8, 10, 11, 14] ×12 | 1.063–2.094 | 26–38 | 83 | -136.8 | 21.39 | NO |
| ff | 0.3 | 0.5 | [8] ×13 | [9] ×13 | 1.003–1.004 | 14–14 | 1000 | 978.5 | 12.19 | yes |
| ff | 0.3 | 0.75 | [8] ×13 | [9] ×13 | 1.005–1.006 | 17–17 | 667 | 642.1 | 12.71 | yes |
| ff | 0.3 | 1 | [8] ×13 | [9] ×13 | 1.008–1.008 | 18–19 | 500 | 473.8 | 13.23 | yes |
| ff | 0.3 | 1.5 | [8] ×13 | [9] ×13 | 1.013–1.013 | 19–19 | 333 | 305.3 | 14.34 | yes |
| ff | 0.3 | 2 | [8] ×13 | [9] ×13 | 1.017–1.017 | 20–20 | 250 | 221.5 | 15.40 | yes |
| ff | 0.3 | 3 | [8] ×12 | [9] ×13 | 1.029–1.029 | 20–20 | 167 | 137.0 | 17.30 | yes |
| ff | 0.3 | 4 | [8] ×12 | [9] ×13 | 1.047–1.048 | 21–21 | 125 | 92.1 | 18.99 | yes |
| ff | 0.3 | 5 | [8] ×12 | [9] ×13 | 1.072–1.072 | 23–23 | 100 | 62.5 | 20.21 | yes |
| ff | 0.3 | 6 | [8] ×11 | [7, 8, 10, 11, 12, 16] ×11 | 1.067–2.098 | 28–37 | 83 | -136.4 | 20.86 | NO |
| ss | 0.4 | 0.5 | [8] ×13 | [9] ×13 | 1.008–1.009 | 47–48 | 1000 | 934.7 | 4.68 | yes |
| ss | 0.4 | 0.75 | [8] ×13 | [9] ×13 | 1.014–1.015 | 49–49 | 667 | 598.6 | 5.09 | yes |
| ss | 0.4 | 1 | [8] ×13 | [9] ×13 | 1.019–1.019 | 49–49 | 500 | 431.3 | 5.48 | yes |
| ss | 0.4 | 1.5 | [8] ×13 | [9] ×13 | 1.035–1.035 | 50–50 | 333 | 259.8 | 6.15 | yes |
| ss | 0.4 | 2 | [8] ×13 | [9] ×13 | 1.060–1.060 | 55–55 | 250 | 165.2 | 6.79 | yes |
| ss | 0.4 | 3 | [8] ×10 | [8, 18] ×8 | 2.084–2.184 | 106–107 | 167 | -334.9 | 6.99 | NO |
| ss | 0.3 | 0.5 | [8] ×13 | [9] ×13 | 1.008–1.009 | 46–47 | 1000 | 935.7 | 4.68 | yes |
| ss | 0.3 | 0.75 | [8] ×13 | [9] ×13 | 1.014–1.015 | 48–48 | 667 | 598.8 | 5.09 | yes |
| ss | 0.3 | 1 | [8] ×13 | [9] ×13 | 1.019–1.019 | 48–48 | 500 | 432.5 | 5.47 | yes |
| ss | 0.3 | 1.5 | [8] ×13 | [9] ×13 | 1.035–1.035 | 49–49 | 333 | 261.1 | 6.11 | yes |
| ss | 0.3 | 2 | [8] ×13 | [9] ×13 | 1.058–1.059 | 49–49 | 250 | 171.6 | 6.61 | yes |
| ss | 0.3 | 3 | [8, 9] ×9 | [8, 9] ×14 | 0.038–0.846 | 6–166 | 167 | 65.7 | 4.69 | NO |
| tt | 0.4 | 0.5 | [8] ×13 | [9] ×13 | 1.005–1.005 | 29–30 | 1000 | 960.5 | 7.49 | yes |
| tt | 0.4 | 0.75 | [8] ×13 | [9] ×13 | 1.008–1.009 | 31–31 | 667 | 623.8 | 7.95 | yes |
| tt | 0.4 | 1 | [8] ×13 | [9] ×13 | 1.012–1.013 | 31–32 | 500 | 456.3 | 8.45 | yes |
| tt | 0.4 | 1.5 | [8] ×13 | [9] ×13 | 1.018–1.019 | 32–32 | 333 | 288.7 | 9.35 | yes |
| tt | 0.4 | 2 | [8] ×13 | [9] ×13 | 1.027–1.028 | 32–32 | 250 | 204.0 | 10.16 | yes |
| tt | 0.4 | 3 | [8] ×12 | [9] ×13 | 1.060–1.060 | 36–36 | 167 | 111.3 | 11.70 | yes |
| tt | 0.4 | 4 | [8] ×11 | [9] ×13 | 1.103–1.103 | 45–45 | 125 | 54.1 | 12.60 | yes |
| tt | 0.4 | 5 | [8] ×9 | [8, 9, 12, 14, 17] ×10 | 1.063–2.589 | 49–84 | 100 | -301.7 | 12.34 | NO |
| tt | 0.3 | 0.5 | [8] ×13 | [9] ×13 | 1.005–1.005 | 28–28 | 1000 | 961.3 | 7.50 | yes |
| tt | 0.3 | 0.75 | [8] ×13 | [9] ×13 | 1.008–1.009 | 30–31 | 667 | 624.6 | 7.95 | yes |
| tt | 0.3 | 1 | [8] ×13 | [9] ×13 | 1.012–1.012 | 31–31 | 500 | 456.8 | 8.45 | yes |
| tt | 0.3 | 1.5 | [8] ×13 | [9] ×13 | 1.019–1.019 | 31–31 | 333 | 289.3 | 9.34 | yes |
| tt | 0.3 | 2 | [8] ×13 | [9] ×13 | 1.028–1.028 | 31–31 | 250 | 205.0 | 10.14 | yes |
| tt | 0.3 | 3 | [8] ×12 | [9] ×13 | 1.060–1.061 | 32–32 | 167 | 114.0 | 11.46 | yes |
| tt | 0.3 | 4 | [8] ×11 | [9] ×13 | 1.106–1.106 | 42–42 | 125 | 56.7 | 12.07 | yes |
| tt | 0.3 | 5 | [] ×0 | [] ×0 | no hold | - | 100 | - | 9.17 | NO |
