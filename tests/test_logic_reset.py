import pytest

import logic_reset
from logic_reset import ResetTestError, parse

KNOWN = "0" * 27


def lines(**bits):
    text = [f"outputs {label} {bits.get(label, KNOWN)}" for label in logic_reset.LABELS]
    return "\n".join(text + ["done"])


def test_reset_leaves_no_output_unknown(tmp_path):
    assert logic_reset.run(tmp_path) == (0, 27)


def test_unknown_bits_are_counted_once_across_checks():
    after = "x" + "0" * 25 + "z"
    calibrating = "x" + "0" * 24 + "x0"
    assert parse(lines(after_reset=after, calibrating=calibrating)) == (3, 27)


def test_garbled_or_short_output_fails():
    with pytest.raises(ResetTestError):
        parse(lines().replace("done", ""))
    with pytest.raises(ResetTestError):
        parse(lines(in_reset="0" * 26))
    with pytest.raises(ResetTestError):
        parse(lines() + "\nsegmentation fault")
    with pytest.raises(ResetTestError):
        parse("\n".join(lines().splitlines()[1:]))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetTestError):
        logic_reset.run(tmp_path)
