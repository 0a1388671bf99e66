"""What a build costs, by count (never by seconds): the PCell sweep builds each case once, and
every row cell's met1 track search stays within a step budget. A search that walks every
assignment (sdfxtp_1 and dfrtp_1 once took minutes) needs orders of magnitude more steps."""
from obpcell.cells import route
from obpcell.flows.sweep import CASES, MARGINS_NM, build_all_in_memory

# the largest search today takes 1220 steps (sedfxtp_*); an exhaustive walk takes millions
SEARCH_STEP_BUDGET = 20_000


def test_every_sweep_instance_is_built_once():
    n = build_all_in_memory()
    assert n == len(MARGINS_NM) * sum(len(v) for v in CASES.values())


def test_every_row_cell_routes_within_the_search_step_budget(monkeypatch):
    from obpcell.cells.library import CELLS, build_cell
    from obpcell.rules import RuleTable
    from obpcell.template import RowTemplate
    steps: dict[str, int] = {}
    real = route.route

    def counted(rt, t, cell, g, trunks, pins):
        n = real(rt, t, cell, g, trunks, pins)
        steps[cell] = steps.get(cell, 0) + n
        return n
    monkeypatch.setattr(route, "route", counted)
    rt, t = RuleTable(), RowTemplate()
    for s in CELLS.values():
        build_cell(rt, t, s)
    assert steps and max(steps.values()) > 0                      # the count is really taken
    over = {c: n for c, n in steps.items() if n > SEARCH_STEP_BUDGET}
    assert over == {}


def test_the_step_budget_catches_an_exhaustive_walk(monkeypatch):
    """The same count on a search that tries every option of every trunk blows the budget on
    the scan-enable flop (the planted slow search)."""
    from obpcell.cells.library import CELLS, build_cell
    from obpcell.rules import RuleTable
    from obpcell.template import RowTemplate
    import itertools
    real_search = route._search

    def exhaustive(rt, t, fits, pins, free):
        combo, steps = real_search(rt, t, fits, pins, free)
        return combo, steps + sum(1 for _ in itertools.islice(itertools.product(*fits), SEARCH_STEP_BUDGET + 1))
    monkeypatch.setattr(route, "_search", exhaustive)
    got = {}
    real = route.route

    def counted(rt, t, cell, g, trunks, pins):
        got[cell] = got.get(cell, 0) + real(rt, t, cell, g, trunks, pins)
        return got[cell]
    monkeypatch.setattr(route, "route", counted)
    build_cell(RuleTable(), RowTemplate(), CELLS["obpcell__sedfxtp_1"])
    assert got["obpcell__sedfxtp_1"] > SEARCH_STEP_BUDGET
