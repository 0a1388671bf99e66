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
