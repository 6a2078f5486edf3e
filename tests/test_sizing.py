import pytest

from arcgm import sizing as sizing_file


def one_device(**values):
    table = {"model": "nfet_01v8", "w": 3.36, "l": 0.15, "fingers": 8}
    table.update(values)
    return {"device": {"m2": table}}


def test_kit_minimum_finger_and_length_are_accepted():
    part = sizing_file.device(one_device(), "m2")
    assert (part.finger_width, part.l, part.fingers) == (420, 150, 8)


@pytest.mark.parametrize("values, words", [
    ({"w": 3.32}, ["m2", "finger width 0.415 um", "0.42 um"]),
    ({"l": 0.145}, ["m2", "l = 0.145", "0.15 um"]),
    ({"fingers": 0}, ["m2", "fingers = 0"]),
    ({"fingers": 2.0}, ["m2", "fingers = 2.0"]),
    ({"w": 3.361}, ["m2", "w = 3.361", "grid"]),
    ({"w": "3.36"}, ["m2", "not a number"]),
    ({"model": "nokit_nfet"}, ["m2", "nokit_nfet"]),
])
def test_values_just_past_a_limit_are_refused(values, words):
    with pytest.raises(sizing_file.SizingError) as error:
        sizing_file.device(one_device(**values), "m2")
    for word in words:
        assert word in str(error.value)


def test_missing_field_is_named():
    sizing = one_device()
    del sizing["device"]["m2"]["l"]
    with pytest.raises(sizing_file.SizingError, match="m2: l is missing"):
        sizing_file.device(sizing, "m2")


@pytest.mark.parametrize("name, values, words", [
    ("m3", {"model": "nfet_01v8"}, ["m3", "nfet_01v8 is not a PMOS"]),
    ("m1", {"model": "pfet_01v8"}, ["m1", "pfet_01v8 is not an NMOS"]),
    ("m4", {"model": "pfet_01v8", "fingers": 7, "w": 2.94}, ["m4", "fingers = 7", "multiple of 2"]),
    ("m1", {"fingers": 10, "w": 4.2}, ["m1", "fingers = 10", "multiple of 4"]),
])
def test_a_device_that_breaks_its_role_is_refused(name, values, words):
    table = {"model": "nfet_01v8", "w": 3.36, "l": 0.15, "fingers": 8}
    table.update(values)
    with pytest.raises(sizing_file.SizingError) as error:
        sizing_file.device({"device": {name: table}}, name)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("name, model, fingers", [("m1", "nfet_01v8_lvt", 4), ("m4", "pfet_01v8", 2), ("m5", "nfet_01v8", 1)])
def test_the_least_finger_count_of_a_role_is_accepted(name, model, fingers):
    table = {"model": model, "w": 0.42 * fingers, "l": 0.15, "fingers": fingers}
    assert sizing_file.device({"device": {name: table}}, name).fingers == fingers
