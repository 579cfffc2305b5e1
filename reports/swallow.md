# Schematic 8/9 with wiring on every net, beside the kit-cell 8/9 (issue 18)

Written by `python -m psg.swallow_report` (`make characterize`); every figure is read from a simulation. Parameter digest `0a5b820005bdac0d` (params/swallow.yaml, params/leaves.yaml, params/dmp8_9.yaml, params/corners.yaml, params/kitref.yaml).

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
| sq | legacy | ff | 0.3 | **6** | - | 20.013 | 26.417 | 20.8 | 62.6 | 51.3 |
| sq | legacy | ff | 0.4 | **6** | - | 20.21 | 26.677 | 21.2 | 62.1 | 51 |
| sq | legacy | ss | 0.3 | **3** | 4 | 6.931 | 7.486 | 50 | 116.7 | 89.5 |
| sq | legacy | ss | 0.4 | **3** | 4 | 7.081 | 7.648 | 52.5 | 114.2 | 87.2 |
| sq | legacy | tt | 0.3 | **5** | 6 | 12.319 | 14.783 | 37.6 | 62.4 | 43.9 |
| sq | legacy | tt | 0.4 | **5** | 6 | 12.602 | 15.122 | 39.5 | 60.5 | 42.4 |
| sq | standard | ff | 0.3 | **5** | 6 | 20.274 | 26.761 | 22.6 | 77.4 | 62.8 |
| sq | standard | ff | 0.4 | **5** | 6 | 20.613 | 27.209 | 24.2 | 75.8 | 61.4 |
| sq | standard | ss | 0.3 | **2** | 3 | 6.653 | 7.185 | 47.9 | 202.1 | 172 |
| sq | standard | ss | 0.4 | **2** | 3 | 6.826 | 7.372 | 53.8 | 196.2 | 165.9 |
| sq | standard | tt | 0.3 | **4** | 5 | 12.084 | 14.501 | 39.6 | 85.4 | 60 |
| sq | standard | tt | 0.4 | **4** | 5 | 12.712 | 15.255 | 44.8 | 80.2 | 55.4 |

Must pass (issue 18, sq, standard wiring, both amplitudes): tt 4 GHz, ss 2 GHz, ff 4 GHz; measured (lowest over the amplitudes): ff 5 GHz, ss 2 GHz, tt 4 GHz

## Beside the kit-cell 8/9 (psg.verify.kitref, params/kitref.yaml)

The kit's standard cells (sg13g2_dfrbp ×4, NAND2, NOR2) as a synchronous ÷4/5 and a ÷2, each cell Magic-extracted (C only), +10 fF per net between cells, clocked by an ideal rail-to-rail sine (it needs an input converter from a VCO's small sine, not included); its fmax is bisected to 2 %. Ours: schematic with +20 fF on every net, from a 0.3-0.4 V sine, receiver included, grid fmax.

| corner | sq fmax (GHz) | kit-cell fmax (GHz) | ratio | sq power (mW) | kit-cell power (mW) |
|---|---|---|---|---|---|
| tt | 4.0 | 1.9167 | 2.087 | 15.255 | 0.347 |
| ss | 2.0 | 1.1945 | 1.674 | 7.372 | 0.172 |
| ff | 5.0 | 3 | 1.667 | 27.209 | 0.674 |

Kit-cell area 241.315 µm² (sum of the cells' LEF SIZE).

## Every point of the tracking swallow path (standard wiring)

| corner | V/side | f (GHz) | mode low | mode high | d / T | hold start (ps) | T/2 (ps) | release margin (ps) | supply (mA) | pass |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 0.4 | 0.5 | [8] ×13 | [9] ×13 | 1.003–1.003 | 15–15 | 1000 | 978.0 | 12.16 | yes |
| ff | 0.4 | 0.75 | [8] ×13 | [9] ×13 | 1.005–1.006 | 18–18 | 667 | 641.3 | 12.69 | yes |
| ff | 0.4 | 1 | [8] ×13 | [9] ×13 | 1.008–1.008 | 19–19 | 500 | 473.2 | 13.21 | yes |
| ff | 0.4 | 1.5 | [8] ×13 | [9] ×13 | 1.013–1.013 | 20–20 | 333 | 305.0 | 14.33 | yes |
| ff | 0.4 | 2 | [8] ×13 | [9] ×13 | 1.017–1.017 | 20–20 | 250 | 221.7 | 15.39 | yes |
| ff | 0.4 | 3 | [8] ×12 | [9] ×13 | 1.028–1.028 | 20–20 | 167 | 137.2 | 17.35 | yes |
| ff | 0.4 | 4 | [8] ×12 | [9] ×13 | 1.048–1.048 | 21–21 | 125 | 91.8 | 19.26 | yes |
| ff | 0.4 | 5 | [8] ×12 | [9] ×13 | 1.072–1.072 | 24–24 | 100 | 61.4 | 20.61 | yes |
| ff | 0.4 | 6 | [8] ×12 | [7, 8, 14, 15, 22] ×8 | 1.093–1.099 | 29–29 | 83 | 38.1 | 21.26 | NO |
| ff | 0.3 | 0.5 | [8] ×13 | [9] ×13 | 1.003–1.004 | 14–14 | 1000 | 978.3 | 12.20 | yes |
| ff | 0.3 | 0.75 | [8] ×13 | [9] ×13 | 1.005–1.005 | 17–17 | 667 | 642.3 | 12.72 | yes |
| ff | 0.3 | 1 | [8] ×13 | [9] ×13 | 1.008–1.008 | 18–18 | 500 | 473.9 | 13.25 | yes |
| ff | 0.3 | 1.5 | [8] ×13 | [9] ×13 | 1.012–1.013 | 19–20 | 333 | 305.3 | 14.36 | yes |
| ff | 0.3 | 2 | [8] ×13 | [9] ×13 | 1.017–1.017 | 20–20 | 250 | 221.8 | 15.41 | yes |
| ff | 0.3 | 3 | [8] ×12 | [9] ×13 | 1.028–1.029 | 20–20 | 167 | 137.4 | 17.34 | yes |
| ff | 0.3 | 4 | [8] ×12 | [9] ×13 | 1.048–1.048 | 21–21 | 125 | 92.4 | 19.10 | yes |
| ff | 0.3 | 5 | [8] ×12 | [9] ×13 | 1.073–1.073 | 23–23 | 100 | 62.8 | 20.27 | yes |
| ff | 0.3 | 6 | [8] ×11 | [7, 8, 14] ×10 | 1.101–1.102 | 27–28 | 83 | 39.0 | 20.83 | NO |
| ss | 0.4 | 0.5 | [8] ×13 | [9] ×13 | 1.008–1.009 | 47–47 | 1000 | 935.8 | 4.68 | yes |
| ss | 0.4 | 0.75 | [8] ×13 | [9] ×13 | 1.013–1.014 | 48–48 | 667 | 600.3 | 5.11 | yes |
| ss | 0.4 | 1 | [8] ×13 | [9] ×13 | 1.018–1.019 | 48–48 | 500 | 432.7 | 5.49 | yes |
| ss | 0.4 | 1.5 | [8] ×13 | [9] ×13 | 1.034–1.034 | 49–49 | 333 | 261.4 | 6.22 | yes |
| ss | 0.4 | 2 | [8] ×13 | [9] ×13 | 1.060–1.061 | 53–54 | 250 | 165.9 | 6.83 | yes |
| ss | 0.4 | 3 | [8] ×11 | [8, 12] ×12 | 1.123–1.123 | 92–92 | 167 | 34.1 | 7.23 | NO |
| ss | 0.3 | 0.5 | [8] ×13 | [9] ×13 | 1.009–1.009 | 45–45 | 1000 | 937.6 | 4.68 | yes |
| ss | 0.3 | 0.75 | [8] ×13 | [9] ×13 | 1.014–1.014 | 48–48 | 667 | 600.2 | 5.11 | yes |
| ss | 0.3 | 1 | [8] ×13 | [9] ×13 | 1.019–1.019 | 48–48 | 500 | 433.8 | 5.49 | yes |
| ss | 0.3 | 1.5 | [8] ×13 | [9] ×13 | 1.034–1.034 | 48–48 | 333 | 262.5 | 6.18 | yes |
| ss | 0.3 | 2 | [8] ×12 | [9] ×13 | 1.060–1.060 | 47–48 | 250 | 172.0 | 6.65 | yes |
| ss | 0.3 | 3 | [8] ×9 | [8, 12] ×12 | 2.214–2.216 | 113–114 | 167 | -352.1 | 6.44 | NO |
| tt | 0.4 | 0.5 | [8] ×13 | [9] ×13 | 1.005–1.005 | 29–29 | 1000 | 960.7 | 7.50 | yes |
| tt | 0.4 | 0.75 | [8] ×13 | [9] ×13 | 1.009–1.009 | 30–31 | 667 | 624.1 | 7.96 | yes |
| tt | 0.4 | 1 | [8] ×13 | [9] ×13 | 1.012–1.012 | 31–31 | 500 | 456.4 | 8.46 | yes |
| tt | 0.4 | 1.5 | [8] ×13 | [9] ×13 | 1.019–1.019 | 31–31 | 333 | 289.6 | 9.39 | yes |
| tt | 0.4 | 2 | [8] ×13 | [9] ×13 | 1.027–1.027 | 31–32 | 250 | 204.7 | 10.19 | yes |
| tt | 0.4 | 3 | [8] ×12 | [9] ×13 | 1.060–1.060 | 35–35 | 167 | 111.6 | 11.75 | yes |
| tt | 0.4 | 4 | [8] ×11 | [9] ×13 | 1.099–1.100 | 44–45 | 125 | 55.4 | 12.71 | yes |
| tt | 0.4 | 5 | [8] ×9 | [8, 16] ×10 | 1.193–1.244 | 51–56 | 100 | -0.1 | 12.18 | NO |
| tt | 0.3 | 0.5 | [8] ×13 | [9] ×13 | 1.005–1.005 | 28–28 | 1000 | 961.1 | 7.50 | yes |
| tt | 0.3 | 0.75 | [8] ×13 | [9] ×13 | 1.008–1.009 | 30–30 | 667 | 624.6 | 7.96 | yes |
| tt | 0.3 | 1 | [8] ×13 | [9] ×13 | 1.012–1.012 | 31–31 | 500 | 457.4 | 8.47 | yes |
| tt | 0.3 | 1.5 | [8] ×13 | [9] ×13 | 1.019–1.019 | 31–31 | 333 | 289.7 | 9.39 | yes |
| tt | 0.3 | 2 | [8] ×13 | [9] ×13 | 1.027–1.027 | 31–31 | 250 | 205.6 | 10.17 | yes |
| tt | 0.3 | 3 | [8] ×12 | [9] ×13 | 1.062–1.062 | 32–32 | 167 | 114.2 | 11.52 | yes |
| tt | 0.3 | 4 | [8] ×11 | [9] ×13 | 1.101–1.102 | 40–40 | 125 | 60.0 | 12.08 | yes |
| tt | 0.3 | 5 | [9, 10] ×7 | [9, 10, 13, 15] ×9 | 1.525–2.624 | 2–94 | 100 | -313.8 | 10.30 | NO |
