import os
import re
import shutil
import subprocess
from pathlib import Path

from docladder.errors import DesignError

# drawing order: residues before the contacts that join them
LAYERS = ("nwell", "mvpsd", "mvnsd", "locali", "metal1", "metal2", "metal3", "metal4", "mvpsc", "mvnsc", "mcon", "via1",
          "via2", "via3")

GENERATORS = {
    "nfet": "sky130::sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130::sky130_fd_pr__pfet_g5v0d10v5",
}
MIM = "sky130::sky130_fd_pr__cap_mim_m3_1"


def um(value):
    """Layout coordinates are integer nanometres on the 5 nm grid."""
    if value % 5:
        raise ValueError(f"{value} nm is off the 5 nm grid")
    return f"{value / 1000:.3f}um"


class Canvas:
    def __init__(self, name):
        self.name = name
        self.rects = []
        self.devices = []
        self.capacitors = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer}")
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def device(self, instance, kind, finger, length, fingers, x, y, turned=False):
        self.devices.append((instance, kind, finger, length, fingers, x, y, turned))

    def capacitor(self, instance, side, x, y, mirrored=False):
        """A square kit MIM unit whose generated cell has its origin at (x, y); mirrored puts its
        bottom-plate contact column on the left."""
        self.capacitors.append((instance, side, x, y, mirrored))

    def label(self, text, layer, x, y, half=130):
        self.labels.append((text, layer, x - half, y - half, x + half, y + half))

    def bounds(self):
        xs = [r[1] for r in self.rects] + [r[3] for r in self.rects]
        ys = [r[2] for r in self.rects] + [r[4] for r in self.rects]
        return min(xs), min(ys), max(xs), max(ys)

    def shift(self, dx, dy):
        self.rects = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.rects]
        self.devices = [(name, kind, w, l, nf, x + dx, y + dy, turned)
                        for name, kind, w, l, nf, x, y, turned in self.devices]
        self.capacitors = [(name, side, x + dx, y + dy, mirrored) for name, side, x, y, mirrored in self.capacitors]
        self.labels = [(text, layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                       for text, layer, x0, y0, x1, y1 in self.labels]

    def tcl(self, gds_name):
        lines = [f"load {self.name}", ""]

        lines.append("# kit device generators, one cell per size")
        cells = {}
        for _, kind, w, l, nf, _, _, _ in self.devices:
            key = (kind, w, l, nf)
            if key in cells:
                continue
            cells[key] = f"cell{len(cells)}"
            lines.append(f"set {cells[key]} [magic::gencell_makecell {GENERATORS[kind]} "
                         f"w {w / 1000:.3f} l {l / 1000:.3f} nf {nf} m 1 guard 0]")
        for _, side, _, _, _ in self.capacitors:
            key = ("mim", side)
            if key in cells:
                continue
            cells[key] = f"cell{len(cells)}"
            lines.append(f"set {cells[key]} [magic::gencell_makecell {MIM} w {side / 1000:.3f} l {side / 1000:.3f} "
                         f"nx 1 ny 1]")
        lines += ["", f"load {self.name}", "box values 0 0 0 0"]

        lines.append("# placement at the device centre; a turned device has its channel vertical")
        for instance, kind, w, l, nf, x, y, turned in self.devices:
            orientation = " 90" if turned else ""
            lines.append(f"getcell ${cells[(kind, w, l, nf)]}{orientation} child 0 0 parent {um(x)} {um(y)}")
            lines.append(f"identify {instance}")
        for instance, side, x, y, mirrored in self.capacitors:
            orientation = " h" if mirrored else ""
            lines.append(f"getcell ${cells[('mim', side)]}{orientation} child 0 0 parent {um(x)} {um(y)}")
            lines.append(f"identify {instance}")

        lines.append("")
        lines.append("# wells, taps, wiring")
        for layer in LAYERS:
            for rect_layer, x0, y0, x1, y1 in self.rects:
                if rect_layer == layer:
                    lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}; paint {layer}")

        lines.append("")
        lines.append("# ports in schematic order")
        for index, (text, layer, x0, y0, x1, y1) in enumerate(self.labels, start=1):
            lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
            lines.append(f"label {text} c {layer}")
            lines.append(f"port make {index}")

        generated = " ".join(f"${name}" for name in cells.values())
        lines += [
            "",
            f"writeall force {self.name} {generated}",
            f"gds write {gds_name}",
            'puts "docladder: done"',
            "quit -noprompt",
            "",
        ]
        return "\n".join(lines)


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set; Magic needs $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise DesignError(f"no Magic start-up file at {path}")
    return path


def check():
    """Magic and the kit's start-up file, before anything is written."""
    executable = shutil.which("magic")
    if executable is None:
        raise DesignError("magic is not on PATH")
    return executable, rcfile()


def run(script, workdir, timeout=600):
    executable, startup = check()
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(startup), script.name]
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DesignError(f"magic did not finish {script.name} within {timeout} s") from None
    log = result.stdout + result.stderr
    (Path(workdir) / f"{script.stem}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^Error|invalid command|can't read|wrong # args|Unknown layer", line)]
    if result.returncode != 0 or errors or "docladder: done" not in log:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise DesignError(f"magic failed on {Path(workdir) / script.name}: {first.strip()}")
    return log
