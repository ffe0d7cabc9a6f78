import pytest

from bench import logic
from tb import reference

CASES = {"test_one": 1, "test_two": 2}


def results(path, cases):
    body = "".join(
        f'<testcase classname="tb.test_logic" name="{name}">{"<failure/>" if failed else ""}</testcase>'
        for name, failed in cases
    )
    path.write_text(f'<?xml version="1.0"?><testsuites><testsuite name="tb.test_logic">{body}</testsuite></testsuites>')
    return path


# RESULTS OF THE COCOTB RUN
def test_all_cases_passing_count_no_failure(tmp_path):
    path = results(tmp_path / "results.xml", [("test_one", False), ("test_two/level=0", False), ("test_two/level=1", False)])
    assert logic.count_failures(path, CASES) == (0, [], True)


def test_a_failed_case_counts_once(tmp_path):
    path = results(tmp_path / "results.xml", [("test_one", False), ("test_two/level=0", True), ("test_two/level=1", False)])
    failures, notes, complete = logic.count_failures(path, CASES)
    assert (failures, notes, complete) == (1, ["test_two/level=0: failed"], True)


def test_a_case_that_did_not_run_is_a_failure(tmp_path):
    path = results(tmp_path / "results.xml", [("test_two/level=1", False)])
    failures, notes, complete = logic.count_failures(path, CASES)
    assert failures == 2 and not complete
    assert any("test_one" in note for note in notes) and any("1 of 2" in note for note in notes)


def test_missing_results_fail_every_case(tmp_path):
    failures, notes, complete = logic.count_failures(tmp_path / "results.xml", CASES)
    assert failures == 3 and "no results file" in notes[0] and not complete


def test_garbled_results_fail_every_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    failures, notes, complete = logic.count_failures(path, CASES)
    assert failures == 3 and "unreadable" in notes[0] and not complete


def test_unknown_outputs_missing_or_garbled_give_no_figure(tmp_path):
    assert logic.unknown_outputs(tmp_path) is None
    (tmp_path / logic.UNKNOWN_FILE).write_text('{"unknown": 3}')
    assert logic.unknown_outputs(tmp_path) is None
    (tmp_path / logic.UNKNOWN_FILE).write_text('{"unknown_outputs": ["ready", "word50"]}')
    assert logic.unknown_outputs(tmp_path) == 2


def test_every_listed_case_exists_in_the_bench():
    text = (logic.ROOT / "tb" / "test_logic.py").read_text()
    for case in logic.CASES:
        assert f"async def {case}(" in text, case


# REFERENCE MODELS
@pytest.mark.parametrize("byte, control, disparity, code", [
    (0xBC, True, -1, "0011111010"),    # K28.5
    (0xBC, True, 1, "1100000101"),
    (0x00, False, -1, "1001110100"),   # D0.0
    (0xE7, False, 1, "0001110001"),    # D7.7
    (0xF1, False, -1, "1000110111"),   # D17.7 takes the alternate 7 at RD-
    (0xF1, False, 1, "1000110001"),
    (0xEB, False, 1, "1101001000"),    # D11.7 takes the alternate 7 at RD+
])
def test_reference_encodes_known_characters(byte, control, disparity, code):
    assert reference.encode(byte, control, disparity)[0] == code


def test_reference_refuses_a_control_character_outside_the_code():
    with pytest.raises(ValueError):
        reference.encode(0x00, True, -1)


def test_reference_rule_check_finds_a_long_run_and_a_wrong_disparity():
    assert reference.code_rule_breaks(["0011111010", "1100000101"]) == []
    assert any("run of 6" in item for item in reference.code_rule_breaks(["0011111010", "0000001111"]))
    assert any("sub-block" in item for item in reference.code_rule_breaks(["0011111010", "0011111010"]))


def test_reference_prbs_periods_and_start():
    assert reference.prbs_bits(7, 14) == [1] * 7 + [0] * 6 + [1]
    seven = reference.prbs_bits(7, 254)
    assert seven[:127] == seven[127:] and seven[:63] != seven[63:126]
    fifteen = reference.prbs_bits(15, 2 * 32767)
    assert fifteen[:32767] == fifteen[32767:] and sum(fifteen[:32767]) == 16384
    with pytest.raises(ValueError):
        reference.prbs_bits(9, 10)
