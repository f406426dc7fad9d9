"""Model loading and batch runs of ngspice for the project's own table generators."""

import os
import resource
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "passives": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": -40, "passives": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 125, "passives": "bcs"},
    "ff_hot_low": {"process": "ff", "vdd": 1.08, "temp": 125, "passives": "bcs"},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SystemExit("PDK_ROOT must point at a folder holding ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(corner):
    setting = CORNERS[corner]
    models = pdk_root() / "libs.tech/ngspice/models"
    passives = setting["passives"]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        ".option method=gear reltol=1e-4",
    ])


def spiceinit():
    osdi = sorted((pdk_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *[f"osdi {path}" for path in osdi]]) + "\n"


def run(deck, files=(), timeout=600, failures=()):
    """Run a deck in a scratch folder; return the text of each named output file and the CPU time of ngspice."""
    with tempfile.TemporaryDirectory(prefix="suipa-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "deck.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        log = result.stdout + result.stderr
        failed = result.returncode != 0 or "Error" in log and "simulation(s) aborted" in log
        if failed or any(text in log for text in failures):
            raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
        outputs = {"cpu_s": cpu}
        for name in files:
            path = Path(folder, name)
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {name}:\n{log[-3000:]}")
            outputs[name] = path.read_text()
        return outputs
