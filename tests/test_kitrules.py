import re

import klayout.db as db
import pytest

from caduceusref import kitrules

ACTIV, CONT, PSD, TRANS = kitrules.ACTIV, kitrules.CONT, kitrules.PSD, kitrules.TRANS
M1, M2, M3 = kitrules.METALS["Metal1"], kitrules.METALS["Metal2"], kitrules.METALS["Metal3"]
TM2 = kitrules.METALS["TopMetal2"]


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for spec, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted 1 um P+ substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def check(path, capsys):
    code = kitrules.main([str(path)])
    return code, capsys.readouterr()


def figure(output, rule):
    match = re.search(rf"^{re.escape(rule)} [^:]*: ([0-9.]+) um at \(([-0-9.]+), ([-0-9.]+)\)", output, re.M)
    assert match, output
    return tuple(float(group) for group in match.groups())


def violations(output):
    return re.findall(r"^(\S+): .* at \(([-0-9.]+), ([-0-9.]+)\) um, ([0-9.]+) um against ([0-9.]+) um$", output, re.M)


def clean_shapes():
    shapes = nplus(0, 0, 2, 2) + tie(10, 0)
    shapes += [(M1, (0, 10, 1, 15)), (M1, (1.3, 10, 1.5, 15))]
    shapes += [(M2, (0, 20, 1, 25)), (M2, (1.3, 20, 1.5, 25))]
    return shapes


def test_clean_layout_passes_with_its_figures(tmp_path, capsys):
    code, out = check(write_gds(tmp_path / "clean.gds", clean_shapes()), capsys)
    assert code == 0, out.out
    assert out.out.rstrip().endswith("PASS")
    # farthest corner (0, 2) of the N+ area from the tie at (10..11, 0..1)
    assert figure(out.out, "LU.b") == pytest.approx((101 ** 0.5, 0.0, 2.0), abs=1e-3)
    assert figure(out.out, "M1.e")[0] == pytest.approx(0.3, abs=1e-3)
    assert figure(out.out, "M2.e")[0] == pytest.approx(0.3, abs=1e-3)


def test_far_nplus_is_flagged_with_place_and_distance(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(25, 0) + [(M1, (0, 10, 1, 15))]
    code, out = check(write_gds(tmp_path / "far.gds", shapes), capsys)
    assert code == 1
    found = violations(out.out)
    assert len(found) == 1
    rule, x, y, distance, limit = found[0]
    assert rule == "LU.b"
    assert (float(x), float(y)) == pytest.approx((0.0, 2.0), abs=1e-3)
    assert float(distance) == pytest.approx((25 ** 2 + 1) ** 0.5, abs=1e-3)
    assert float(limit) == 20


def test_npn_collector_counts_as_nplus_and_an_uncontacted_ring_is_no_tie(tmp_path, capsys):
    ring = [(ACTIV, (3, 0, 4, 1)), (PSD, (2.9, -0.1, 4.1, 1.1))]
    shapes = [(TRANS, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2))] + ring + tie(30, 0) + [(M1, (0, 10, 1, 15))]
    code, out = check(write_gds(tmp_path / "npn.gds", shapes), capsys)
    assert code == 1
    (rule, x, y, distance, _), = violations(out.out)
    assert rule == "LU.b" and float(distance) == pytest.approx((30 ** 2 + 1) ** 0.5, abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_tie_distance_is_the_farther_area_in_either_order(tmp_path, capsys, reverse):
    areas = [nplus(10, 5, 11, 6), nplus(14, -8, 15, -7)]
    if reverse:
        areas.reverse()
    shapes = tie(0, 0) + areas[0] + areas[1] + [(M1, (0, 10, 1, 15))]
    code, out = check(write_gds(tmp_path / "two.gds", shapes), capsys)
    assert code == 0, out.out
    assert figure(out.out, "LU.b") == pytest.approx(((14 ** 2 + 8 ** 2) ** 0.5, 15.0, -8.0), abs=1e-3)


def test_metal1_beside_a_wide_line_is_flagged(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0) + [(M1, (0, 10, 1, 15)), (M1, (1.2, 10, 1.4, 15))]
    code, out = check(write_gds(tmp_path / "m1.gds", shapes), capsys)
    assert code == 1
    (rule, x, y, distance, limit), = violations(out.out)
    assert rule == "M1.e"
    assert (float(x), float(y)) == pytest.approx((1.1, 12.5), abs=1e-3)
    assert (float(distance), float(limit)) == pytest.approx((0.2, 0.22), abs=1e-3)


def test_narrow_lines_and_short_runs_are_not_held_to_the_wide_rule(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0)
    # two lines of exactly 0.3 um, and a wide line whose run beside its neighbour is exactly 1 um
    shapes += [(M1, (0, 10, 0.3, 15)), (M1, (0.5, 10, 0.8, 15))]
    shapes += [(M1, (0, 20, 1, 25)), (M1, (1.2, 22, 1.4, 23))]
    code, out = check(write_gds(tmp_path / "narrow.gds", shapes), capsys)
    assert code == 0, out.out


def test_metal3_beside_a_line_over_10_um_needs_0_6_um(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0) + [(M1, (0, 10, 1, 15))]
    shapes += [(M3, (0, 20, 12, 35)), (M3, (12.5, 20, 13.0, 35))]
    code, out = check(write_gds(tmp_path / "m3.gds", shapes), capsys)
    assert code == 1
    (rule, x, y, distance, limit), = violations(out.out)
    assert rule == "M3.f"
    assert (float(x), float(y), float(distance), float(limit)) == pytest.approx((12.25, 27.5, 0.5, 0.6), abs=1e-3)


def test_topmetal2_beside_a_wide_line_needs_5_um(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0) + [(M1, (0, 10, 1, 15))]
    shapes += [(TM2, (0, 20, 6, 80)), (TM2, (10, 20, 12, 80))]
    code, out = check(write_gds(tmp_path / "tm2.gds", shapes), capsys)
    assert code == 1
    (rule, x, y, distance, limit), = violations(out.out)
    assert rule == "TM2.bR"
    assert (float(x), float(y), float(distance), float(limit)) == pytest.approx((8.0, 50.0, 4.0, 5.0), abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_space_is_the_nearer_neighbour_in_either_order(tmp_path, capsys, reverse):
    near, far = (M2, (1.3, 20, 1.5, 25)), (M2, (-0.7, 20, -0.5, 25))
    shapes = nplus(0, 0, 2, 2) + tie(5, 0) + [(M1, (0, 10, 1, 15)), (M2, (0, 20, 1, 25))]
    shapes += [far, near] if reverse else [near, far]
    code, out = check(write_gds(tmp_path / "least.gds", shapes), capsys)
    assert code == 0, out.out
    assert figure(out.out, "M2.e") == pytest.approx((0.3, 1.15, 22.5), abs=1e-3)


def test_missing_gds_fails(tmp_path, capsys):
    code, out = check(tmp_path / "absent.gds", capsys)
    assert code == 2
    assert "no such file" in out.err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, out = check(path, capsys)
    assert code == 2
    assert "not a readable layout" in out.err


def test_layout_without_a_needed_layer_fails(tmp_path, capsys):
    code, out = check(write_gds(tmp_path / "metal.gds", [(M1, (0, 0, 1, 5))]), capsys)
    assert code == 2
    assert "Activ" in out.err
