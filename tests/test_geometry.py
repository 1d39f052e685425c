"""Finger patterns read from the built layouts."""

from pathlib import Path

import pytest

from cases import gates
from pegab import pattern, sizes

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"


def built(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} missing; run 'make layouts' first"
    return path


def finger_pitch(boxes):
    xs = sorted({round(box.center().x, 3) for box in boxes})
    return min(right - left for left, right in zip(xs, xs[1:]))


@pytest.mark.parametrize("entry", sizes.entries("centroid") + sizes.entries("diffpair"),
                         ids=lambda entry: entry["name"])
def test_every_device_is_centred(entry):
    nets = gates.channels_by_net(built(entry["name"]))
    devices = {net: boxes for net, boxes in nets.items() if net.startswith(("G", "IN"))}
    expected = entry.get("devices", 2)
    assert len(devices) == expected, f"found gate nets {sorted(nets)}"
    everything = [box for boxes in devices.values() for box in boxes]
    centre = gates.centroid(everything)
    half_pitch = finger_pitch(everything) / 2
    for net, boxes in sorted(devices.items()):
        point = gates.centroid(boxes)
        print(f"{entry['name']} {net}: centroid ({point.x:.3f}, {point.y:.3f}), "
              f"array centre ({centre.x:.3f}, {centre.y:.3f})", flush=True)
        assert abs(point.x - centre.x) <= half_pitch and abs(point.y - centre.y) <= half_pitch


@pytest.mark.parametrize("entry", sizes.entries("interdigitated"), ids=lambda entry: entry["name"])
def test_interdigitated_row_alternates(entry):
    order = gates.row_order(built(entry["name"]))
    print(entry["name"], " ".join(order), flush=True)
    labels = "ABCDEFGH"[:entry["devices"]]
    expected = pattern.interdigitated({label: 2 * entry["units"] for label in labels})
    names = {label: f"G{index + 1}" for index, label in enumerate(labels)}
    names[pattern.DUMMY] = "S"
    assert order == [names[label] for label in expected]
    # every device appears again before any device repeats a third pair
    core = order[1:-1]
    assert all(core[index] != core[index + 2] for index in range(0, len(core) - 2, 2))


@pytest.mark.parametrize("entry", sizes.mirrors(), ids=lambda entry: entry["name"])
def test_mirror_reference_sits_in_the_centre(entry):
    path = built(entry["name"])
    order = gates.row_order(path)
    assert order[0] == order[-1] == "S" and set(order[1:-1]) == {"REF"}

    # the reference drains straddle the row's centre
    stripes = gates.stripes_by_net(path)
    every = sorted(x for net, xs in stripes.items() if net != "B" for x in xs)
    centre = (every[0] + every[-1]) / 2
    pitch = min(right - left for left, right in zip(every, every[1:]))
    reference = stripes["REF"]
    print(entry["name"], {net: len(xs) for net, xs in stripes.items()}, "REF at", reference, flush=True)
    assert abs(sum(reference) / len(reference) - centre) <= pitch / 2
    assert len(stripes["OUT"]) == entry["ratio"] * len(reference)


def test_quad_with_odd_units_is_refused():
    with pytest.raises(pattern.PatternError, match="even count"):
        pattern.diff_pair_rows(3)
