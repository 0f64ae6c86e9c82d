import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)

ALL_BENCHES = set(rows.BENCHES)
HEADER = "row,where,value,unit,netlist\n"


def lines_of(csv_path, run_benches=ALL_BENCHES, pending=frozenset()):
    specs = rows.load_rows()
    text = rows.table(specs, rows.read_values(csv_path, specs), "abc1234", run_benches, pending)
    return {line.split(" | ")[0].lstrip("| ").split(" (")[0]: line.split(" | ")
            for line in text.splitlines() if line.startswith("| ") and "---" not in line}


def write_case(tmp_path, *lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# known answers

def test_figures_of_the_small_run():
    table = lines_of(CASES / "rows_values.csv")
    assert table["range_low"][1:6] == ["<= 3.0 GHz", "1.98", "", "2.29", "1.27"]
    assert table["range_high"][2:5] == ["5.95", "7.09", ""]
    assert table["divider_speed"][2] == ">= 13.2"
    assert table["pump_powerup_mismatch"][2] == "18.7"
    assert table["power"][2:5] == ["0.579", "", ""]
    assert table["lock_corners"][4] == "-2.82"
    assert table["ref_spur"][3] == "-67.9"
    assert table["logic_cases"][1:3] == [">= 8", "17"]


def test_several_values_give_their_range_in_either_order():
    table = lines_of(CASES / "rows_values.csv")
    assert table["bandwidth"][1:6] == ["6 to 14 MHz", "8.53 to 8.73", "8.47 to 8.6", "", "7.16 to 8.47"]


def test_a_missing_value_is_blank_never_zero():
    table = lines_of(CASES / "rows_values.csv")
    assert table["hop"][2:5] == ["35.3", "", ""]
    assert table["range_low"][3] == ""
    assert "no figure at ss and ff" in table["hop"][6]
    assert "no figure at ss" in table["range_low"][6]


def test_marks_views_and_notes():
    table = lines_of(CASES / "rows_values.csv")
    assert table["jitter_stretch"][0] == "| jitter_stretch (stretch, estimate)"
    assert table["pump_mismatch"][0] == "| pump_mismatch (project)"
    assert table["range_low"][6] == "osc, schematic, no figure at ss |"
    assert table["bandwidth"][6].startswith("model, no figure at ff")
    assert table["jitter"][6].startswith("model, noise budget,")
    assert table["model_agreement"][6].startswith("loop, schematic and model, whole top")
    assert table["logic_bench"][6].startswith("logic, RTL,")
    # rows with one corner print blanks at the others
    assert table["lock_typical"][3:5] == ["", ""]
    assert table["preset_settle"][2] == "" and table["preset_settle"][4] == ""


def test_rows_of_a_bench_newer_than_the_run():
    table = lines_of(CASES / "rows_values.csv", ALL_BENCHES - {"flow"})
    assert table["flow_setup"][2:6] == ["", "", "", ""]
    assert "the run predates the flow bench" in table["flow_setup"][6]
    assert "no figure in this run" in table["bringup"][6]


def test_numbers():
    assert rows.number("126.0") == "126"
    assert rows.number("138.7") == "139"
    assert rows.number("0.05101") == "0.0510"
    assert rows.number("0.5") == "0.5"
    assert rows.number("8.985") == "8.99"
    assert rows.number("-61.89") == "-61.9"
    assert rows.number("0") == "0"


# inputs that must fail

def test_a_garbled_line_fails():
    with pytest.raises(rows.RowsError, match=":3: 4 fields"):
        lines_of(CASES / "rows_values_garbled.csv")


@pytest.mark.parametrize("line, message", [
    ("range_low,tt,abc,GHz,schematic", "not a number"),
    ("range_low,tt,nan,GHz,schematic", "not a finite number"),
    ("range_low,tt,1977,MHz,schematic", "in 'MHz'"),
    ("range_lo,tt,1.977,GHz,schematic", "no row named"),
    ("power,ss,0.58,mW,schematic", "not judged at 'ss'"),
    ("range_low,tf,1.977,GHz,schematic", "not judged at 'tf'"),
    ("range_low,tt,1.977,GHz,extracted", "netlist is 'extracted'"),
])
def test_a_bad_value_fails(tmp_path, line, message):
    with pytest.raises(rows.RowsError, match=message):
        lines_of(write_case(tmp_path, line))


def test_a_missing_or_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("range_low,tt,1.977,GHz,schematic\n")
    with pytest.raises(rows.RowsError, match="first line"):
        lines_of(path)
    path.write_text("")
    with pytest.raises(rows.RowsError, match="first line"):
        lines_of(path)
    with pytest.raises(rows.RowsError, match="cannot read"):
        lines_of(tmp_path / "absent.csv")


def test_a_row_without_a_view_fails():
    row = {"name": "x", "figure": "osc.x", "about": "Something (layout)", "bench": "osc"}
    with pytest.raises(rows.RowsError, match="no view"):
        rows.view(row)
    row = {"name": "x", "figure": "osc.x", "about": "Something", "bench": "osc"}
    with pytest.raises(rows.RowsError, match="names no view"):
        rows.view(row)


# the files

def test_rewrite_changes_only_the_block():
    text = f"intro\n\n{rows.BEGIN}\nold table\n{rows.END}\n\nafter\n"
    new = rows.rewrite(text, "| a |")
    assert new == f"intro\n\n{rows.BEGIN}\n| a |\n{rows.END}\n\nafter\n"
    assert rows.rewrite(new, "| a |") == new
    with pytest.raises(rows.RowsError):
        rows.rewrite("no markers\n", "| a |")
    with pytest.raises(rows.RowsError):
        rows.rewrite(f"{rows.END}\n{rows.BEGIN}\n", "| a |")
    with pytest.raises(rows.RowsError):
        rows.rewrite(text + text, "| a |")


def test_command_writes_both_files_or_neither(tmp_path):
    files = [tmp_path / "a.md", tmp_path / "b.md"]
    for path in files:
        path.write_text(f"# x\n\n{rows.BEGIN}\n{rows.END}\n")
    assert rows.main(["--run", str(CASES / "rows_values.csv"), "--commit", "HEAD",
                      "--files", *map(str, files)]) == 0
    first = files[0].read_text()
    assert "on commit HEAD" in first and "| range_low | <= 3.0 GHz | 1.98 |" in first
    assert files[1].read_text() == first

    files[1].write_text("# no markers\n")
    assert rows.main(["--run", str(CASES / "rows_values.csv"), "--commit", "HEAD",
                      "--files", *map(str, files)]) == 1
    assert files[0].read_text() == first
    assert rows.main(["--run", str(CASES / "rows_values_garbled.csv"), "--commit", "HEAD",
                      "--files", str(files[0])]) == 1
    assert files[0].read_text() == first


def test_an_unknown_commit_fails():
    with pytest.raises(rows.RowsError, match="commit"):
        rows.benches_at("0000000000000000000000000000000000000000")


# unmet marks come from the pending list, never from the figures

def test_pending_rows_are_marked_and_others_are_not(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("zaptile:spec:pump_powerup_mismatch the reason\nhop the stretch reason\n"
                       "serial_port a part\n")
    keys = rows.pending_rows(pending)
    table = lines_of(CASES / "rows_values.csv", pending=keys)
    assert "unmet, in signoff/pending" in table["pump_powerup_mismatch"][6]
    assert "unmet, in signoff/pending" in table["hop"][6]
    assert "unmet" not in table["range_high"][6]
    assert "unmet" not in table["bandwidth"][6]


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.pending_rows(tmp_path / "absent")


def test_columns_follow_the_corners_of_the_limits():
    text = rows.table(rows.load_rows(), {}, "abc1234", ALL_BENCHES)
    assert "| row | limit | tt | ss | ff | ss_cold | bench, view |" in text
    assert rows.CORNERS == rows.corner_names()


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "x"\nfigure = "osc.f"\nmax = 1\n')
    with pytest.raises(RuntimeError):
        rows.corner_names(limits)
