# The 8/9 prescaler packaged for the shuttle (issue 14)

`make package` (`python -m psg.package`, parameters `params/package.yaml`) writes
`build/package/psg_pkg8_9/`: the merged GDS, the package netlist, the kit's DRC and LVS runs, the
Magic extraction of the core, the ngspice count on it, `report.md`/`report.json` and a PNG; for the
default parameter file it also writes `reports/package.md` and `reports/package.png`. Nothing
generated is committed. Every figure below is from those runs on this machine (8 cores shared with
other sessions, load 4–27 during the runs): the runs up to e440db5 (committed at aeb25fd and 1a2dcd2,
2026-12-16) unless another is named, not re-measured since. The committed verdicts are `make package`'s run of
d402531 (`make package JOBS=1`, 663 s; reports/package.json, reports/package.md), which `make test` requires
current; its times and supply currents differ from the tables here, its verdicts do not.

![package](../reports/package.png)

## What the package holds
| part | what | from |
|---|---|---|
| the prescaler | `psg_dmp8_9`: the 8/9 row (216 × 7.56 µm) with its bias mirror slice (reference current into VBN) and its CML-to-CMOS output stage (`CF`, FOUT at CMOS levels) | built by `psg.prescaler` (layout only, 2 s) into `build/package/<name>/block/` on every run, so a stale `build/psg_dmp8_9/` is never packaged |
| the pads | 9 kit `sg13g2_io` cells, 4 `sg13g2_Corner`, fillers | read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds` at run time and instanced under their own names; nothing of the kit is in the repository |
| bondpads | the kit's `bondpad` PCell (SG13_dev, square, 70 µm) outside each pad | drawn by the kit's PCell code at run time |
| the core cell `psg_pkg8_9_core` | the block, its supply bars and trunks, the bias and signal routes | `psg/package.py` |

Size: the pad ring is 640 µm square (corners 180 µm, pads 80 × 180 µm), the core area inside it
280 µm square; with the bondpads the layout is 800 × 800 µm; `ring.bondpad.margin` (10 µm) is kept to
the die edge. No seal ring is drawn (the shuttle's frame brings it; `Pad.d` to a seal ring is then
the shuttle's check).

## Pads: which and why
| pin | side | kit cell | block net (core pin) | why this cell |
|---|---|---|---|---|
| PCLK, PCLKB | west | `sg13g2_IOPadAnalog` | CLK, CLKB (`padres`) | the clock must reach the block as an analog signal: a sine of 0.4 V per side at 0.55 V common mode, 0.5–1.4 GHz. `sg13g2_IOPadIn` is a digital input: its `LevelDown` squares the pad through a thick-oxide inverter (L 0.45 µm) to CMOS levels at `p2c`, and the kit characterises it for 100 MHz (`libs.ref/sg13g2_io/doc/InputPerformance.html`: "verify if 100MHz input frequency can be reached", 200 MHz shown at slow-room); it would also replace the common mode that sets the tail-less clock latches' current by a 0/1.2 V swing. `padres` rather than `pad`: the clock pairs' thin gates get the kit's secondary protection (587 Ω rppd and the two clamp diodes); measured cost at the core: 0.384 V per side at tt 0.75 GHz for 0.4 V at the source |
| PIREF | east | `sg13g2_IOPadAnalog` | VBN (`padres`) | the bias reference is a current (20 µA) into the mirror's diode: only an analog pad passes it; through `padres` it drops 12 mV |
| PFOUT | east | `sg13g2_IOPadOut16mA` | FOUT (`c2p`) | Fout is at most 174 MHz (1.39 GHz / 8, the tt maximum); into 10 pF of board and probe at 3.3 V a 4 mA driver makes edges of about C·V/I = 8 ns, longer than the 5.7 ns period; 16 mA gives about 2 ns; 30 mA only adds switching current on IOVDD/IOVSS (estimates from the drive ratings, not simulated: the driver is past the simulated path) |
| PMODE | north | `sg13g2_IOPadIn` | MODE (`p2c`) | a static CMOS control: the digital input is what it is for |
| VDD, VSS | north, west | `sg13g2_IOPadVdd`, `sg13g2_IOPadVss` | VDD, VSS | core supply |
| IOVDD, IOVSS | north, south | `sg13g2_IOPadIOVdd`, `sg13g2_IOPadIOVss` | IOVDD, IOVSS | the pads' own supply (drivers, level shifters, clamps) |

FOUTB (the block's complementary CMOS output, one inverter before FOUT) has no pad; the parameter
file says so with the reason, and a block port that is neither padded nor listed stops the build (the
other session's replica-bias reference, when it comes, needs one line). The clock pads sit next to
the VSS pad (a ground beside the differential pair for a G-S-S probe); the bias and Fout pads face
the row's right end, where the bias mirror and `CF` are.

## Supplies
Core **1.2 V** (VDD/VSS: the block), IO **3.3 V** (IOVDD/IOVSS: the pads), as the kit's IO Liberty
corner `typ_1p2V_3p3V_25C` (slow `slow_1p08V_3p0V_125C`: the ss simulation runs IOVDD at 3.0 V). The
block reaches the ring's rails at both ends of its row: a 1 µm Metal1 bar joins the row's two VSS
rails (they are otherwise joined only through the taps' substrate ties), the VDD rail and the bar go
up to the layer of the ring's innermost band of their rail, read from the kit LEF (vdd on Metal3,
vss on Metal4), and a 6 µm trunk runs straight into that band (VDD north, VSS south). The band runs
through every ring cell (pads, fillers, corners), so the trunks meet it wherever they land.

## How the clock reaches the block's input common mode
**External common mode, DC-coupled through `IOPadAnalog.padres`.** The source (50 Ω per side,
`clock_input.source_ohm`) delivers the block's stated clock, 0.55 V ± 0.4 V per side
(`clock_in` in `params/leaves.yaml`); on a board, a bias-tee or a generator with DC offset. In the
package netlist the path is the clock pad's `padres` wired straight to CLK/CLKB.
Why not on-chip AC coupling with a bias: the block's clock latches are tail-less, so the clock's
common mode sets their current (0.45 V gives 0.4 mA, 0.60 V 0.65–0.75 mA, `../shared/TOOLCHAIN.md`);
an on-chip resistor bias needs a reference for that voltage, which the block does not have yet (the
replica bias for the input-rate stages is another session's work), plus cmim capacitors of about ten
times the clock net's capacitance. With an external common mode the lab can also sweep it. When the
replica bias exists, AC coupling to it is the step to take (open below).

## Routing
Signals: a via stack 3 µm in front of the pad's core-side pin (a Metal3 stub of the pin's width to
it), TopMetal2 along the west/east direction and TopMetal1 across, a TopVia1 onto the block's Metal5
port track; the bias from the bias track's extension beyond the row's end. Every route is tried
against every shape already drawn (layer spacing from the kit's rules) before it is written; a
route that cannot be placed stops the build naming the pad.

The block's Metal5 tracks sit at a 0.42 µm pitch; a TopVia1 needs a 0.62 µm Metal5 landing, so it
fits only where both neighbouring tracks are free. On the block as it was, CLK and MODE had no such
point (measured). `psg.assemble` now keeps one track free on each side of a port's track
(`layout.port_clearance: 1` in `params/dmp8_9.yaml`) over a 1.04 µm window where the port surely
runs (the end of the stretch between its outermost pins nearer the row's end, or around a lone pin);
keeping the whole span free ran out of tracks (OFFB). The block stays clean: kit DRC 0, LVS match,
both QA decks clean, the extracted count passed at tt 0.5/0.75 and ss 0.5 GHz (`make test`'s
`test_extracted_block_counts_8_then_9` as it was then, 320 s).

## Sign-off
| check | how | result |
|---|---|---|
| kit DRC | `run_drc.py --no_density` on the merged GDS, recommended rules on | **0** errors (560 s with 2 threads) |
| kit LVS | `run_lvs.py --run_mode=deep` (strict top ports) on a copy with the kit IO cells reduced to their connectivity, against the package netlist reduced the same way | **match**: both circuits (the block and the package top) Match, strict top-port check PASS, no extraction warning (`psg.block.judge`) |
| planted fault: a stub cut | the CLK stub between its pad and its route removed from a copy of the LVS layout (`package_stub_cut.py`) | LVS fails (the PCLK port is missing) |
| planted fault: pins swapped | PCLK and PCLKB exchanged in a copy of the reference netlist (`package_pins_swapped.sed`) | LVS fails (port names) |
| ring check | the kit cells tile the frame between the ring's edge and the core area (no gap, no overlap), each with its bondpad edge outwards, pads on the 1 µm grid, in the parameter file's order | clean; a pad moved 0.5 µm (off the grid) and 1 µm (over its neighbour) in a copy both caught |

The planted faults (files in `tests/cases/faults/package/`, tests/faults.py) run in every `make test`
(`tests/test_package.py`: the package generated as `make package` generates it, then the ring check and
the kit LVS on the original and on each damaged copy) and in `make damage` (reports/damage.md); `make
package` itself judges only the package as generated.

First DRC run: 55 errors, all recommended pad rules, with the bondpad abutting the pad's 3 µm strip:
`Pad.fR_*` (9 per metal: the metal leaving the opening must run 7 µm before it narrows) and `Pad.d1R`
(4: opening to Activ 11.2 µm). Fixed in the layout, not waived: the bondpad sits 10 µm out
(`ring.bondpad.exit`) and a bridge as wide as the bondpad joins it to the strip on every metal it has.
`make test` keeps both sides (`test_bondpad_exit_keeps_the_pad_rules`): one `IOPadAnalog` with its
bondpad at the parameter file's exit is DRC clean; abutting (exit 0) it breaks `Pad.fR_M3..TM2` and
`Pad.d1R` (measured: 6 errors; 74–95 s per DRC on the loaded machine).

The count has no negative case of its own here: it is `psg.circuits.sim`'s analysis, whose negative
cases (select pair swapped, hold feedback cut: planted faults in the block, tests/cases/faults/psg_dmp8_9/)
run on the block in `make test` and `make damage`.

### Why the LVS reduces the kit's IO cells
The kit's LVS does not match the kit's own IO cells against the kit's CDL (measured in every run,
`kit_io_lvs` in the report): as shipped, the kit's LVS cannot read the IO CDL at all ("Can't find a
value for a R, C or L device", line 242: the model `$[res_rppd]` is not one of the reader's
`rsil/rppd/rhigh`); with that name changed to `rppd` in a copy under `build/`, every cell used is
NoMatch in its leaf cells: `sg13g2_SecondaryProtection` (its rppd carries no PolyRes marker, so the
extraction shorts `pad` to `padres`), `sg13g2_DCNDiode`/`sg13g2_DCPDiode`, the clamps, `LevelUpInv`,
`RCClampInverter` (upstream: IHP-Open-PDK issues #712, #714, #729, #1130). A black box of ports alone
does not work either: KLayout folds device-less cells into their parents and the top is left with no
ports (measured). So the LVS copy replaces each kit IO cell by what it connects, drawn from the kit
LEF: each rail as one band across the cell on the layer of its innermost band (an L around a
corner), the bondpad strip, and one path from the strip to the pad's core-side pin (signal pads) or
to the strip's rail (supply pads); the reference is the package netlist with each pad reduced alike
(its pin and its block net are one net). What this compares, with the kit's deck unchanged: every
shape the package draws, the block device by device, which bondpad reaches which block port, the
supply trunks reaching the ring's rails and the rails running through corners and fillers. What it
does not compare: the inside of the kit's cells (the kit's to fix), and IOVDD/IOVSS, which only kit
cells use (the ring check covers where they are). `params/targets.yaml` row
`package_lvs_kit_io_cells` stays open until the kit's cells match.

## The extracted core path
Magic RC extraction (`psg/verify/pex.py`, with its coupling-capacitance correction) of the core cell
as placed in the package: the block, the trunks and routes, and the ring's VDD/VSS rails as the bands
the trunks meet (one layer each, from the kit LEF), with the ports at the pads' core-side pins and on
the rails in front of the supply pads. The bench (`bench/package_count.sp.j2`) puts the kit's own
netlists (`libs.ref/sg13g2_io/spice/sg13g2_io.spi`, read at run time) on the path: both clock pads
whole (clamps, diodes, secondary protection), driven at their bondpads from 50 Ω per side, and of the
output pad the stage its `c2p` drives (`sg13g2_GateLevelUpInv`: two level shifters; the kit netlist's
AC input capacitance there is 92–125 fF between 0.1 and 1 GHz); the count is read at the output pad's
core-side input, with `psg.circuits.sim`'s count analysis (exactly 8 then 9 over 10 periods, d in
[T, 1.5T), L held). MODE and the reference current are driven at the core side as in
`psg.prescaler`'s bench (`sim.pads`): they are not on the counted path. The kit's IO netlist ties its
resistors' and clamps' substrate to `sub!`, which the bench makes global at VSS.

| corner | f (GHz) | mode 0 | mode 1 | d / T | clock at the block (V peak per side) | I(VDD) | ngspice |
|---|---|---|---|---|---|---|---|
| tt | 0.75 | 8 × 11 | 9 × 11 | 1.33 | 0.384 | 1.081 mA | 326–681 s (load) |
| ss | 0.5 | 8 × 11 | 9 × 11 | 1.36 | 0.391 | 0.649 mA | 397–675 s (load) |

Both count exactly 8, then 9 after MODE rises, every hold select in [T, 1.5T), L held: **pass** at
the must-pass frequencies of `params/dmp8_9.yaml` (tt 0.75, ss 0.5 GHz). The pad and its 587 Ω take
4 % of the clock's amplitude at tt 0.75 GHz (0.384 V per side at the block for 0.4 V at the source).
The block alone on its own bench (no pads, ideal clock at the block) took 160 s at tt 0.75 GHz.

Measured alternatives: with the whole output pad (its 16 mA driver into 5 pF) ss stopped at 7.4 ns
("timestep too small" in the output clamp's gate diode; the kit's own notebook ran its slow
simulation at room temperature for the same reason); with the MODE and bias pads too, tt took 10 min
(counting 8 then 9) and ss had not ended after 28 min of CPU.

## Time (this machine, shared)
`make package` (2 jobs, `taskset -c 4,5`) in full on the final code (commit e440db5): **23 min 3 s**
wall, while other sessions loaded the 8 cores to a load of 15–20: generation (block layout, ring,
routes, netlists, LVS and extraction copies) 7.1 s, ring check 0.8 s, kit DRC 560 s, kit LVS (package
and the two negative cases it then ran, now planted faults of `make test`) 19 s, the kit's own IO cells through the kit's LVS 114 s, Magic extraction
3.8 s, ngspice tt and ss side by side 675 s (tt 588 s, ss 675 s), PNG 0.6 s. An earlier run of the same
flow on a quieter machine took 16 min 34 s (DRC 500 s, ngspice 397 s); the DRC alone took 408 s and
309 s in quieter runs still (4 and 2 threads).

`make package` runs it all and, for the default parameter file, writes the committed
`reports/package.json`: every verdict of the build (ring check, kit DRC, kit LVS, the kit IO cells' own LVS, the extracted count at tt and ss with the kit's
pad netlists) with a `made_by` stamp naming the commit, the command and the digest of every source the
build read (psg/provenance.py). `make test` no longer builds the package (it was the suite's longest test,
1025–2399 s of a 2-core run); it requires `reports/package.json` as new as its sources and asserts the same
verdicts the package build's test asserted (tests/test_reports.py::test_package_report_is_current_and_passes);
a change to any source of the package (its code's import closure, `params/package.yaml` and the other
parameter files and benches the code names) fails `make test` until `make package` is run again and its
report committed. `make test` keeps the broken parameter files, the ring check and the package LVS with their
planted faults, and the bondpad's exit (tests/test_package.py).

## Open
- The kit's IO cells are not LVS-checked (above); row `package_lvs_kit_io_cells`.
- Clock AC coupling with an on-chip bias waits for the replica bias (above).
- No seal ring, no fill (`--no_density`): the shuttle's steps.
- The output pad's drivers and clamps are not simulated (ngspice stops at ss); only the c2p load is.
- A new block input (the replica-bias reference, say) needs a pad line in `params/package.yaml` (the
  build stops until it has one) and, if it must be driven, its stimulus in the bench (`count_run`
  leaves a port it does not know open).
