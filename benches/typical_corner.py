"""Write typical_corner.spice, the alterparam lines that return a run to the kit's typical corner."""

import os
import re
import sys
from pathlib import Path

SECTIONS = (("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"))


def parameters(path, section):
    text = path.read_text()
    body = re.search(rf"(?ims)^\.lib {section}\s*$(.*?)^\.endl", text)
    if not body:
        sys.exit(f"{path} has no section {section}")
    found = re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", body[1])
    if not found:
        sys.exit(f"section {section} of {path} sets no parameter")
    return found


def text():
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    lines = ["* typical corner of the kit's libraries, written by benches/typical_corner.py", ".control"]
    for file, section in SECTIONS:
        lines += [f"alterparam {name} = {value}" for name, value in parameters(models / file, section)]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("typical_corner.spice").write_text(text())
