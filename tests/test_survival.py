import json

import pytest

from batwire import characterise, survival


def test_report_counts_every_code_and_names_the_first_lost():
    counts = {code: (4, 0) for code in range(64)}
    counts[48] = (4, 4)
    counts[50] = (4, 1)
    figures, lost = characterise.survival_report(counts)
    assert figures == {"counted_edges": 256, "lost_edges": 5, "lost_codes": 2, "first_lost_code": 48}
    assert lost == {48: 4, 50: 1}


def test_report_of_a_line_that_loses_nothing():
    figures, lost = characterise.survival_report({code: (4, 0) for code in range(64)})
    assert figures["lost_edges"] == 0 and figures["first_lost_code"] == 64 and not lost


def write_run(folder, name, share):
    run = folder / "out" / "spec" / "survival" / name
    run.mkdir(parents=True)
    (run / "survival.json").write_text(json.dumps({"condition": name, "lost_share": share}))


def test_tables_from_the_runs(tmp_path):
    write_run(tmp_path, "tt_25C_1v80", [0.0] * 48 + [1.0] * 16)
    write_run(tmp_path, "tt_25C_1v80_vdd_1.71", [0.0] * 42 + [1.0] * 22)
    tables = survival.read_tables(tmp_path)
    assert sorted(tables) == ["tt_25C_1v80", "tt_25C_1v80_vdd_1.71"]
    assert tables["tt_25C_1v80_vdd_1.71"].index(1.0) == 42


@pytest.mark.parametrize("share", [[0.0] * 63, [0.0] * 63 + [1.5], "none"])
def test_short_or_garbled_tables_fail(tmp_path, share):
    write_run(tmp_path, "ss_105C_1v71", share)
    with pytest.raises(survival.CollectError, match="ss_105C_1v71"):
        survival.read_tables(tmp_path)


def test_a_table_that_is_not_there_fails(tmp_path):
    path = tmp_path / "survival.json"
    path.write_text(json.dumps({"lost_share": {"tt_25C_1v80": [0.0] * 64}}))
    assert survival.load_table("tt_25C_1v80", path) == [0.0] * 64
    with pytest.raises(survival.CollectError, match="no condition ff_m10C_1v89"):
        survival.load_table("ff_m10C_1v89", path)
    with pytest.raises(survival.CollectError, match="unreadable"):
        survival.load_table("tt_25C_1v80", tmp_path / "missing.json")


def test_the_logic_bench_table_is_committed():
    from batwire import logicbench
    share = survival.load_table(logicbench.LOW_SUPPLY)
    assert len(share) == 64 and all(0 <= value <= 1 for value in share)
