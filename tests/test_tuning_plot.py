import csv
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write_corner(folder, corner, commit="1234abc"):
    folder = folder / corner
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"bench": "vco", "corner": corner, "commit": commit,
                                                 "ring": "extracted"}))
    with (folder / "vco_table.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f035_ghz", "f060_ghz", "f085_ghz"])
        for band in range(32):
            writer.writerow([band, 0.8 + 0.05 * band, 0.85 + 0.05 * band, 0.9 + 0.05 * band])


def draw(folder, output):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(folder), str(output)],
                          capture_output=True, text=True)


def test_the_curves_are_drawn_from_one_run(tmp_path):
    for corner in ("slow", "typical", "fast"):
        write_corner(tmp_path / "run", corner)
    done = draw(tmp_path / "run", tmp_path / "curves.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "curves.png").stat().st_size > 1000


def test_corners_of_different_runs_or_no_label_fail(tmp_path):
    write_corner(tmp_path / "mixed", "slow")
    write_corner(tmp_path / "mixed", "typical")
    write_corner(tmp_path / "mixed", "fast", commit="5678def")
    assert draw(tmp_path / "mixed", tmp_path / "mixed.png").returncode != 0
    write_corner(tmp_path / "bare", "slow")
    write_corner(tmp_path / "bare", "typical")
    write_corner(tmp_path / "bare", "fast")
    (tmp_path / "bare" / "fast" / "run.json").unlink()
    assert draw(tmp_path / "bare", tmp_path / "bare.png").returncode != 0
