# PCells

Every layout of the library is drawn by the project's own PCells from one rule table; no kit cell is
copied.

- **The rule table** (`obpcell/rules.py`): every SKY130 value the geometry uses, keyed (kind, layer,
  other layer) with its rule ID, the kit's layer names to GDS numbers, the 5 nm grid and the project
  margin (default 10 nm, added to every spacing, enclosure and extension; cut sizes and widths are never
  widened). `obpcell/geometry.py` holds layer-named geometry in integer nm, cut-array fitting (most cuts
  that fit, either one-direction enclosure) and the writing of a cell.
- **The PCells** (`obpcell/pcells/`), one module each, each with `*_params` (checks, errors) apart from
  `draw_*` (geometry):
  - `fet.py`: `nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt`: W, L, fingers, shared ends, S/D contact rows and
    columns, gate contact top/bottom/both/none, gate cut count;
  - `tap.py`: ptap, ntap;
  - `guard_ring.py`: p+ ring, n+ ring in nwell;
  - `via_stack.py`: poly/li1/met1/met2 up to li1..met3, two cuts per level by default;
  - `chain.py`: `diff_chain`, gates on a given pitch along one diffusion, each S/D node bare, on li1 or on
    li1+met1, as many licons as fit (the logic stages of [the row cells](cells.md) are drawn with it);
  - `reference.py`: FET reference netlists written from the parameters, not from the layout;
  - `cli.py`: one PCell from the command line.

One PCell instance from the command line (a bad parameter stops with the PCell, the
parameter, the rule ID and the legal range, and writes nothing):

```sh
PYTHONPATH=. .venv/bin/python -m obpcell.pcells.cli nfet_01v8 w_um=0.65 l_um=0.15 nf=2 -o nfet.gds
# nfet_01v8 D: 2 licon1, 2 mcon / G: 2 licon1 / S: 4 licon1, 4 mcon
PYTHONPATH=. .venv/bin/python -m obpcell.pcells.cli nfet_01v8 w_um=0.3 l_um=0.15 -o x.gds
# error: nfet_01v8: parameter w_um=0.3 violates difftap.2; legal: 0.420 .. 100.000 um on the 5 nm grid
```

The contact-redundancy report on any layout:
`PYTHONPATH=. .venv/bin/python -m obpcell.checks.redundancy LAYOUT.gds CELL [--margin-nm N]`.

`make sweep` writes the PCell sweep (`obpcell/flows/sweep.py`: 186 instances of 7 PCells at margins 0
and 10 nm) to `build/sweep`; `make signoff` checks every instance ([sign-off](signoff.md)).
