import time

from obpcell.flows.sweep import build_all_in_memory

BUDGET_S = 2.0


def test_building_every_sweep_instance_is_fast():
    t0 = time.perf_counter()
    n = build_all_in_memory()
    elapsed = time.perf_counter() - t0
    print(f"built {n} PCell instances in {elapsed:.3f} s")
    assert n >= 140
    assert elapsed < BUDGET_S


ROW_CELL_BUDGET_CPU_S = 15.0     # the largest flop builds in about 3.5 s of CPU; the exhaustive track search took minutes


def test_every_row_cell_builds_in_seconds():
    # CI builds every cell on every run: a track search that walks every assignment (sdfxtp_1
    # took 130 s, dfrtp_1 more than 5 min) fails here
    from obpcell.cells.library import CELLS, build_cell
    from obpcell.rules import RuleTable
    from obpcell.template import RowTemplate
    rt, t = RuleTable(), RowTemplate()
    slow = {}
    for name, s in CELLS.items():
        t0 = time.process_time()
        build_cell(rt, t, s)
        cpu = time.process_time() - t0
        if cpu > ROW_CELL_BUDGET_CPU_S:
            slow[name] = round(cpu, 1)
    assert slow == {}
