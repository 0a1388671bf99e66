"""The synthesis report: one row per (library, design), and obpcell against the kit as ratios."""
from __future__ import annotations

from obpcell.flows.synth.flow import INPUT_SLEW_NS, LOAD_PF, DesignResult
from obpcell.flows.synth.library import CORNER


def _f(v, fmt: str) -> str:
    return "-" if v is None else format(v, fmt)


def status(r: DesignResult) -> tuple[str, str]:
    """(proof, simulation) cells of the table."""
    if r.error and r.proof_ok is None:
        return "error", "-"
    proof = "equal" if r.proof_ok else f"FAIL ({r.proof_detail})"
    if r.liberty_models:
        proof += f" (Liberty function for {', '.join(r.liberty_models)})"
    if r.sim_mismatches is None:
        return proof, "-"
    kind = "exhaustive" if r.sim_exhaustive else "corner+random"
    sim = f"{r.sim_vectors} {kind}, {r.sim_mismatches} mismatches"
    return proof, sim


def results_table(results: list[DesignResult]) -> list[str]:
    out = ["| library | design | cells | area (um2) | critical path (ns) | path | SAT miter | simulation | time (s) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        proof, sim = status(r)
        out.append(f"| {r.library} | {r.design} | {r.cells} | {r.area_um2:.2f} | {_f(r.delay_ns, '.3f')} | "
                   f"{r.path or '-'} | {proof} | {sim} | {sum(r.seconds.values()):.1f} |")
    return out


def ratio(a, b) -> str:
    return f"{a / b:.2f}x" if a is not None and b else "-"


def comparison_table(results: list[DesignResult], ours: str, kit: str, skip: str | None) -> list[str]:
    by = {(r.library, r.design): r for r in results}
    designs = sorted({r.design for r in results})
    out = [f"| design | {kit} cells | area (um2) | delay (ns) | {ours} cells | area (um2) | delay (ns) | area ratio | delay ratio |",
           "|---|---|---|---|---|---|---|---|---|"]
    for d in designs:
        k, o = by.get((kit, d)), by.get((ours, d))
        kc = [str(k.cells), f"{k.area_um2:.2f}", _f(k.delay_ns, ".3f")] if k else ["-"] * 3
        if o and not o.error:
            oc = [str(o.cells), f"{o.area_um2:.2f}", _f(o.delay_ns, ".3f"), ratio(o.area_um2, k and k.area_um2),
                  ratio(o.delay_ns, k and k.delay_ns)]
        else:
            oc = ["skipped" if skip else "error", "-", "-", "-", "-"]
        out.append(f"| {d} | " + " | ".join(kc + oc) + " |")
    return out


def markdown(results: list[DesignResult], ours: str, kit: str, skips: dict[str, str],
             dont_use: dict[str, dict[str, list[str]]]) -> str:
    lines = ["# Synthesis onto a cell library", "",
             "Yosys `synth -flatten`, `abc -liberty` (default script) with a dont_use list computed from the Liberty, "
             "ties by `hilomap`, `opt_clean -purge`, `stat -liberty`. Proof: Yosys SAT miter of the RTL against the "
             "mapped netlist on the cells' Verilog models. Simulation: Icarus, RTL and mapped netlist side by side. "
             f"Timing: OpenSTA, {CORNER} Liberty, input slew {INPUT_SLEW_NS * 1e3:g} ps, load {LOAD_PF * 1e3:g} fF, "
             "virtual clock, no wires.", ""]
    lines += results_table(results) + [""]
    lines += [f"## {ours} against {kit}", ""]
    lines += comparison_table(results, ours, kit, skips.get(ours)) + [""]
    for lib, why in skips.items():
        lines.append(f"- {lib} skipped: {why}")
    lines += ["", "## dont_use (computed)", ""]
    for lib, kinds in dont_use.items():
        for kind, names in kinds.items():
            shown = ", ".join(names) if len(names) <= 8 else f"{', '.join(names[:6])} and {len(names) - 6} more"
            lines.append(f"- {lib}, {kind} ({len(names)}): {shown}")
    errors = [r.error for r in results if r.error]
    if errors:
        lines += ["", "## Errors", ""] + [f"- {e}" for e in errors]
    lines += ["", "## Cells used", ""]
    for r in results:
        used = ", ".join(f"{n} {c.split('__')[-1]}" for c, n in sorted(r.cells_by_type.items()))
        lines.append(f"- {r.library} {r.design}: {used or '-'}")
    return "\n".join(lines) + "\n"
