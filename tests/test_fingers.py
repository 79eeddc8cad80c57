import pytest

from scripts import fingers

CASE = "tests/cases/fingers_extracted.spice"


def read_case():
    with open(CASE) as handle:
        return handle.read()


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


def sizes(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_instance():
    text, before, after = fingers.merge_fingers(read_case())
    devices = instances(text)
    assert (before, after) == (5, 3)
    assert sizes(devices["X0"])["m"] == "3"
    assert sizes(devices["X0"])["w"] == "2"
    assert "X1" not in devices and "X2" not in devices
    assert "m" not in sizes(devices["X3"])


def test_junctions_are_kept_on_their_own_net():
    text, _, _ = fingers.merge_fingers(read_case())
    load = sizes(instances(text)["X0"])
    # drain OUT carries 0.6 + 0.6 + 0.3 over three fingers, source VDD 0.3 + 0.3 + 0.3
    assert float(load["ad"]) * 3 == pytest.approx(1.5)
    assert float(load["as"]) * 3 == pytest.approx(0.9)
    assert float(load["pd"]) * 3 == pytest.approx(7.5)


def test_other_elements_pass_through_inside_the_cell():
    text, _, _ = fingers.merge_fingers(read_case())
    lines = text.splitlines()
    assert "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=10" in lines
    assert "C0 OUT VSS 1.5e-15" in lines
    assert lines.index(".ends cell") > lines.index("C0 OUT VSS 1.5e-15")
    assert all(lines.index(".ends cell") > lines.index(" ".join(fields))
               for fields in instances(text).values())


def test_garbled_size_fails():
    with pytest.raises(fingers.NetlistError, match="unreadable size"):
        fingers.merge_fingers(read_case().replace("w=1 l=0.5", "w=one l=0.5", 1))


def test_missing_ends_fails():
    with pytest.raises(fingers.NetlistError, match=".ends"):
        fingers.merge_fingers(read_case().replace(".ends cell", ""))


def test_missing_file_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error" in capsys.readouterr().err
