import re

import pytest

from scripts import trim


def corner_lookup(text, temperature):
    """The code that the table deck's trim source picks at one temperature."""
    line = next(line for line in text.splitlines() if line.startswith("Btrim_code"))
    expression = line.split("V = ", 1)[1].replace("{trim_code} < 0 ?", "").rsplit(": {trim_code}", 1)[0]
    expression = expression.replace("temper", str(temperature))
    while "?" in expression:
        expression = re.sub(r"\((\S+) < (\S+) \? (\d+) : (\d+)\)",
                            lambda m: m.group(3) if float(m.group(1)) < float(m.group(2))
                            else m.group(4), expression)
    return int(expression)


def test_factor_runs_in_steps_of_five_percent():
    assert trim.factor(0) == pytest.approx(0.80)
    assert trim.factor(4) == pytest.approx(1.00)
    assert trim.factor(15) == pytest.approx(1.55)
    assert trim.factor(9) - trim.factor(8) == pytest.approx(0.05)


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_factor_refuses_codes_outside_four_bits(code):
    with pytest.raises(ValueError):
        trim.factor(code)


def test_unknown_corner_has_no_code():
    with pytest.raises(KeyError):
        trim.corner_code("nokit_corner")


def test_table_deck_picks_each_corner_by_its_temperature():
    text = trim.table_deck()
    for corner, temperature in trim.TEMPERATURES.items():
        assert corner_lookup(text, temperature) == trim.CODES[corner]


def test_table_deck_drives_four_bits():
    text = trim.table_deck()
    for bit in range(trim.BITS):
        assert re.search(rf"^Btrim{bit} trim{bit}_source 0 V = v\(vdd\) \* \(floor\(v\(trim_code_v\) / "
                         rf"{2 ** bit} \+ 0\.01\) - 2 \* floor\(v\(trim_code_v\) / {2 ** (bit + 1)} ",
                         text, re.MULTILINE)


def test_committed_table_deck_matches_the_table():
    assert trim.main(["--check"]) == 0


def test_changed_table_deck_fails_the_check(tmp_path, monkeypatch):
    changed = tmp_path / "trim_code.inc"
    changed.write_text(trim.table_deck().replace("temper < ", "temper <= "))
    monkeypatch.setattr(trim, "TABLE_DECK", changed)
    assert trim.main(["--check"]) == 1
    monkeypatch.setattr(trim, "TABLE_DECK", tmp_path / "missing.inc")
    assert trim.main(["--check"]) == 1


@pytest.mark.parametrize("corner", sorted(trim.CODES))
def test_committed_model_parameters_were_taken_at_the_corner_code(corner):
    text = (trim.ROOT / "model" / "params" / f"{corner}.txt").read_text()
    codes = re.findall(r"^trim_code\s+(\S+)\s*$", text, re.MULTILINE)
    assert codes == [str(trim.CODES[corner])]
