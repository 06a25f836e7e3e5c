# =============================================================================
# test_feedlimit.py  tests of the largest supply inductance
# =============================================================================

from meas import feedlimit

HEADER = "row,where,value,unit,netlist\n"


def write(path, ringdown):
    lines = [HEADER]
    for where, late in ringdown.items():
        lines.append(f"k_diff,fast_cold supply_l={where},300,,schematic\n")
        lines.append(f"k_common,fast_cold supply_l={where},9000,,schematic\n")
        lines.append(f"ringdown,fast_cold supply_l={where},{late},ns,schematic\n")
        lines.append(f"bias_loop_margin,fast_cold supply_l={where},94,deg,schematic\n")
        lines.append(f"pdc_quiescent,fast_cold supply_l={where},63,mW,schematic\n")
    path.write_text("".join(lines))


def test_every_point_holds(tmp_path, measure):
    write(tmp_path / "values.csv", {"0.0": 0.2, "200p": 0.2, "400p": 0.3, "1n": 0.4})
    code, figures, error = measure(feedlimit.main, [str(tmp_path / "values.csv")])
    assert code == 0
    assert figures == {"largest_feed_nh": 1.0, "sweep_top_nh": 1.0}
    assert "at least 1 nH" in error


def test_first_miss_ends_the_range(tmp_path, measure):
    write(tmp_path / "values.csv", {"0.0": 0.2, "200p": 0.2, "400p": 3.5, "1n": 0.4})
    code, figures, _ = measure(feedlimit.main, [str(tmp_path / "values.csv")])
    assert code == 0
    assert figures["largest_feed_nh"] == 0.2


def test_missing_row_is_a_miss(tmp_path, measure):
    path = tmp_path / "values.csv"
    write(path, {"0.0": 0.2, "200p": 0.2})
    text = path.read_text().replace("k_common,fast_cold supply_l=200p,9000,,schematic\n", "")
    path.write_text(text)
    code, figures, error = measure(feedlimit.main, [str(path)])
    assert figures["largest_feed_nh"] == 0.0
    assert "k_common not run" in error


def test_lowest_point_missing(tmp_path, measure):
    write(tmp_path / "values.csv", {"0.0": 1.5})
    code, figures, error = measure(feedlimit.main, [str(tmp_path / "values.csv")])
    assert code == 1
    assert "lowest inductance" in error


def test_worst_corner_of_a_point_stands_for_it(tmp_path, measure):
    path = tmp_path / "values.csv"
    write(path, {"0.0": 0.2, "200p": 0.2, "400p": 0.3})
    # a second corner that holds at 0 and 200 pH and misses at 400 pH
    with path.open("a") as handle:
        for where, late, k in (("0.0", 0.2, 200), ("200p", 0.3, 150), ("400p", 0.4, 0.9)):
            handle.write(f"k_diff,slow_hot supply_l={where},{k},,schematic\n")
            handle.write(f"ringdown,slow_hot supply_l={where},{late},ns,schematic\n")
    code, figures, error = measure(feedlimit.main, [str(path)])
    assert code == 0
    assert figures["largest_feed_nh"] == 0.2
    assert "k_diff = 0.9" in error
