import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import jitter  # noqa: E402
from model.params import Corner  # noqa: E402

LABEL = {"bench": "model", "corner": "slow", "commit": "89abcde", "ring": "extracted"}


def write_run(folder, label=LABEL):
    folder.mkdir(parents=True, exist_ok=True)
    grid = np.logspace(2, 9, 141)
    sources = {name: np.full_like(grid, level) for name, level in
               (("bias", 1e-20), ("reference", 1e-16), ("pump", 1e-24), ("resistor", 1e-17),
                ("dividers", 1e-16), ("buffers", 1e-17))}
    sources["ring"] = 1e-2 / grid ** 2
    np.savez(folder / "jitter.npz", grid=grid, ring_hz=1.6e9,
             **{f"source_{name}": density for name, density in sources.items()})
    Corner.plan(name="slow").to_json(folder / "corner_slow.json")
    if label is not None:
        (folder / "run.json").write_text(json.dumps(label))


def test_plot_names_its_run_by_bench_corner_commit_and_ring(tmp_path):
    write_run(tmp_path / "run")
    title = jitter.plot(tmp_path / "run", LABEL, Corner.plan(name="slow"), tmp_path / "noise.png")
    assert "model bench, slow corner, commit 89abcde, extracted ring" in title
    assert str(tmp_path) not in title and "run/" not in title
    assert 10_000 < (tmp_path / "noise.png").stat().st_size < 200_000


def test_main_draws_from_the_run_folder(tmp_path, monkeypatch):
    write_run(tmp_path / "run")
    monkeypatch.setattr(sys, "argv", ["jitter", "--plot", "--run", str(tmp_path / "run"),
                                      "--output", str(tmp_path / "noise.png")])
    jitter.main()
    assert (tmp_path / "noise.png").exists()


def test_a_run_without_its_label_or_corner_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "bare", label=None)
    monkeypatch.setattr(sys, "argv", ["jitter", "--plot", "--run", str(tmp_path / "bare"),
                                      "--output", str(tmp_path / "noise.png")])
    with pytest.raises(ValueError):
        jitter.main()

    write_run(tmp_path / "other", label=dict(LABEL, corner="fast"))
    monkeypatch.setattr(sys, "argv", ["jitter", "--plot", "--run", str(tmp_path / "other"),
                                      "--output", str(tmp_path / "noise.png")])
    with pytest.raises(FileNotFoundError):
        jitter.main()
    assert not (tmp_path / "noise.png").exists()


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("RUN_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["jitter", "--plot"])
    with pytest.raises(SystemExit):
        jitter.main()
