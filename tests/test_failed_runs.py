# ------------------------------------------------------------------------------
# test_failed_runs.py  Failed sub-runs of the block benches print no figure
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.gmid_tables import TableError, kit_paths

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# Kit header and options as signoff writes them at tt_1p20V_27C
HEADER = """\
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.param vref=1.0
"""

# Settings that signoff adds to the kit's .spiceinit
SETTINGS = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


def kit():
    try:
        models, spiceinit = kit_paths()
    except TableError as error:
        pytest.fail(str(error))
    assert shutil.which("patch"), "patch is not on PATH"
    return models.parent, spiceinit


def project_copy(folder, patches=()):
    """Benches and blocks copied into folder, with the named patches applied."""
    shutil.copytree(ROOT / "bench", folder / "bench", ignore=shutil.ignore_patterns("zz_*"))
    shutil.copytree(ROOT / "spice", folder / "spice")
    for name in patches:
        patch = CASES / name
        assert patch.is_file(), f"missing {patch}"
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_ngspice(folder, deck_text, name):
    models, spiceinit = kit()
    title, body = deck_text.split("\n", 1)
    header = HEADER.format(models=models)
    run_dir = folder / "bench"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text() + SETTINGS)
    deck = run_dir / f"{name}.run.sp"
    deck.write_text(f"{title}\n{header}{body}")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ==============================================================================
# impulse
# ==============================================================================
# The converter blocks of impulse.sp cost about 100 s at tt, so they are
# replaced here by a PWL on the top plates (cases/impulse_standin.cir). The
# deck's schedule parameters and its whole .control section (the transient,
# the reads with their sentinels, the failed-read count and the coefficients)
# are taken from the deck as they stand.

def impulse_standin(folder):
    lines = (folder / "bench/impulse.sp").read_text().splitlines()
    title = lines[0]
    params = [line for line in lines if re.match(r"^\.(param|csparam|func|options)\s", line)]
    start = lines.index(".control")
    end = lines.index(".endc")
    control = lines[start:end + 1]
    standin = (CASES / "impulse_standin.cir").read_text()
    return "\n".join([title, *params, standin, *control, ".end", ""])


def test_impulse_standin_prints_known_coefficients(tmp_path):
    folder = project_copy(tmp_path)
    output = run_ngspice(folder, impulse_standin(folder), "impulse")
    printed = figures(output)
    assert printed.get("g1") == pytest.approx(2.0, abs=1e-6), output[-3000:]
    assert printed.get("g2") == pytest.approx(-1.0, abs=1e-6)
    assert "no coefficients" not in output


def test_impulse_failed_read_prints_no_coefficient(tmp_path):
    folder = project_copy(tmp_path, ["impulse_stopped.patch"])
    output = run_ngspice(folder, impulse_standin(folder), "impulse")
    printed = figures(output)
    assert "impulse: 1 reads failed, no coefficients" in output, output[-3000:]
    for name in ("g1", "g2", "g1_par0", "g2_par0", "g1_par1", "g2_par1"):
        assert name not in printed


# ==============================================================================
# sampling
# ==============================================================================
# Cut to 0.5 us of its 6.86 us, the real deck runs in seconds. The short run
# shows that the cut deck prints its stress figures when nothing fails.

STRESS = ("max_stress_v", "max_bulk_v")


def test_sampling_short_run_prints_stress(tmp_path):
    folder = project_copy(tmp_path, ["sampling_short.patch"])
    output = run_ngspice(folder, (folder / "bench/sampling.sp").read_text(), "sampling")
    printed = figures(output)
    for name in STRESS:
        assert name in printed, output[-3000:]


def test_sampling_stopped_transient_prints_no_figure(tmp_path):
    folder = project_copy(tmp_path, ["sampling_stopped.patch"])
    output = run_ngspice(folder, (folder / "bench/sampling.sp").read_text(), "sampling")
    printed = figures(output)
    assert "error: transient ended at" in output, output[-3000:]
    for name in STRESS:
        assert name not in printed
    assert not (folder / "bench/sampling_held.txt").exists()

    # the SFDR script then has nothing to read
    post = subprocess.run([sys.executable, "-m", "flodex.sampling", "--run-dir", str(folder / "bench")],
                          cwd=ROOT, capture_output=True, text=True)
    assert post.returncode != 0
    assert "sfdr_db" not in post.stdout


def test_sampling_missing_pair_prints_no_stress(tmp_path):
    folder = project_copy(tmp_path, ["sampling_short.patch", "sampling_missing_pair.patch"])
    output = run_ngspice(folder, (folder / "bench/sampling.sp").read_text(), "sampling")
    printed = figures(output)
    assert "error: 1 stress pairs failed, 218 of 219 checked" in output, output[-3000:]
    for name in STRESS:
        assert name not in printed
