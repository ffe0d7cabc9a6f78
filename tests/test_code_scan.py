import json

import pytest

from bench import code_scan


def result(post, height, model_error=1.0, errors=0):
    return {"post": post, "bit_errors": errors, "bits_compared": 276, "eye_height_mv": height, "eye_width_ui": 0.78,
            "soa_warnings": 0, "model_prbs_height_mv": height * (1 + model_error / 100),
            "model_error_pct": model_error, "missing": {}}


@pytest.mark.parametrize("post, posts", [(32, [24, 28, 32, 36, 40]), (44, [36, 40, 44]), (3, [0, 3, 7, 11])])
def test_the_scan_steps_about_the_model_code_within_the_range(post, posts):
    assert code_scan.scanned_posts(post) == posts


def test_the_model_code_within_five_percent_of_the_best_is_met_in_both_orders():
    results = [result(28, 137.6), result(32, 153.3), result(36, 151.2)]
    for ordered in (results, results[::-1]):
        assert code_scan.verdict(ordered, 36)["share"] == pytest.approx(151.2 / 153.3)
        assert code_scan.verdict(ordered, 36)["best_post"] == 32
        assert code_scan.verdict(ordered, 36)["met"]


def test_a_model_code_under_ninety_five_percent_of_the_best_fails():
    results = [result(36, 151.2), result(40, 144.3), result(44, 126.2)]
    summary = code_scan.verdict(results, 44)
    assert summary["share"] == pytest.approx(126.2 / 151.2)
    assert not summary["met"]


def test_the_model_must_agree_at_every_scanned_code():
    results = [result(28, 137.6, 3.0), result(32, 153.3, 10.5), result(36, 151.2, 2.0)]
    for ordered in (results, results[::-1]):
        summary = code_scan.verdict(ordered, 32)
        assert summary["worst_error_pct"] == 10.5
        assert not summary["met"]


def test_bit_errors_at_the_model_code_fail():
    assert not code_scan.verdict([result(32, 153.3, errors=2), result(36, 120.0)], 32)["met"]


def test_an_unscanned_code_fails():
    with pytest.raises(SystemExit):
        code_scan.verdict([result(32, 153.3)], 36)


def write_corner(build, corner, post=32, drop=None):
    base = build / corner / "base"
    base.mkdir(parents=True)
    model = {"corner": corner, "codes": {"dcc_code": 176, "ffe_pre": 6, "ffe_post": post, "tx_en": 1},
             "proposed": [6, post], "dcd_ps": -0.14, "flags": [], "coded": {}}
    (base / "model.json").write_text(json.dumps(model))
    for scanned in code_scan.scanned_posts(post):
        folder = build / corner / f"post{scanned}"
        folder.mkdir()
        data = result(scanned, 150.0 - abs(scanned - post))
        if drop and scanned == post:
            del data[drop]
        (folder / "result.json").write_text(json.dumps(data))


def test_a_finished_corner_reads_and_its_table_marks_the_model_code(tmp_path):
    write_corner(tmp_path, "slow")
    model, results = code_scan.read_corner(tmp_path, "slow")
    lines = code_scan.corner_section("slow", model, results, code_scan.verdict(results, 32))
    assert "| 32 (model) | 0 | 276 | 150.0 | 0.780 | 151.5 | 1.00 | not taken |" in lines
    assert any("100.0% of the best scanned" in line for line in lines)


def test_a_run_without_the_model_figures_fails(tmp_path):
    write_corner(tmp_path, "slow", drop="model_error_pct")
    with pytest.raises(SystemExit):
        code_scan.read_corner(tmp_path, "slow")


def test_a_missing_model_bench_fails(tmp_path):
    write_corner(tmp_path, "slow")
    (tmp_path / "slow" / "base" / "model.json").unlink()
    with pytest.raises(SystemExit):
        code_scan.read_corner(tmp_path, "slow")
