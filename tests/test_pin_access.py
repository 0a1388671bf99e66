"""The pin-access wrapper's own logic, without OpenROAD: grid test, result parsing, summary."""
from obpcell.signoff.pin_access import (AccessPoint, PinAccess, doubled_lef, on_grid, parse_result, placements,
                                        problems, summary)


def test_on_grid_needs_both_coordinates_on_tracks():
    assert on_grid(AccessPoint(1150, 5950, "li1"))          # x = 0.23 + 2*0.46, y = 0.17 + 17*0.34
    assert not on_grid(AccessPoint(1380, 5950, "li1"))      # x half-way between li1 tracks
    assert not on_grid(AccessPoint(1150, 5915, "li1"))      # y off the met1 tracks


def test_drt_0073_pins_fail_and_are_named():
    text = ("NOAP pa_MX_0 Y\nINST pa_R0_0 c R0 920 4080\nPIN pa_R0_0 A\nPIN pa_R0_0 Y\nPIN pa_R0_0 VGND\n"
            "INST pa_MX_0 c__MX MX 920 8160\nPIN pa_MX_0 A\nPIN pa_MX_0 Y\n"
            "AP c A 230 1190 li1\nAP c A 230 1530 li1\nAP c Y 690 1190 li1\nAP c Y 690 1530 li1\n"
            "AP c__MX A 230 1190 li1\nAP c__MX A 460 1530 li1\n")
    res = parse_result(text)
    assert [(r.orient, r.pin) for r in res] == [("R0", "A"), ("R0", "Y"), ("MX", "A"), ("MX", "Y")]  # VGND skipped
    assert problems(res) == ["c MX pin A: 1 on-grid access points of 2 (need 2 on-grid)",
                             "c MX pin Y: DRT-0073 No access point (need 2 on-grid)"]
    assert summary(res, "c") == "A 2/1, Y 2/0!"


def test_each_cell_gets_an_mx_twin_and_a_place_in_both_rows():
    lef = "SITE s\nEND s\nMACRO a\n  SIZE 0.920 BY 4.080 ;\nEND a\nMACRO ab\n  SIZE 0.460 BY 4.080 ;\nEND ab\nEND LIBRARY\n"
    out = doubled_lef(lef, ["a"])
    assert "MACRO a__MX\n" in out and "END a__MX\n" in out and "MACRO ab__MX" not in out
    p = placements(["a", "ab"], {"a": 920, "ab": 460})
    assert p == [("pa_R0_0", "a", "R0", 920, 4080), ("pa_R0_1", "ab", "R0", 920 + 920 + 1840, 4080),
                 ("pa_MX_0", "a__MX", "MX", 920, 8160), ("pa_MX_1", "ab__MX", "MX", 920 + 920 + 1840, 8160)]
    assert all(x % 460 == 0 and y % 4080 == 0 for _, _, _, x, y in p)
