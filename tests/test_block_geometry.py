"""Geometry checks on a block: each instance in place against its primitive, the block's own ring on the whole."""
import json
import os

import pytest

from hydroramp import cells
from hydroramp.checks import geometry

from gdsedit import Edit


def run(folder, name="ota"):
    return {c: (ok, text) for c, ok, text in geometry.run_block(folder, name)}


def edit(built):
    folder = built("ota")
    return folder, Edit(os.path.join(folder, "ota.gds"))


def failed(res):
    return {c for c, (ok, _) in res.items() if not ok}


def test_clean_ota_passes_every_check(built):
    res = run(built("ota"))
    assert not failed(res), res
    assert res["guard ring"][1] == "5 instances pass; block ptap ring closed on vss"


def test_input_pair_ring_removed_fails_guard_ring_with_the_outer_ring_present(built):
    folder, e = edit(built)
    e.remove_ring("ota_in_pair")
    e.save()
    res = run(folder)

    # The dummies lose their tie to vdd with the ring, so the pattern reads them as unknown too
    assert failed(res) == {"guard ring", "pattern"}
    text = res["guard ring"][1]
    assert text == "in_pair (ota_in_pair): no ntap ring round the devices", text


def test_outer_ring_removed_fails_guard_ring_on_the_block(built):
    folder, e = edit(built)
    e.remove_ring()
    e.save()
    ok, text = run(folder)["guard ring"]

    # The sink's and the cascode row's own ptap rings are found, but neither holds the whole block
    assert not ok and text.startswith("block ota: ptap ring's hole does not hold the finger at"), text


@pytest.mark.parametrize("dx", [5, -5])
def test_input_pair_finger_moved_one_grid_step_fails_centroid(built, dx):
    folder, e = edit(built)
    e.move(e.fingers("A", cell="ota_in_pair")[0], dx)
    e.save()
    res = run(folder)
    assert failed(res) == {"centroid"}
    assert res["centroid"][1].startswith("in_pair (ota_in_pair): row 1: worst group A"), res["centroid"][1]


def _reversed_instances(folder):
    """The expectation with its instances listed in the other order."""
    path = os.path.join(folder, "ota.expect.json")
    with open(path) as f:
        e = json.load(f)
    e["instances"].reverse()
    with open(path, "w") as f:
        json.dump(e, f)


@pytest.mark.parametrize("order", ["placed", "reversed"])
def test_two_instances_with_faults_are_each_named(built, order):
    """A 5 nm move in the input pair and a 50 nm move in the cascode row both fail centroid, and a ring removed
    from the sink fails guard ring (and pattern, its dummies untied), whichever instance the expectation lists
    first."""
    folder, e = edit(built)
    e.move(e.fingers("A", cell="ota_in_pair")[0], 5)
    e.move(e.fingers("B", cell="ota_cascode")[0], -50)
    e.remove_ring("ota_sink")
    e.save()
    if order == "reversed":
        _reversed_instances(folder)
    res = run(folder)
    assert failed(res) == {"centroid", "guard ring", "pattern"}
    text = res["centroid"][1]
    assert "in_pair (ota_in_pair): row 1: worst group A" in text and "cascode (ota_cascode): row 1" in text
    assert "sink" not in text
    for check in ("guard ring", "pattern"):
        assert res[check][1].startswith("sink (ota_sink): ") and ";" not in res[check][1]


def test_instance_moved_in_the_block_fails_every_check(built):
    folder, e = edit(built)
    e.move(e.instance("ota_load"), 0, 5)
    e.save()
    res = run(folder)
    assert failed(res) == set(res)
    assert all("load (ota_load): not placed at" in text for _, text in res.values())


@pytest.mark.parametrize("ext", [".gds", ".expect.json"])
def test_missing_file_fails_every_check(built, ext):
    folder = built("ota")
    os.remove(os.path.join(folder, "ota" + ext))
    res = run(folder)
    assert failed(res) == set(res)
    assert all("is missing" in text for _, text in res.values())


@pytest.mark.parametrize("text", ["", "{", "[]", '{"cell": "ota", "part": "pair"}',
                                  '{"cell": "ota", "part": "block", "ports": [], "rings": []}',
                                  '{"cell": "ota", "part": "block", "ports": [], "rings": [1], "instances": []}',
                                  '{"cell": "ota", "part": "block", "ports": [], "rings": [], "instances": [1]}'])
def test_garbled_expectation_fails_every_check(built, text):
    folder = built("ota")
    with open(os.path.join(folder, "ota.expect.json"), "w") as f:
        f.write(text)
    res = run(folder)
    assert failed(res) == set(res)


@pytest.mark.parametrize("field, value", [("trans", [0, 0]), ("trans", [0, 0, "R90"]), ("trans", None),
                                          ("nets", None), ("expect", {})])
def test_garbled_instance_fails_every_check(built, field, value):
    folder = built("ota")
    path = os.path.join(folder, "ota.expect.json")
    with open(path) as f:
        e = json.load(f)
    e["instances"][0][field] = value
    with open(path, "w") as f:
        json.dump(e, f)
    assert failed(run(folder)) == set(geometry.SHORT)


def test_expectation_of_another_description_fails_every_check(built, monkeypatch):
    folder = built("ota")
    block = cells.BLOCKS["ota"]
    rewired = tuple(i if i.name != "load" else type(i)(i.name, i.cell, i.part, i.record,
                                                        tuple((p, "ref2" if n == "ref" else n) for p, n in i.nets))
                    for i in block.instances)
    monkeypatch.setitem(cells.BLOCKS, "ota", type(block)(block.name, block.ports, rewired, block.rows, block.rings,
                                                         block.tracks))
    res = run(folder)
    assert failed(res) == set(res)
    assert all("another description of ota" in text and "instance load" in text for _, text in res.values())


def test_main_checks_blocks_with_the_catalogue(capsys):
    assert geometry.main(["--gds", os.path.join(os.path.dirname(__file__), "..", "build", "gds"), "ota"]) == 0
    out = capsys.readouterr().out
    assert "pass ring ota: 5 instances pass; block ptap ring closed on vss" in out


def test_expectation_with_other_rings_fails_every_check(built):
    folder = built("ota")
    path = os.path.join(folder, "ota.expect.json")
    with open(path) as f:
        e = json.load(f)
    e["rings"] = [{"kind": "ntap", "net": "vdd"}]
    with open(path, "w") as f:
        json.dump(e, f)
    res = run(folder)
    assert failed(res) == set(res)
    assert all("other rings than ota has now" in text for _, text in res.values())
