import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m readout.summary RUNS_FOLDER")
    logs = sorted(Path(argv[1]).glob("*/post.log"))
    if not logs:
        sys.exit(f"no run of the top bench under {argv[1]}")
    text = logs[0].read_text()
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    if "id_code" not in found or "mask_code" not in found:
        sys.exit(f"{logs[0]} holds no readout")
    print(f"die {logs[0].parent.name}: ID {int(found['id_code']):04X} MASK {int(found['mask_code']):04X}, "
          f"{found.get('valid_cycles', 'no valid')} cycles to ID_VALID")


if __name__ == "__main__":
    main(sys.argv)
