# Row template and pin style

Every obpcell cell is drawn in one frame, the row template (`obpcell/template.py`); this page gives its
dimensions and the way signal pins are drawn so that a router reaches them.

![row template](row_template.png)

| item | value |
|---|---|
| row height | 4.08 um = 12 tracks of 0.34 um |
| SITE `obpcell_site` | 0.46 um wide (written to the LEF with the row cells) |
| power rails | met1, 0.48 um wide, centred on the bottom (VGND) and top (VPWR) edges |
| n-well | from y = 2.04 um to 0.20 um past the top edge (merges with the row flipped about VPWR) |
| select boundary | nsdm below, psdm above y = 2.04 um in every cell |
| li1 signal pins | vertical li1 columns centred on x = 0.23 + k*0.46 um (the kit's li1 tracks), each covering at least two met1 tracks y = 0.17 + k*0.34 um (pin style below) |
| power clocks | VPC on met2 centred on track 4 (y = 1.53 um), VPCB on track 7 (y = 2.55 um), 0.48 um wide, clear of the met1 rails |
| `areaid.standardc`, `prBoundary` | the whole cell, (0, 0) to (width, 4.08 um) |

The picture (`make pictures` writes it to `build/reports/row_template.png`) shows a
four-site frame: rails, n-well, implants, the VPC/VPCB met2 tracks and the li1 pin grid.

## Pin style

A router reaches an li1 pin by dropping its own mcon (the tech LEF's `L1M1_PR`: a 0.17 um li1
square, a 0.29 x 0.23 um met1 pad) at an access point. So every obpcell pin is drawn for that:

- **Signal pins are li1 columns on the li1 track grid**, x = 0.23 + k*0.46 um, 0.19 um wide, covering at
  least two met1 tracks (y = 0.17 + k*0.34 um) with a whole mcon landing each. The cell checks this as it is
  drawn (`CellFitError` names the pin and the tracks it found). Mirrored (MX, MY) placements keep the points
  on grid because the row height and the cell width are whole numbers of pitches.
- **Outputs: the n and p drains are joined on li1**, one column from the nfet drain to the pfet drain
  through the gap between the devices; no met1 strap lies over a drain (the FET PCell's `drain_metal=False`).
- **Inputs: the gate is contacted in the gap** with two poly licons (stacked when the gap allows, else
  side by side), and the input's li1 column, on the grid, runs over every met1 track of the gap. In an
  inverting stage the contact sits a li1 spacing left of the first drain column and the pin column as far
  left as the cell edge allows; in a logic stage on the gate's finger or beside an end gate ([cells](cells.md)).
  Multi-finger stages give every drain strip its own column, joined to the output pin column by a li1 bar
  at the gate contact's height.
- **Nets between stages run on li1 where they can** (the next stage's gate from a drain column, or a li1
  band along one edge of the gap that the input pins it crosses stop short of), **and on met1 where they
  cannot**: an input that reaches several stages (A and B of xor2, S of mux2), an output that skips a stage
  (t1 of maj3), a link li1 cannot carry. Such a net is one horizontal met1 trunk on a met1 track of the gap
  with an mcon on each terminal (`obpcell/cells/route.py`); the track search keeps met1.2, ct.2 and li.3
  with the margin, and keeps at least two router access tracks free on every pin column. met2 is never
  used (it is the power clocks' layer). Cells without such nets draw no met1 but rails and source straps.
- **The LEF OBS tells the truth**: li1 that is not a pin, every mcon cut of the cell (the router's cuts must
  keep mcon spacing from them), and met1 that is not a rail.

Why this and not the alternatives (measured with OpenROAD's pin access on the committed LEF): an output
declared on li1 under its own met1 strap had no access point at all (DRT-0073 for every output); declaring
the strap as a met1 pin routed, but let the router drop vias onto the cell's own mcons, which its LEF did
not show. Joining drains on li1 costs no extra layer and frees met1 over the whole cell; keeping pins on
the li1 grid cost area at first (inv_1 grew from 3 to 4 sites, the buffers from 6 to 8); wider devices on
the row's full height, the gate contact pulled to the drain and per-layer edge clearances brought inv_1
back to 3 sites and the buffers to 6. Per-cell access-point counts are in the row-cell sign-off table ([signoff](signoff.md)).
