# The input-rate pair on the CML template (the issue "The input-rate pair fast after extraction")

The selective latch and the full-speed ÷2 of the 8/9 ("Selective-latch dual-modulus prescaler",
../shared/seeds/, the selective latch that swallows one input cycle while its control is high and the
full-speed ÷2 at input rate), re-designed for the wiring a layout really gives and laid out on the
CML template (docs/template.md, "The CML template"). The tracking 8/9 of the issue "The new swallow path laid out compact" stopped at tt 1.75 /
ss 1.2 / ff 2.5 GHz after extraction because its input-rate nets carried 20–150 fF of wiring
(docs/swallow.md, "Layout"); this pair is the first step of its replacement (the 8/9 on it is the issue "The 8/9 on the CML template").

| what | where |
|---|---|
| sizes | `params/cml_pair.yaml` (typed once by `psg/circuits/cml_pair.py: load`) |
| schematics | `psg/circuits/cml_pair.py` (`psg_sel_latch_cml`, `psg_fs_latch_cml`, `psg_fs_div2_cml`) |
| template | `params/template_cml.yaml`, `psg/template.py: load_cml` |
| slices | `psg/cells/sel_latch_cml.py`, `psg/cells/fs_div2_cml.py`, `psg/cells/cml_fill.py`; placement `params/layout.yaml`; drawn by `psg/slicegen.py` |
| benches | `psg/verify/cml_pair.py`, `bench/cml_tran.sp.j2`, `bench/cml_op.sp.j2`; numbers `params/cml_bench.yaml` |
| figures | `make cml-pair` → `reports/cml_pair.md`; `make test` → `build/measured/cml_pair.json` (tests/test_cml_pair.py), read by params/targets.yaml |

## The circuit

Both cells are one latch: rppd loads from VDD to Q/QB, a track pair on D/DB over a switch to VSS, a
cross-coupled hold pair over another switch to VSS. Two levels, no tail and no bias: the switches'
gates are driven rail to rail (the selective latch's SEL/SELB, from CMOS drivers) or by L, whose low
level is well below an NMOS threshold, so each switch is either on or off and the stage's current is set
by the load and the devices, not by a bias.

- **Selective latch** `psg_sel_latch_cml` (K, KB, SEL, SELB → L, LB): the latch with D/DB = K/KB (the
  clock receiver's rail-to-rail outputs), its track switch on SELB and its hold switch on SEL. L follows K
  while SEL is low and holds while SEL is high. Pass pair, hold pair and both switches 6 µm (3 fingers of
  2 µm); loads rppd 0.5 × 1.6 µm (~950 Ω typ, measured in the schematic study). With K rail to rail the
  pass pair is fully switched and L swings from about 0.3 V to VDD (below).
- **Full-speed ÷2** `psg_fs_div2_cml` (CK, CKB = L, LB → Q, QB; M, MB): a master–slave pair of the same
  latch, master transparent while CK is high. Track and hold pairs 5 µm (2 fingers of 2.5 µm), switches
  4 µm, loads rppd 0.5 × 1.68 µm (the longest the template's resistor zone stands, ~1 kΩ). Its switches
  see L directly: L's high level (VDD) turns one fully on, its low level (0.29–0.41 V over corners) leaves
  the other nearly off.

Why these sizes (measured on the extracted cells unless said otherwise; every variant kit-DRC clean; scratch
variants of the change committed at ab83e73, not re-measured since):

| change | effect |
|---|---|
| ÷2 switches 7.5 µm (the schematic study of ../shared/TOOLCHAIN.md) | the toggle reached 9 GHz at ss with an ideal clock, but the pair stopped dividing at ss 3 GHz: 15 µm of switch gate on L slowed its edges to ~150 ps, and the ÷2 sat balanced |
| ÷2 switches 4 µm | the pair at ss to 3.375 GHz (SEL 0.25 T after K's rise) |
| selective latch 6/6/6/6 µm, rppd 1.6 µm (from 5/5/7.5/7.5, rppd 1.4) | L's low level 0.34 → 0.31 V at tt, 0.45 → 0.41 V at ss; 60 µA less |
| ÷2 loads 0.5 × 1.68 µm (from 1.4) | pair at ss from 4.25 to 5.5 GHz (SEL 0.35 T) |
| ÷2 hold pair 4 µm | pair at ss 3.375 GHz: kept at 5 µm |
| ÷2 track and hold pairs 4 µm (loads 0.5 × 1.4 µm) | pair at ss 1 GHz |
| ÷2 with 3 µm switches and 3 µm hold pairs, 1 kΩ loads | lost its state at ss 0.5 GHz |
| selective latch hold pair 0.5× and 0.75× the pass pair (schematic study, +12 fF per net) | L collapses at ss |

Start-up: the ÷2 is two mirrored halves; a simulator can hold its symmetric operating point
indefinitely (no noise), so the benches start it from a state (`start_state`: Q high, M low), released when
the transient starts. Without it the pair sat balanced at ss.

Swing, current, headroom: `reports/cml_pair.md` lists L's levels and the supply per corner, and the
operating point of every conducting device at tt. The devices switch in triode (vds − vdss < 0) except
the ÷2 pair device that carries the current at a static state, which is saturated: these are switch-mode
stages, not saturated CML; they need no bias and keep their function at 1.08 V.

## The layout

Devices stand in the template's 2.52 µm NMOS zone (a 6 µm device is 3 fingers, 1.83 µm long); each
rppd load stands in a slot of its own. The selective latch's devices are in the lower row, each half
holding one output's load, pass device and hold device (LN, TP, HP on LB on the left; their partners on L
on the right), so only the cross-coupled gates and the switch nodes cross the axis; the ÷2 has its master
in the lower row and its slave in the upper. Tracks are chosen by riser, bridge and side-by-side length
(`routing.track_choice: nearest`). Widths: selective latch 18.24 µm, ÷2 15.36 µm (138 and 116 µm²);
the tracking design's were 48.00 and 52.32 µm.

What the generator does not do yet: shared diffusion between devices (each device has its own Activ;
fingers of one device share theirs) and Metal1/Metal2 wiring between neighbouring devices without a
Metal3 track. Per net the devices' own source/drain straps are now the largest coupling (2–2.5 fF between
a drain and the source beside it across a gate).

## The benches (`psg/verify/cml_pair.py`, numbers in `params/cml_bench.yaml`)

- **Levels**: the extracted selective latch at DC with K high and SEL low: L's low and high level per
  corner, the clock levels of the toggle bench.
- **Toggle**: the extracted ÷2 clocked by an ideal differential trapezoid between those levels (25 ps
  10–90 % edges, 5 fF on each output); beside it the kit's `sg13g2_dfrbp_1`, Magic-extracted, as a toggle
  (Q_N to D) clocked by the same trapezoid rail to rail. Pass: every output period after 4 settling ones is
  exactly 2 clock periods (8 counted) and the output's differential swing reaches 0.3 V every cycle.
- **Pair**: K/KB an ideal rail-to-rail trapezoid (25 ps edges, the receiver's last inverter) into the
  extracted selective latch, L/LB with 10 fF each clocking the extracted ÷2. Tracking: SEL low, every
  output period 2 K periods. Swallowing: SEL high for exactly one K period every 8, rising 0.35 of a K
  period after a K rise; pass: exactly one output period of 3 K periods per SEL pulse, every other 2, and
  L − LB keeps its sign through each hold and stays ≥ 0.3 V over its second half (the first half may
  regenerate a capture made while L still moved).
- **fmax**: every grid point from 0.5 GHz up, in order, until the first failure, then bisection to
  0.125 GHz above the last passing grid point.
- **SEL window**: at each corner's Accept frequency of the pair, SEL's phase swept from 0.1 to 0.6 of a
  K period: the phases at which the pair swallows right. The 8/9's select path must put SEL's rise there.
- **Capacitance per net**: Magic's C-only netlist of the same layout (wire: to VDD/VSS; coupling: to other
  signal nets) and the device junctions on the net (PSP cjd/cjs at a static state), tt.

## Measured

Run: `make cml-pair` (`python -m psg.verify.cml_pair --jobs 2`) at commit a575f42, 532 s on a shared
machine; the whole table, every net and every conducting device in `reports/cml_pair.md`. `make test` measures
the same (tests/test_cml_pair.py) and the rows of params/targets.yaml read that.

| | tt | ss | ff | Accept (the issue "The input-rate pair fast after extraction") |
|---|---|---|---|---|
| ÷2 toggle, every point from 0.5 GHz (clock between L's levels) | **11.25 GHz** (1.17 mA) | **8.0 GHz** (0.82 mA) | **13.375 GHz** (1.66 mA) | 9.5 / 6 / 8 |
| kit `sg13g2_dfrbp_1`, extracted, same bench (rail to rail) | 2.375 GHz | 1.375 GHz | 3.75 GHz | |
| ÷2 / dfrbp_1 at tt | **4.74×** | | | ≥ 3× |
| pair, SEL low / SEL one period every 8 | **9.875 / 8.25 GHz** (1.97 mA at 8.25) | **7.5 / 5.5 GHz** (1.40 mA) | **10.0 / 10.0 GHz** (top of the grid; 2.64 mA) | 5 / 3 / 5 |
| least |L − LB| over the holds' second halves, up to the pair's fmax | 0.306 V | 0.302 V | 0.339 V | ≥ 0.3 V |
| SEL phases that swallow right at the Accept point | 0.2–0.55 T (5 GHz) | 0.2–0.5 T (3 GHz) | 0.2–0.6 T (5 GHz) | |
| L low / high (K high, DC) | 0.308 / 1.200 V | 0.408 / 1.080 V | 0.287 / 1.320 V | |
| selective latch supply (K high, DC) | 0.89 mA | 0.62 mA | 1.12 mA | |

Supply currents are the pair's or the ÷2's own at the named point (the benches' VDD source). Power at tt:
2.4 mW for the pair at 8.25 GHz; the kit-cell 8/9 spends 0.35 mW at its 1.92 GHz (`make characterize` at 1604059;
reports/swallow.md).

Capacitance per net (tt), wire + coupling, worst first: ÷2 Q 10.61, QB 10.08, MB 9.25, M 9.23, CKB 8.73,
CK 8.31 fF (junctions 2.6 fF on each output); selective latch L 7.37, LB 7.28 fF (junctions about 3 fF).
Every net is within the 12 fF budget (`params/cml_bench.yaml: net_budget_ff`). The tracking design's
selective latch and ÷2 (the tracking layout of the issue "The new swallow path laid out compact") had 20–71 fF on the same nets.

Sign-off: both slices kit DRC 0, kit LVS match, bias-track and pair-symmetry decks clean; kit DRC 0 on the
three abutment arrays (docs/template.md, "The CML template"). Widths: selective latch 18.24 µm
(138 µm²), ÷2 15.36 µm (116 µm²).

What ends each series (report.json of the run): swallowing, at tt 8.375 and ss 5.625 GHz the counts are
still right but |L − LB| dips below 0.3 V in a hold's second half (0.295 and 0.289 V); at ss 6 GHz the
count fails too. With SEL low, the ÷2's output stops locking to K at tt 10 GHz and ss 7.625 GHz. At ff
both series pass the grid's top point, 10 GHz.

## What this does not do yet

- Views: the CML slices have no LEF, Liberty, Verilog or datasheet (row `cml_pair_views`, open). Their
  Liberty must state CML levels: L swings from about 0.3 V to VDD, not rail to rail.
- The 8/9 on these cells (the issue "The 8/9 on the CML template", row `cml_8_9`, open): the window and select path must drive SEL/SELB
  rail to rail inside the SEL window above, and the chain after the ÷2 must take its 0.3 V–VDD outputs.
- Shared diffusion and local Metal1/Metal2 wiring in the generator (above).
- A CML slice ties VSS only; the slices of `params/template.yaml` beside it still need their taps.
- The pair bench drives K from an ideal source with the receiver's edge time, not from the extracted
  receiver.
