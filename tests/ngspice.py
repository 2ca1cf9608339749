"""A bench deck run by ngspice at tt with the kit's models, outside signoff, for the bench tests."""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


def deck(bench, **values):
    """The text of benches/BENCH.sp with {vdd} at 1.2 V and each {NAME} of `values` filled in."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as f:
        text = f.read().replace("{vdd}", "1.2")
    for name, value in values.items():
        text = text.replace("{" + name + "}", str(value))
    return text


def run(tmp_path, text, cells):
    """Run `text` with the tt models and `cells` (SPICE text) after its title line; return the figures
    it printed, name -> float. A failed run fails the test with the end of ngspice's output."""
    title, body = text.split("\n", 1)
    full = "\n".join([title, f".lib {NGSPICE}/models/cornerMOSlv.lib mos_tt", cells, body])
    (tmp_path / "bench.sp").write_text(full)
    shutil.copy(os.path.join(NGSPICE, ".spiceinit"), tmp_path / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", p.stdout, re.M)}
