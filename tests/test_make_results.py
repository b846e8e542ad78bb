# Results table tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import make_results  # noqa: E402


def write_wire2(folder, corner, text, name=None):
    run = folder / corner / "spec" / "blocks" / (name or f"{corner}_wire_2.0")
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def cells(text, label, source):
    """The corner cells of the line with this label and source."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {label}" and lines[index + 1] == f"     - {source}":
            return [cell[len("     - "):] for cell in lines[index + 2:index + 6]]
    raise AssertionError(f"no line {label} from {source}")


def signoff_runs():
    blocks = {corner: {"race_ps": 20.0 + index, "kick_mv": 0.1 * (index + 1)}
              for index, corner in enumerate(make_results.CORNERS)}
    frontend = {}
    for index, corner in enumerate(make_results.CORNERS):
        frontend[corner] = {"return_loss_db": 14.0 + index, "model_ctle_peaking_db": 7.0}
        frontend[f"{corner}_wire_2"] = {"return_loss_db": 13.5 + index,
                                        "model_ctle_peaking_db": 6.9}
    return {"blocks": blocks, "frontend": frontend, "lane": {}, "offset": {}}


def test_wire_table_takes_blocks_at_wire_2_from_make_wire2(tmp_path):
    print("doubled-wire table with blocks runs of make wire2 at tt and ss_hot")
    write_wire2(tmp_path, "tt", "race_ps = 27.7\nkick_mv = 0.25\ncpu_s = 190\n")
    write_wire2(tmp_path, "ss_hot", "race_ps = 38.8\nkick_mv = 0.4\ncpu_s = 201\n")
    runs = signoff_runs()
    runs["blocks"].update(make_results.wire2_runs(tmp_path))
    text = make_results.wire_table(runs)
    assert "'make wire2'" in text.splitlines()[0]
    assert cells(text, "window race (ps)", "schematic") == [
        "20.0 / 27.7", "21.0 / 38.8", "22.0 / not run", "23.0 / not run"]
    assert cells(text, "kick on the next bank (mV)", "schematic") == [
        "0.10 / 0.25", "0.20 / 0.40", "0.30 / not run", "0.40 / not run"]

    # the front end at wire 2 still comes from the sign-off's own runs
    assert cells(text, "return loss to 8 GHz (dB)", "schematic") == [
        "14.00 / 13.50", "15.00 / 14.50", "16.00 / 15.50", "17.00 / 16.50"]
    assert cells(text, "CTLE peaking, code 7 (dB)", "model") == ["7.00 / 6.90"] * 4


def test_wire2_runs_of_an_empty_folder_are_not_run(tmp_path):
    print("doubled-wire table before make wire2 has run")
    assert make_results.wire2_runs(tmp_path / "missing") == {}
    runs = signoff_runs()
    text = make_results.wire_table(runs)
    assert cells(text, "window race (ps)", "schematic")[0] == "20.0 / not run"


def test_wire2_runs_refuse_a_run_at_another_wire_load(tmp_path):
    print("a run of make wire2 that was made at wire 1")
    write_wire2(tmp_path, "tt", "race_ps = 25.6\ncpu_s = 190\n", name="tt")
    with pytest.raises(SystemExit):
        make_results.wire2_runs(tmp_path)


def test_wire2_runs_refuse_two_runs_of_one_corner(tmp_path):
    print("two blocks runs of one corner under make wire2")
    write_wire2(tmp_path, "tt", "race_ps = 27.7\n")
    write_wire2(tmp_path, "tt", "race_ps = 27.9\n", name="tt_wire_2_temp_25")
    with pytest.raises(SystemExit):
        make_results.wire2_runs(tmp_path)


def test_wire2_runs_refuse_a_run_that_did_not_finish(tmp_path):
    print("a run of make wire2 that stopped before its figures")
    write_wire2(tmp_path, "tt", "slicer, trim and latch\nsimulation failed: hold deck\n")
    with pytest.raises(SystemExit):
        make_results.wire2_runs(tmp_path)


def test_wire2_runs_refuse_a_run_at_wire_20(tmp_path):
    print("a run of make wire2 at a wire load of 20")
    write_wire2(tmp_path, "tt", "race_ps = 25.6\ncpu_s = 190\n", name="tt_wire_20")
    with pytest.raises(SystemExit):
        make_results.wire2_runs(tmp_path)


def test_table_leaves_out_the_columns_of_runs_not_made():
    print("blocks table with runs at tt and ss_hot only, one figure missing at ss_hot")
    rows = [("race_ps", "window race (ps)", "{:.1f}"), ("kick_mv", "kick (mV)", "{:.2f}")]
    figures = {"tt": {"race_ps": 25.6, "kick_mv": 0.01}, "ss_hot": {"race_ps": 35.6}}
    text = make_results.table("Blocks", rows, figures, ["tt", "ss_hot", "tt_wire_2"])
    lines = text.splitlines()
    assert lines[3:6] == ["   * - Figure", "     - tt", "     - ss_hot"]
    assert "wire 2" not in text
    assert lines[lines.index("   * - window race (ps)") + 1:][:2] == ["     - 25.6", "     - 35.6"]
    assert lines[lines.index("   * - kick (mV)") + 1:][:2] == ["     - 0.01", "     - not run"]
