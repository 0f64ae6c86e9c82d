import pytest

import logic_reset
from logic_reset import ResetTestError, parse

KNOWN = {"outputs": "0" * 29, "state": "0" * 779}


def lines(**bits):
    text = []
    for label in logic_reset.LABELS:
        for kind in ("outputs", "state"):
            text.append(f"{kind} {label} {bits.get(kind + '_' + label, KNOWN[kind])}")
    return "\n".join(text + ["done"])


def test_reset_leaves_no_output_or_flop_unknown(tmp_path):
    assert logic_reset.run(tmp_path) == {"outputs": (0, 29), "state": (0, 779)}


def test_unknown_bits_are_counted_once_across_checks():
    after = "x" + "0" * 27 + "z"
    calibrating = "x" + "0" * 26 + "x0"
    stopped = "0" * 778 + "x"
    result = parse(lines(outputs_after_reset=after, outputs_calibrating=calibrating,
                         state_stopped=stopped, state_in_reset=stopped))
    assert result == {"outputs": (3, 29), "state": (1, 779)}


def test_an_unknown_flop_in_the_stopped_reset_counts():
    assert parse(lines(state_stopped="x" * 3 + "0" * 776))["state"] == (3, 779)


def test_garbled_or_short_output_fails():
    with pytest.raises(ResetTestError):
        parse(lines().replace("done", ""))
    with pytest.raises(ResetTestError):
        parse(lines(outputs_in_reset="0" * 28))
    with pytest.raises(ResetTestError):
        parse(lines(state_after_stopped="0" * 778))
    with pytest.raises(ResetTestError):
        parse(lines() + "\nsegmentation fault")
    with pytest.raises(ResetTestError):
        parse("\n".join(lines().splitlines()[1:]))
    with pytest.raises(ResetTestError):
        parse("\n".join(line for line in lines().splitlines() if "stopped" not in line))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetTestError):
        logic_reset.run(tmp_path)
