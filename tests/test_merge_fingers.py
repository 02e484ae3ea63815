import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def merged():
    return merge_fingers.drop_floating(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_instance_with_their_mean_areas():
    fingers = [fields for fields in devices(merged()) if "w=8u" in fields]
    assert len(fingers) == 1
    values = dict(item.split("=") for item in fingers[0][6:])
    assert values["m"] == "2"
    # the second finger comes the other way round, so its as counts as ad
    assert float(values["ad"]) == 2.72e-12
    assert float(values["as"]) == 1.52e-12


def test_other_widths_stay_apart():
    assert [fields[0] for fields in devices(merged()) if "w=4u" in fields] == ["X2"]


def test_shorted_dummies_are_dropped():
    assert not [fields for fields in devices(merged()) if fields[1:5] == ["vdd"] * 4]


def test_capacitors_of_unconnected_nets_are_dropped():
    capacitors = [line.split()[0] for line in merged() if line.startswith("C")]
    assert capacitors == ["C0", "C1"]
