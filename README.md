# obpcell

A yield-first standard-cell library for SkyWater SKY130, generated from Python on `klayout.db`. Every
layout is drawn by the project's own PCells from one rule table, with a margin on every spacing and
redundant contacts wherever a second cut fits; no kit cell is copied. The library holds CMOS logic in
two threshold flavours, flip-flops and latches, physical cells and six clocked-CMOS adiabatic (CCAL) gates
on a 2N2P power-clock generator. Every cell is signed off with three DRC engines, LVS, a LEF check and
OpenROAD pin access, characterised into Liberty at three corners, and used in routed test blocks. The
PDK processes under `$PDK_ROOT` are the only outside input.

## Build and test

With the tools under [Tools and versions](#tools-and-versions) installed and `PDK_ROOT` set (the folder
that holds `sky130A`):

```sh
make        # installs what the project imports into .venv, builds the library and its reports
make test   # builds and runs every test (this is what .ci/run calls)
```

`make test` runs the build stages side by side once the cells are signed off (the CCAL set and the
blocks first, the characterisation and gcd at a lower CPU priority beside them), then pytest, then
prints the unmet list.
Everything under `build/` is rebuilt from source and never committed. `JOBS=N` sets the parallelism
(default `nproc`). Other targets:

- `make sweep`: the PCell sweep GDS only; `make signoff`: PCell DRC, LVS, redundancy
- `make cells`: row-cell sign-off (`CELL="obpcell__inv_1 obpcell__inv_2"` for only these)
- `make views`: rewrite the committed LEF, Verilog and CDL in `lib/` from the cell descriptions
- `make char`: characterisation at tt, ss and ff, Liberty, OpenSTA, comparison with the kit;
  `make char-cell CELL="..."`: a few cells into `build/char/partial/`; `make liberty`: copy the
  characterised Liberty into `lib/`; `make libcheck`: every entry type of the committed Liberty files
  against an independent simulation
- `make synth`: map the test designs onto the kit and obpcell, prove, simulate and time them
- `make block`, `make blockb`, `make blockb-sim`, `make gcd`: the routed blocks and their simulation;
  `make block-orfs`: the test block through OpenROAD-flow-scripts (not part of `make test`)
- `make pcg`: the 2N2P power-clock generator; `make ccal`: the CCAL gates on their generators
- `make pictures`, `make clean`
- `make unmet`: prints the list of targets not met and deliverables not yet built, from
  `spec/obpcell.toml` and the build reports
- `make release`: refuses while that list holds a row

## Cells

| family | cells (every name after `obpcell__`) |
|---|---|
| CMOS logic, svt and `_hvt` | inv_1/2/4/8, buf_1/2/4/8, clkbuf_4, nand2_1/2, nor2_1/2, nand3_1, nor3_1, and2_1/2, and3_1, or2_1/2, or3_1, aoi21_1, oai21_1, aoi22_1, oai22_1, xor2_1/2, xnor2_1, mux2_1/2, maj3_1, ha_1, fa_1, tiehi_1, tielo_1 |
| flip-flops and latches, svt and `_hvt` | dfxtp_1, dfrtp_1, dlxtp_1, sdfxtp_1/2, edfxtp_1/2, sedfxtp_1/2 |
| physical | tap_2, fill_1, fill_2, decap_7 |
| CCAL (on VPC/VPCB) | ccal_inv_1, ccal_buf_1, ccal_nand2_1, ccal_nor2_1, ccal_xor2_1, ccal_xnor2_1 (no Liberty) |

The standard flavour has `pfet_01v8` pull-ups, the `_hvt` flavour `pfet_01v8_hvt`; both share one LEF,
one Liberty per corner and one footprint.

## Against sky130_fd_sc_hd

Headline figures of a build, tt, 50 ps input slew, 10 fF, geometric means over the 33 compared cells
of each flavour (`build/reports/comparison.md`), and the CCAL energies at 50 kHz over tt, ss and ff
(`build/reports/ccal.md`). Each target is the specification's.

| figure | obpcell / kit | target | met |
|---|---|---|---|
| cell area, both flavours | 2.14x | at most 1.5x | no |
| delay rise / fall, standard flavour | 0.98x / 1.10x | at most 1.1x | yes |
| delay rise / fall, hvt flavour | 1.19x / 1.20x | - | - |
| leakage, hvt flavour (standard flavour: 31.6x) | 0.99x | at most 2x | yes |
| clock-to-Q rise and fall, six flop and latch types, standard flavour | 1.19-2.06x | at most 1.2x | no |
| CCAL Eavg at the gate pins / kit static gate (inv, nand2, nor2, xor2) | 0.087-0.169 | at most 0.2 | yes |
| CCAL Eavg with the 2N2P generator integrated / kit static gate | 0.135-0.269 | at most 0.5 | yes |

## The specification

`spec/obpcell.toml` holds every corner, load, frequency, limit and target of the library, and every
cell, row, block, study and planted fault to build; the flows read their values from it through
`obpcell/spec.py`, and a test compares every SDC, derate, Liberty limit and corner-RC pair the flows
use with it. `make unmet` prints what is not met or not built yet
([the specification and the unmet list](docs/specification.md)).

## Reports

Every report is written by a build under `build/reports/`:

| report | what |
|---|---|
| `pcell_signoff.{md,json}`, `pcell_redundancy.txt` | PCell sweep: DRC x3, LVS, W/L/nf, single cuts |
| `cells_summary.{md,json}`, `cells/*.png` | row-cell sign-off: DRC x3 in two contexts, LVS, LEF, cuts, kit XOR, pin access |
| `row_template.png`, `pcells/*.png` | pictures of the row template and sample PCells |
| `characterization.json`, `comparison.md` | characterisation, OpenSTA checks, re-simulation, comparison with the kit |
| `liberty_check.{md,json}` | the independent check of the committed Liberty files: every compared value |
| `synthesis.{md,json}` | the test designs mapped onto the kit and obpcell: area, proof, simulation, timing |
| `block.{md,json,png}`, `block_pclock.png` | the routed test block: routing, power clocks, DRC x3, LVS |
| `block_b.{md,json,png}`, `block_b_pclock.png`, `block_b_scan.{md,json}` | block B: routing, sign-off, gate-level scan test |
| `block_b_sim.{md,json}` | block B extracted on its 2N2P generator against the Verilog model, timing recipe |
| `gcd.{md,json}` | ORFS's gcd on obpcell and on sky130hd: area, slack, power, DRC, simulation |
| `pcg.{md,json}` | the 2N2P generator: lock, energy, sizing sweep, time base, bad inputs |
| `ccal.{md,json}` | the CCAL gates on their generators: function, swing, hold margin, energy, targets |
| `unmet.{md,json}` | the specification's targets not met and deliverables not built |
| `ci_time.json`, `pytest.xml` | wall and CPU time of each step of `make test`; the test run's JUnit results |

## Documentation

- [Where the code is](docs/modules.md)
- [The specification and the unmet list](docs/specification.md)
- [Row template and pin style](docs/template.md)
- [PCells](docs/pcells.md)
- [Row cells](docs/cells.md): logic stages, cells of several stages, antenna data, flavours
- [Sign-off](docs/signoff.md): PCells and row cells, contexts, pin access, planted faults
- [Characterisation and Liberty](docs/characterisation.md), with the comparison with the kit
- [Flip-flops and latches](docs/flops.md)
- [Synthesis](docs/synthesis.md)
- [CCAL gates](docs/ccal.md)
- [Power-clock generator (2N2P)](docs/generator.md)
- [CCAL simulation](docs/ccal-simulation.md)
- [Routed test block](docs/blocks.md), [gcd through ORFS](docs/gcd.md)
- [Block B](docs/block-b.md) and [block B on ngspice](docs/block-b-sim.md)
- [Tool facts met on the way](docs/tool-facts.md)

Reference documents: `../shared/references/INDEX.md` beside the checkout.

## Tools and versions

Used where they lie on the machine: Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8 (CLI), ngspice 45,
OpenSTA 3.1.0 (`sta`), Icarus Verilog 13, Yosys 0.69, OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`)
for the routed blocks and gcd, Python 3.11.7; the kit at `$PDK_ROOT/sky130A`. Python packages pinned in
`requirements.txt` and installed by `make` into `.venv`: klayout 0.30.8 (the Python module), pytest
9.2.0, pytest-xdist 3.8.0 and their dependencies. Substitutions: none.
