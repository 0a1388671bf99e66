import klayout.db as db
import pytest

from obpcell.rules import RuleTable
from obpcell.template import RowTemplate, frame, pclock_tracks

T = RowTemplate()


def test_row_numbers():
    assert T.height == 4080 == 12 * 340
    assert T.site_w == 460 and T.rail_w == 480
    assert T.pin_ys()[0] == 170 and T.pin_ys()[-1] == 4080 - 170
    assert T.pin_xs(4 * 460) == [230, 690, 1150, 1610]


def test_frame_has_rails_well_and_areaid():
    g = frame(RuleTable(), T, 3 * T.site_w)
    assert g.region("areaid.standardc").bbox() == db.Box(0, 0, 1380, 4080)
    m1 = g.region("met1")
    assert m1.count() == 2 and all(p.bbox().height() == 480 for p in m1.each())
    assert g.region("nwell").bbox().bottom == T.well_y
    assert {l.text for l in g.labels} == {"VGND", "VPWR"}


def test_power_clock_tracks_stay_off_the_rails():
    g = pclock_tracks(T, 4 * T.site_w)
    rails = frame(RuleTable(), T, 4 * T.site_w).region("met1")
    pc = g.region("met2")
    assert pc.count() == 2 and {l.text for l in g.labels} == {"VPC", "VPCB"}
    # the met2 tracks are clear of the rails' footprint by at least one track pitch
    assert (pc.sized(T.track_pitch) & rails).is_empty()


@pytest.mark.parametrize("w", [0, 100, 461])
def test_width_off_the_site_grid_is_refused(w):
    with pytest.raises(ValueError, match="sites"):
        T.check_width("obpcell__x", w)
