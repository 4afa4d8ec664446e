import math
import shutil

import pytest

from amatchsizer import mismatch, spice
from amatchsizer.mismatch import MismatchError

from conftest import CASES


@pytest.fixture
def kit_folder(tmp_path):
    """A model folder holding the made-up case libraries under the kit's file names."""
    shutil.copy(CASES / "mos_mismatch_parameters.lib", tmp_path / mismatch.PARAMETERS)
    shutil.copy(CASES / "mos_mismatch_models.lib", tmp_path / mismatch.MODELS)
    return tmp_path


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_case_coefficients_are_read_as_written(kit_folder):
    nmos = mismatch.mos(kit_folder, "sg13_hv_nmos")
    pmos = mismatch.mos(kit_folder, "sg13_hv_pmos")
    assert (nmos.a_vth_v_um, nmos.a_beta_um, nmos.dw_um, nmos.dl_um) == pytest.approx(
        (0.011, 0.006, 0.005, 0.004))
    assert (pmos.a_vth_v_um, pmos.a_beta_um, pmos.dw_um, pmos.dl_um) == pytest.approx(
        (0.0055, 0.0035, 0.002, 0.006))


def test_the_kits_own_libraries_are_read():
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        law = mismatch.mos(spice.models_dir(), device)
        assert 0 < law.a_vth_v_um < 0.05 and 0 < law.a_beta_um < 0.05


def test_sigmas_follow_the_kit_law_worked_through():
    law = mismatch.MosMismatch("sg13_hv_nmos", 0.007, 0.005, 0.003, 0.003)
    # one device of 4 instances, 9.5 um by 10 um each
    assert law.sigma_vth(38.0, 10.0) == pytest.approx(0.007 / 19.4936, rel=1e-4)
    beta = math.sqrt(0.005 ** 2 / 380 + ((0.003 / 9.5) ** 2 + (0.003 / 10) ** 2) / 4)
    assert law.sigma_beta(38.0, 10.0, 4) == pytest.approx(beta, rel=1e-12)
    assert beta == pytest.approx(3.3647e-4, rel=1e-4)


@pytest.mark.parametrize("name, old, new, words", [
    (mismatch.PARAMETERS, "= 0.011", "= eleven", "cannot read sg13g2_hv_nmos_delvto_mm"),
    (mismatch.PARAMETERS, "= 0.011", "= -0.011", "must be positive"),
    (mismatch.PARAMETERS, ".param sg13g2_hv_nmos_factuo_mm", "* .param sg13g2_hv_nmos_factuo_mm",
     "no sg13g2_hv_nmos_factuo_mm"),
    (mismatch.MODELS, "sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
     "sg13g2_hv_nmos_delvto_mm/sqrt(l*w*1e12)", "does not apply sg13g2_hv_nmos_delvto_mm"),
    (mismatch.MODELS, "w='agauss(w, sg13g2_hv_nmos_dw_mm", "w='agauss(w, 2*sg13g2_hv_nmos_dw_mm",
     "does not apply sg13g2_hv_nmos_dw_mm"),
    (mismatch.MODELS, ".subckt sg13_hv_nmos d g s b", ".subckt sg13_hv_nmos_other d g s b",
     "no subcircuit sg13_hv_nmos"),
])
def test_garbled_or_changed_kit_files_fail(kit_folder, name, old, new, words):
    edit(kit_folder, name, old, new)
    with pytest.raises(MismatchError, match=words):
        mismatch.mos(kit_folder, "sg13_hv_nmos")


@pytest.mark.parametrize("missing, words", [
    (mismatch.PARAMETERS, "no MOS mismatch parameters"),
    (mismatch.MODELS, "no MOS mismatch models"),
])
def test_a_missing_kit_file_fails(kit_folder, missing, words):
    (kit_folder / missing).unlink()
    with pytest.raises(MismatchError, match=words):
        mismatch.mos(kit_folder, "sg13_hv_pmos")


def test_an_unknown_device_fails(kit_folder):
    with pytest.raises(ValueError, match="unknown device"):
        mismatch.mos(kit_folder, "sg13_lv_nmos")
