import pytest

from arcgm import sizing as sizing_file


def one_device(name="m2", **values):
    table = {"model": "nfet_01v8", "w": 14.64, "l": 0.33, "fingers": 8}
    table.update(values)
    return {"device": {name: table}}


def test_generator_minimum_finger_and_length_are_accepted():
    part = sizing_file.device(one_device(), "m2")
    assert (part.finger_width, part.l, part.fingers) == (1830, 330, 8)


def test_kit_minimum_is_accepted_where_no_cell_draws_the_role():
    part = sizing_file.device(one_device("spare", w=3.36, l=0.15), "spare")
    assert (part.finger_width, part.l) == (420, 150)


# m1 and m4 rows carry three tracks, m2 and m3 rows four
@pytest.mark.parametrize("name, model, finger_width", [
    ("m1", "nfet_01v8_lvt", 1.465), ("m2", "nfet_01v8", 1.825), ("m3", "pfet_01v8", 1.825), ("m4", "pfet_01v8", 1.465),
])
def test_finger_just_under_the_generator_minimum_is_refused(name, model, finger_width):
    with pytest.raises(sizing_file.SizingError) as error:
        sizing_file.device(one_device(name, model=model, w=round(finger_width * 8, 3)), name)
    assert f"{name}: finger width {finger_width:g} um is under the {finger_width + 0.005:g} um" in str(error.value)


def test_length_just_under_the_generator_minimum_is_refused():
    with pytest.raises(sizing_file.SizingError, match="m2: l = 0.325 um is under the 0.33 um"):
        sizing_file.device(one_device(l=0.325), "m2")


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
    ("m4", {"model": "pfet_01v8", "fingers": 7, "w": 12.81}, ["m4", "fingers = 7", "multiple of 2"]),
    ("m1", {"fingers": 10, "w": 18.3}, ["m1", "fingers = 10", "multiple of 4"]),
])
def test_a_device_that_breaks_its_role_is_refused(name, values, words):
    with pytest.raises(sizing_file.SizingError) as error:
        sizing_file.device(one_device(name, **values), name)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("name, model, fingers", [("m1", "nfet_01v8_lvt", 4), ("m4", "pfet_01v8", 2), ("casn_diode", "nfet_01v8", 1)])
def test_the_least_finger_count_of_a_role_is_accepted(name, model, fingers):
    table = {"model": model, "w": round(1.47 * fingers, 2), "l": 0.33, "fingers": fingers}
    assert sizing_file.device({"device": {name: table}}, name).fingers == fingers


def test_series_fingers_are_read_and_a_garbled_flag_is_refused():
    sizing = one_device("casn_diode", w=12.0, l=4.0, fingers=4, series=True)
    assert sizing_file.device(sizing, "casn_diode").series
    sizing["device"]["casn_diode"]["series"] = "yes"
    with pytest.raises(sizing_file.SizingError, match="casn_diode: series = 'yes' must be true or false"):
        sizing_file.device(sizing, "casn_diode")


def test_a_drawn_row_in_series_is_refused():
    with pytest.raises(sizing_file.SizingError, match="m2: the m2 row draws its fingers side by side"):
        sizing_file.device(one_device("m2", series=True), "m2")
