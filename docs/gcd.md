# gcd through ORFS

`make gcd` (part of `make test`) runs ORFS's gcd (`$FLOW_HOME/designs/src/gcd/gcd.v`,
read where it lies) twice in parallel at one clock: on `flow/platform/obpcell` with
`flow/gcd/config.mk` (ORFS's sky130hd gcd settings) and on the kit's sky130hd with ORFS's own
`designs/sky130hd/gcd/config.mk`, both with `flow/gcd/constraint.sdc` (ORFS's SDC shape; the clock
port, period and I/O fraction are the specification's `[sdc.gcd]`, 4 ns, passed by the flow as
`OBP_SDC_*` environment variables; ORFS would read ABC's delay target out of the SDC's text, so the
flow gives it none, `ABC_CLOCK_PERIOD_IN_PS` empty, as when the period was chosen). Then Magic, KLayout mr and KLayout lydrc on obpcell's
`6_final.gds`, and Icarus runs each routed netlist beside the RTL (`tests/cases/gcd_tb.v`:
24 operand pairs, handshake outputs compared every cycle, results against the bench's own
gcd); obpcell on `lib/obpcell.v`, the kit on its models. Report `build/reports/gcd.{md,json}`.
Platform additions: `LATCH_MAP_FILE` (`cells_latch.v`: both latch polarities on dlxtp_1),
`CTS_BUF_LIST = obpcell__clkbuf_4`, post-route fill without decap; `obpcell/flows/gcd/platform.py`
checks every cell and pin name in `config.mk` and the map against `CELLS`.

Measured with the committed 92-cell Liberty (`python -m obpcell.flows.gcd build --jobs 8` = `make gcd`; `build/reports/gcd.md`),
4 ns clock (ORFS's 1.1 ns closes on neither library; 3.5 ns failed on obpcell by 60 ps in a
sweep): both route with 0 violations and pass the Icarus bench (24 operand pairs); obpcell's
`6_final.gds` DRC 0 / 0 / 0.

| figure | obpcell | sky130hd | obpcell / kit |
|---|---|---|---|
| cell area (um2, without fill and taps) | 6741.5 | 3299.4 | 2.04 |
| core area (um2) | 13505.5 | 5540.3 | 2.44 |
| worst setup slack (ns) | 0.098 | 0.365 | - |
| total power (mW) | 1.840 | 1.535 | 1.20 |

The report also holds each ORFS run time. The flip-flops the gcd uses are described in
[flip-flops and latches](flops.md); no LVS of the routed gcd is run yet.
