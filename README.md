# PrescalerSliceGenerator

A generator of current-mode-logic (CML) slices and dual-modulus prescalers for the IHP SG13G2 open
process kit: parameters → schematic and layout → kit DRC, kit LVS, Magic extraction, ngspice →
views. Architecture: the selective-latch pulse remover of the reference paper
(`../shared/seeds/INDEX.md`), re-sized for `sg13_lv_nmos`/`sg13_lv_pmos` at 1.2 V.

## Quick start (fresh machine)

    make prescaler     # main job: generate the default divide-by-8/9 prescaler (params/dmp8_9.yaml)
    make test          # the test suite (CI runs exactly this via .ci/run)

Both create `.venv` (Python 3.11, pinned in `requirements.txt`) on first use and stop with one line
per missing tool (magic, ngspice, klayout, the kit at `$PDK_ROOT/ihp-sg13g2`, `/opt/eda/bin/python`
for the kit's DRC/LVS scripts). `PDK=ihp-sg13g2` is exported by the Makefile.

Status: the 8/9 assembly is not generated yet (issue 5). `make prescaler` builds and verifies the
slices that exist (tap, fill, bias mirror) and their abutment arrays, and says so.

Other targets: `make cells` (every slice into `build/cells/<cell>/`), `make arrays` (abutment DRC).

## Where things are

| folder | what |
|---|---|
| `params/` | the numbers: `template.yaml` (slice template, see `docs/template.md`), `cells.yaml`, `corners.yaml` |
| `psg/tech.py`, `psg/template.py` | kit layers (from `sg13g2.lyp`) and rule values (from `sg13g2_tech_default.json`), template loading and checks |
| `psg/draw.py` | shared drawing primitives (rails, ties, multi-finger MOS, vias) |
| `psg/cells/` | one module per slice: layout and schematic from parameters |
| `psg/netlist.py`, `psg/views/templates/` | schematic → CDL (M cards, LVS) and SPICE (X cards, ngspice) |
| `psg/verify/` | kit DRC, kit LVS (verdict from the lvsdb), Magic extraction (`magic/extract.tcl`), ngspice |
| `bench/` | SPICE bench templates |
| `psg/build.py` | the flow: `python -m psg.build cells|arrays|prescaler` |
| `tests/` | pytest; `tests/cases/` inputs written by the project |
| `build/` | every output (git-ignored): `build/cells/<cell>/{<cell>.gds,.cdl,.spice,report.json,drc/,lvs/,pex/,sim/}` |

Each cell's `report.json` holds its measured results (DRC errors by rule, LVS verdict, extraction
counts, the extracted DC test at tt and ss); `build/cells/summary.md` is the table.

## Environment knobs
`PSG_PARAMS` (another parameter folder), `PSG_BUILD` (another build folder), `PSG_KIT_PYTHON`
(interpreter with klayout+pandas+docopt for the kit scripts), `JOBS` (make: parallel cells).
