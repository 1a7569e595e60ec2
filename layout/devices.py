"""Kit device cells from Magic's generators"""
import hashlib
import json
import os
import subprocess
from pathlib import Path

# Generator procedure of each device kind
GENERATORS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "res": "sky130_fd_pr__res_high_po",
}


def key(kind, parameters):
    """File name of one generated device, from its kind and parameters."""
    text = json.dumps([kind, sorted(parameters.items())])
    return f"{kind}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def procedure(kind, parameters):
    """Generator procedure; res_high_po has one procedure per width."""
    if kind == "res":
        width = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[parameters["w"]]
        return f"sky130_fd_pr__res_high_po_{width}"
    return GENERATORS[kind]


def generate(specs, folder):
    """Write one GDS per device spec with Magic, and return their paths.

    specs is a list of (kind, parameters). Devices already in folder are
    kept. Magic names each generated cell itself, so the script finds it as
    the one cell that the generator call added.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    lines = ["set before [cellname list allcells]"]
    for kind, parameters in specs:
        name = key(kind, parameters)
        paths[(kind, json.dumps(sorted(parameters.items())))] = folder / f"{name}.gds"
        if (folder / f"{name}.gds").exists():
            continue
        arguments = " ".join(f"{k} {v}" for k, v in parameters.items())
        lines += [
            f"load scratch_{name} -force",
            f"magic::gencell sky130::{procedure(kind, parameters)} device {arguments}",
            "set after [cellname list allcells]",
            "set made {}",
            "foreach cell $after { if {[lsearch -exact $before $cell] < 0 && [string match sky130_fd_pr__* $cell]} { lappend made $cell } }",
            f"if {{[llength $made] != 1}} {{ puts \"DEVICE-ERROR {name} $made\"; quit -noprompt }}",
            "load [lindex $made 0]",
            f"gds write {folder / name}.gds",
            "set before [cellname list allcells]",
        ]
    lines.append("quit -noprompt")
    if len(lines) == 2:
        return paths

    # Run Magic once for every new device
    script = folder / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    print(f"devices: generating {sum(1 for line in lines if 'gencell' in line)} devices with Magic", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "generate.log").write_text(log)
    if "DEVICE-ERROR" in log or result.returncode != 0:
        raise RuntimeError(f"Magic failed to generate devices; see {folder / 'generate.log'}")
    for path in paths.values():
        if not path.exists():
            raise RuntimeError(f"Magic wrote no {path}")
    return paths
