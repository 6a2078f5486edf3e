import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arcgm.lut import pelgrom
from arcgm.lut.grid import DEVICES, LutError

CASES = Path(__file__).resolve().parent / "cases" / "lut"
GEOMETRIES = ((3.0, 0.5), (3.0, 1.0), (3.0, 4.0))
GM_OVER_ID = 6.0

# the kit scales the nfet_01v8 mismatch by (a*8/l + b) * (c*7/w + d) * (e*56/(w*l) + f)
SCALED_DELVTO = re.compile(
    r"swx_vth\*\(([\d.]+)\*8/l\+([\d.]+)\)\*\(([\d.]+)\*7/w\+([\d.]+)\)\*\(([\d.]+)\*56/\(w\*l\)\+([\d.]+)\)"
)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's mismatch constants can't be read"
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"


def standard_normal(count, phase):
    values = np.sin(np.arange(count) * 2.399 + phase)
    values -= values.mean()
    return values / values.std(ddof=1)


def geometry_samples(sigma_vth_mv, sigma_beta_pct, count=50):
    """Samples whose single-device spreads are exactly the ones given."""
    vth = 0.5 + 1e-3 * sigma_vth_mv * standard_normal(count, 0.0)
    current = 1e-5 * (1 + sigma_beta_pct / 100 * standard_normal(count, 1.0) - GM_OVER_ID * (vth - 0.5))
    return {"vth": vth, "id": current, "gm": GM_OVER_ID * current}


def pelgrom_samples(avt_mv_um, abeta_pct_um, geometries=GEOMETRIES, count=50):
    single = {(w, l): 1 / math.sqrt(2 * w * l) for w, l in geometries}
    return {(w, l): geometry_samples(avt_mv_um * scale, abeta_pct_um * scale, count) for (w, l), scale in single.items()}


def through_origin(geometries, sigmas):
    x = np.array([1 / math.sqrt(w * l) for w, l in geometries])
    return float(np.sum(x * math.sqrt(2) * np.array(sigmas)) / np.sum(x * x))


# fit of known spreads

def test_fit_recovers_known_coefficients():
    fitted = pelgrom.fit({"nfet_01v8": pelgrom_samples(5.0, 1.2)})["nfet_01v8"]
    assert fitted["avt_mv_um"] == pytest.approx(5.0, rel=1e-9)
    assert fitted["abeta_pct_um"] == pytest.approx(1.2, rel=1e-9)
    assert [(row["l_um"], row["samples"]) for row in fitted["areas"]] == [(0.5, 50), (1.0, 50), (4.0, 50)]
    assert fitted["areas"][1]["sigma_vth_mv"] == pytest.approx(5.0 / math.sqrt(6), rel=1e-9)


def test_fit_is_the_same_for_either_area_order():
    small = geometry_samples(4.0, 0.3)
    large = geometry_samples(0.5, 0.9)
    forward = pelgrom.fit({"pfet_01v8": {(3.0, 0.5): small, (3.0, 4.0): large}})["pfet_01v8"]
    backward = pelgrom.fit({"pfet_01v8": {(3.0, 4.0): large, (3.0, 0.5): small}})["pfet_01v8"]
    assert forward == backward
    assert forward["avt_mv_um"] == pytest.approx(through_origin([(3.0, 0.5), (3.0, 4.0)], [4.0, 0.5]), rel=1e-9)
    assert forward["abeta_pct_um"] == pytest.approx(through_origin([(3.0, 0.5), (3.0, 4.0)], [0.3, 0.9]), rel=1e-9)


def test_two_samples_and_two_areas_are_enough():
    samples = {(3.0, 0.5): geometry_samples(4.0, 0.3, count=2), (3.0, 4.0): geometry_samples(1.0, 0.3, count=2)}
    assert pelgrom.fit({"nfet_01v8": samples})["nfet_01v8"]["avt_mv_um"] > 0


# refused samples

def test_one_sample_is_refused():
    samples = pelgrom_samples(5.0, 1.0)
    samples[(3.0, 1.0)] = {quantity: values[:1] for quantity, values in samples[(3.0, 1.0)].items()}
    with pytest.raises(LutError, match=r"nfet_01v8 at W 3 um, L 1 um: at least 2 samples"):
        pelgrom.fit({"nfet_01v8": samples})


@pytest.mark.parametrize("quantity, value", [("vth", np.nan), ("id", np.inf), ("gm", np.nan)])
def test_non_finite_sample_is_refused(quantity, value):
    samples = pelgrom_samples(5.0, 1.0)
    samples[(3.0, 4.0)][quantity][7] = value
    with pytest.raises(LutError, match=rf"nfet_01v8_lvt at W 3 um, L 4 um: non-finite {quantity}"):
        pelgrom.fit({"nfet_01v8_lvt": samples})


def test_one_area_is_refused():
    with pytest.raises(LutError, match="pfet_01v8: at least 2 gate areas are needed for a fit, the samples cover 1"):
        pelgrom.fit({"pfet_01v8": pelgrom_samples(5.0, 1.0, geometries=((3.0, 1.0),))})


def test_two_geometries_of_one_area_are_refused():
    with pytest.raises(LutError, match="pfet_01v8: at least 2 gate areas are needed for a fit, the samples cover 1"):
        pelgrom.fit({"pfet_01v8": pelgrom_samples(5.0, 1.0, geometries=((3.0, 1.0), (1.0, 3.0)))})


@pytest.mark.parametrize("damage, words", [
    (lambda values: values.pop("gm"), "no gm samples"),
    (lambda values: values.update(vth=["0.5", "low"]), "vth samples are not numbers"),
    (lambda values: values.update(id=-values["id"]), "id samples must be positive"),
    (lambda values: values.update(vth=values["vth"][:-1]), "vth, id and gm hold different numbers"),
])
def test_garbled_samples_are_refused(damage, words):
    samples = pelgrom_samples(5.0, 1.0)
    damage(samples[(3.0, 0.5)])
    with pytest.raises(LutError, match=rf"nfet_01v8 at W 3 um, L 0.5 um: {words}"):
        pelgrom.fit({"nfet_01v8": samples})


def test_no_samples_are_refused():
    with pytest.raises(LutError, match="no mismatch samples"):
        pelgrom.fit({})


# the deck and its raw file

def test_deck_holds_every_instance_and_the_seed():
    text = pelgrom.deck()
    assert f".option seed={pelgrom.SEED}" in text
    assert " tt_mm" in text and ".temp 27" in text
    assert len(re.findall(r"^x\d+_\d+_\d+ ", text, re.MULTILINE)) == len(DEVICES) * len(pelgrom.LENGTHS_UM) * pelgrom.SAMPLES
    assert text.count("@m.x2_2_99.msky130_fd_pr__pfet_01v8[") == len(pelgrom.QUANTITIES)


def test_raw_file_without_the_device_vectors_is_refused(tmp_path):
    path = tmp_path / "mismatch.raw"
    header = "Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(gn)\tvoltage\nBinary:\n"
    path.write_bytes(header.encode() + np.array([0.9]).tobytes())
    with pytest.raises(LutError, match=rf"raw file {path} lacks 100 vectors, the first @m\.x0_0_0\."):
        pelgrom.read_samples(path)


def test_failed_ngspice_run_leaves_no_results(tmp_path):
    for name in (pelgrom.RESULTS, pelgrom.SAMPLE_FILE):
        (tmp_path / name).write_text("from an earlier run")
    with pytest.raises(LutError, match="ngspice failed .*unknown subckt"):
        pelgrom.run(tmp_path, (CASES / "pelgrom_error.spice").read_text())
    assert not (tmp_path / pelgrom.RESULTS).exists()
    assert not (tmp_path / pelgrom.SAMPLE_FILE).exists()


def test_task_reports_the_error(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pelgrom.task(tmp_path) == ("pelgrom", "PDK_ROOT is not set, so the kit's model library can't be found")


# reading pelgrom.json back

def written_results(folder):
    samples = {device: pelgrom_samples(5.0, 1.0) for device in DEVICES}
    pelgrom.write_results(folder, samples, pelgrom.fit(samples))
    return json.loads((folder / pelgrom.RESULTS).read_text())


def test_written_results_load(tmp_path):
    written_results(tmp_path)
    loaded = pelgrom.load(tmp_path)
    assert set(loaded) == set(DEVICES)
    assert loaded["pfet_01v8"]["avt_mv_um"] == pytest.approx(5.0, rel=1e-9)
    assert (tmp_path / pelgrom.SAMPLE_FILE).is_file()


def test_missing_results_are_refused(tmp_path):
    with pytest.raises(LutError, match=rf"{tmp_path / 'pelgrom.json'} is missing"):
        pelgrom.load(tmp_path)


def test_garbled_results_are_refused(tmp_path):
    shutil.copy(CASES / "pelgrom_garbled.json", tmp_path / pelgrom.RESULTS)
    with pytest.raises(LutError, match=rf"{tmp_path / 'pelgrom.json'} can't be read"):
        pelgrom.load(tmp_path)


@pytest.mark.parametrize("damage, words", [
    (lambda document: document["devices"].pop("nfet_01v8"), "has no entry for nfet_01v8"),
    (lambda document: document.pop("devices"), "has no devices table"),
    (lambda document: document["devices"]["pfet_01v8"].pop("abeta_pct_um"), "pfet_01v8 abeta_pct_um is None"),
    (lambda document: document["devices"]["pfet_01v8"].update(avt_mv_um=math.nan), "pfet_01v8 avt_mv_um is nan"),
    (lambda document: document["devices"]["pfet_01v8"].update(avt_mv_um="7.5"), "pfet_01v8 avt_mv_um is '7.5'"),
    (lambda document: document["devices"]["nfet_01v8_lvt"].update(avt_mv_um=0.0), "avt_mv_um is 0.0, out of range"),
    (lambda document: document["devices"]["nfet_01v8_lvt"].update(abeta_pct_um=-0.001), "is -0.001, out of range"),
])
def test_damaged_results_are_refused(tmp_path, damage, words):
    document = written_results(tmp_path)
    damage(document)
    (tmp_path / pelgrom.RESULTS).write_text(json.dumps(document))
    with pytest.raises(LutError, match=re.escape(f"{tmp_path / 'pelgrom.json'}") + ".*" + re.escape(words)):
        pelgrom.load(tmp_path)


def test_zero_abeta_loads(tmp_path):
    document = written_results(tmp_path)
    document["devices"]["nfet_01v8"]["abeta_pct_um"] = 0.0
    (tmp_path / pelgrom.RESULTS).write_text(json.dumps(document))
    assert pelgrom.load(tmp_path)["nfet_01v8"]["abeta_pct_um"] == 0.0


# the built table against a hand calculation and the kit

def built(lut_folder, name):
    path = lut_folder / name
    assert path.is_file(), f"{path} is missing: arcgm lut did not run the mismatch deck"
    return path


@pytest.mark.parametrize("device", DEVICES)
def test_fitted_avt_matches_a_hand_calculation_at_one_micron(lut_folder, device):
    samples = np.load(built(lut_folder, pelgrom.SAMPLE_FILE))
    width = float(samples["width_um"])
    vth = samples[pelgrom.sample_key(device, 1.0, "vth")]
    assert len(vth) == pelgrom.SAMPLES
    by_hand = math.sqrt(2) * np.std(vth, ddof=1) * 1e3 * math.sqrt(width * 1.0)
    fitted = json.loads(built(lut_folder, pelgrom.RESULTS).read_text())["devices"][device]["avt_mv_um"]
    assert by_hand == pytest.approx(fitted, rel=0.10)


def kit_matching_constant(device):
    text = (kit_models() / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+.\deE]+)", text)
    assert match, f"models_global.spice has no sw_mm_vth0 for {device}"
    return 1e3 * float(match.group(1))


def kit_mismatch_scale(device, width, length):
    """Factor that the kit's delvto puts on the mismatch term at one geometry.

    Only nfet_01v8 draws its mismatch inside swx_vth, where the geometry terms raise it by 6 to 21 % at our sizes.
    """
    text = (kit_models() / "models_fet.spice").read_text()
    block = re.search(rf"\.subckt\s+sky130_fd_pr__{device}\s+d g s b.*?\+ delvto = \{{(.*?)\}}\n", text, re.DOTALL)
    assert block, f"models_fet.spice has no delvto for {device}"
    if f"sw_mm_vth0_sky130_fd_pr__{device}" in block.group(1):
        return 1.0
    scaled = SCALED_DELVTO.match(block.group(1))
    assert scaled and f"sw_mm_vth0_sky130_fd_pr__{device}" in block.group(0), f"{device} delvto has an unknown form"
    a, b, c, d, e, f = (float(value) for value in scaled.groups())
    return (a * 8 / length + b) * (c * 7 / width + d) * (e * 56 / (width * length) + f)


# 100 samples give each single-device sigma a 7 % standard error. The fit leans on the smallest area,
# which leaves it with about 5 %, and we allow three times that.
@pytest.mark.parametrize("device", DEVICES)
def test_fitted_avt_matches_the_kit(lut_folder, device):
    areas = json.loads(built(lut_folder, pelgrom.RESULTS).read_text())["devices"][device]["areas"]
    geometries = [(row["w_um"], row["l_um"]) for row in areas]
    single = [kit_matching_constant(device) * kit_mismatch_scale(device, w, l) / math.sqrt(w * l) for w, l in geometries]
    expected = through_origin(geometries, single)
    assert pelgrom.load(lut_folder)[device]["avt_mv_um"] == pytest.approx(expected, rel=0.15)


def test_built_run_keeps_no_raw_file(lut_folder):
    built(lut_folder, pelgrom.RESULTS)
    assert not (lut_folder / "runs" / pelgrom.NAME / pelgrom.RAW).exists()


def test_integer_too_long_for_a_float_is_refused(tmp_path):
    document = written_results(tmp_path)
    text = json.dumps(document).replace(f'"avt_mv_um": {document["devices"]["nfet_01v8"]["avt_mv_um"]}',
                                        f'"avt_mv_um": {10 ** 400}', 1)
    (tmp_path / pelgrom.RESULTS).write_text(text)
    with pytest.raises(LutError, match="avt_mv_um is 1000.*, not a finite number"):
        pelgrom.load(tmp_path)


def test_deeply_nested_results_are_refused(tmp_path):
    (tmp_path / pelgrom.RESULTS).write_text("[" * 100000 + "]" * 100000)
    with pytest.raises(LutError, match="can't be read"):
        pelgrom.load(tmp_path)
