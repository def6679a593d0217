import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
HEADER = "time v(refp) v(refn) v(s4svg) v(start) v(sout) v(vcm) v(svg) v(scp) i(vdda) i(vddd)"


@pytest.fixture(scope="module")
def plots():
    specification = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def write_runs(folder, transfer="kx,mean_code,endpoint_line\n-0.5,-128,-128\n0,0.2,0\n0.5,128,128\n"):
    model = folder / "model"
    demo = folder / "demo0"
    model.mkdir()
    demo.mkdir()
    for load in ("cg0", "cg1"):
        (model / f"transfer_{load}.csv").write_text(transfer)
    rows = [f"{step * 1e-8:g} 0 0 0 {1.8 * (step > 5)} 0.9 0.9 0.9 0.9 0 0" for step in range(20)]
    (demo / "demo0.dat").write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    (demo / "cdc_ctrl_codes.txt").write_text("150.0 64 0\n")
    return ["--model-run", str(model), "--demo-run", str(demo), "--out", str(folder)]


def test_both_pictures_drawn(plots, tmp_path):
    assert plots.main(write_runs(tmp_path)) == 0
    assert (tmp_path / "transfer_model.png").stat().st_size > 0
    assert (tmp_path / "conversion_waveform.png").stat().st_size > 0


def test_missing_file_named(plots, tmp_path, capsys):
    arguments = write_runs(tmp_path)
    (tmp_path / "demo0" / "demo0.dat").unlink()
    assert plots.main(arguments) == 1
    assert "demo0.dat is missing" in capsys.readouterr().err
    assert not (tmp_path / "transfer_model.png").exists()


def test_garbled_transfer_named(plots, tmp_path, capsys):
    arguments = write_runs(tmp_path, transfer="kx,mean_code,endpoint_line\n-0.5,-128\n")
    assert plots.main(arguments) == 1
    assert "line 2 is not three numbers" in capsys.readouterr().err


def test_garbled_waveforms_named(plots, tmp_path, capsys):
    arguments = write_runs(tmp_path)
    with open(tmp_path / "demo0" / "demo0.dat", "a") as handle:
        handle.write("1e-6 0 0 nonsense\n")
    assert plots.main(arguments) == 1
    assert "demo0.dat" in capsys.readouterr().err
