# The specification and the unmet list

`spec/obpcell.toml` is the one place for every value the library promises or is built against:

| section | what |
|---|---|
| `[corners.*]` | each PVT corner: Liberty name, the kit's model section, temperature, supply, and the RC corner a routed flow times it with (`""`: none) |
| `[rc.*]` | each RC corner: its file (`flow/platform/obpcell/setRC.tcl`), the per-layer and per-via values, the signal and clock layers |
| `[flows]` | the corner the routed flows time with, the platform's supply voltages |
| `[sdc.*]` | every SDC the flows use: clock port and period, I/O delay as a fraction of the period, driving cell, load, input transition |
| `[derates]` | every timing derate a flow applies (none) |
| `[characterisation]`, `[liberty]` | corners, slews, loads, thresholds, re-simulation tolerance, comparison point, DC limits, the constraint search's resolution and keep criterion, the energy windows' settling (output level, supply current); `default_max_transition`, the cap on `max_capacitance` |
| `[libcheck]` | the independent check of the Liberty files: sample cells, corners, table points, its own numerics, tolerances per entry type, the run's counts |
| `[signoff]` | the verdicts a cell or block needs: DRC errors per engine, LVS, single cuts, access points, router violations |
| `[ccal]` | corners, power-clock frequencies, load, swing and hold marks, step check, block B's corner and frequency |
| `[ci]` | wall and CPU limits of `make test` |
| `[[targets]]` | each figure with its measure, comparison and limit |
| `[[cells]]`, `[[rows]]`, `[[blocks]]`, `[[studies]]`, `[[faults]]` | everything to build, version 0.2 included, each with the evidence that shows it built |

The flows read it through `obpcell/spec.py` (`spec.value("ccal.hold_margin_v")`, `spec.corner("tt")`,
`spec.corner_names("ccal.corners")`); `OBPCELL_SPEC=<file>` replaces it for a whole run. The routed
flows' SDC files (`flow/gcd/constraint.sdc`, `flow/orfs/constraint.sdc`) hold no values: the flow passes
the specification's as `OBP_SDC_*` environment variables (`python -m obpcell.spec sdc-env gcd`).

## Conformance

`obpcell/checks/spec_conformance.py` (`python -m obpcell.checks.spec_conformance build`) compares what
the flows use with the specification: every SDC they read or write (the committed files with the
flow's environment, the SDC the synthesis flow, the library's OpenSTA check and the clock tree check
write, and the SDC files ORFS wrote into a build's gcd results), evaluated by `tclsh` with each command
recorded, so a value computed in Tcl is checked as the tool sees it; every `set_timing_derate`; the
corner, `default_max_transition` and every output pin's `max_capacitance` of the committed Liberty
files (the load at which the pin's own transition tables reach `default_max_transition`, at most
`liberty.max_load_pf`, recomputed from each file's tables); and the corner-RC pair of the platform (the Liberty in `LIB_FILES` is the timing corner's, that
corner's RC corner file is the one `SET_RC_TCL` sources and holds the specification's values, the
supply is the corner's). Each problem names the file, the entry and both values. `tests/test_spec.py`
runs it and plants one value off in copies (a clock period, one output delay, a derate, a load, one
pin's `max_capacitance`, the Liberty of another corner in the platform, an RC value, the signal
layer, the supply).

## The unmet list

`make unmet` (also the last step of `make test`) prints, and writes to `build/reports/unmet.{md,json}`,
one row for every target whose measured value is past its limit (per item: a cell, a corner, a gate),
or that no report measured, and for every cell, row, block, study and planted fault of the
specification that is not built: a cell not signed off in `cells_summary.json` or missing from a
committed Liberty, a report whose verdict is missing or false, a fault whose tests did not all pass in
the last test run (`build/reports/pytest.xml`). It never fails by itself. Measures and evidence are
procedures in two registries in `obpcell/flows/unmet.py`.

`make release` cuts `build/release/obpcell-<version>/` (the committed `lib/` and the specification) only
when the list is empty, and otherwise stops with the list.

The CI figures come from `build/reports/ci_time.json`, which `make test` writes (wall time and the CPU
time of every process of each step, `obpcell/flows/ci_clock.py`); `make unmet` alone, without a whole
`make test`, lists them as not measured.
