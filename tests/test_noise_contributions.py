import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
import noise  # noqa: E402


def spectrum(values):
    return {name: np.array([value, 2 * value]) for name, value in values.items()}


def test_each_device_counts_its_total_once():
    found = spectrum({
        "inoise_spectrum": 9.0,
        "onoise_spectrum": 9.0,
        "onoise_n.x0_ring.nsg13_hv_nmos": 3e-20,
        "onoise_n.x0_ring.nsg13_hv_nmos_flicker": 2e-20,
        "onoise_n.x0_ring.nsg13_hv_nmos_idid": 1e-20,
        "onoise_n.x1_ring.nsg13_hv_nmos": 5e-20,
        "onoise_n.x1_ring.nsg13_hv_nmos_rgate": 4e-20,
        "onoise_rr1": 7e-21,
        "onoise_rr1_thermal": 7e-21,
    })
    parts = noise.contributions(found)
    assert set(parts) == {"x0_ring", "x1_ring", "rr1"}
    assert parts["x0_ring"][0] == pytest.approx(3e-20)
    assert parts["x1_ring"][1] == pytest.approx(1e-19)
    assert parts["rr1"][0] == pytest.approx(7e-21)


def test_a_device_without_a_total_keeps_its_sources():
    # x2_ring's sources have no total of their own, so each one counts
    found = spectrum({
        "onoise_spectrum": 1.0,
        "onoise_n.x2_ring.nsg13_lv_pmos_flicker": 1e-20,
        "onoise_n.x2_ring.nsg13_lv_pmos_idid": 2e-20,
    })
    parts = noise.contributions(found)
    assert parts["x2_ring"][0] == pytest.approx(3e-20)


def test_instances_of_one_block_are_grouped():
    found = spectrum({
        "onoise_spectrum": 1.0,
        "onoise_n.x0_ring.nsg13_hv_nmos": 1e-20,
        "onoise_n.x0_ring.nsg13_hv_pmos": 6e-20,
    })
    parts = noise.contributions(found)
    assert list(parts) == ["x0_ring"]
    assert parts["x0_ring"][0] == pytest.approx(7e-20)
