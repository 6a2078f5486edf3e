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
