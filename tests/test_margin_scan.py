import json

import pytest

from bench import margin_scan


def write_result(build, post, **changes):
    result = {"post": post, "bit_errors": 0, "bits_compared": 254, "eye_height_mv": 120.0 + post,
              "eye_width_ui": 0.8, "soa_warnings": 0, "missing": {}}
    result.update(changes)
    folder = build / f"post{post}"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result))


def test_results_in_post_order_and_logic_code_marked(tmp_path):
    write_result(tmp_path, 40)
    write_result(tmp_path, 36)
    results = margin_scan.read_results(tmp_path, [36, 40])
    assert [result["post"] for result in results] == [36, 40]
    text = margin_scan.table(results, 40, "slow", "schematic", "make margin-scan")
    assert "| 40 (logic) | 0 | 254 | 160.0 |" in text
    assert "| 36 | 0 | 254 | 156.0 |" in text


def test_missing_result_fails(tmp_path):
    write_result(tmp_path, 36)
    with pytest.raises(SystemExit):
        margin_scan.read_results(tmp_path, [36, 40])


def test_garbled_or_incomplete_result_fails(tmp_path):
    (tmp_path / "post36").mkdir()
    (tmp_path / "post36" / "result.json").write_text("{not json")
    with pytest.raises(SystemExit):
        margin_scan.read_results(tmp_path, [36])
    write_result(tmp_path, 40)
    data = json.loads((tmp_path / "post40" / "result.json").read_text())
    del data["eye_width_ui"]
    (tmp_path / "post40" / "result.json").write_text(json.dumps(data))
    with pytest.raises(SystemExit):
        margin_scan.read_results(tmp_path, [40])


def test_result_of_another_code_fails(tmp_path):
    write_result(tmp_path, 36, eye_width_ui=0.8)
    path = tmp_path / "post36" / "result.json"
    path.write_text(path.read_text().replace('"post": 36', '"post": 38'))
    with pytest.raises(SystemExit):
        margin_scan.read_results(tmp_path, [36])
