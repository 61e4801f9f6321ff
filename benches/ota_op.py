# ==============================================================================
# ota_op.py  Smallest saturation margin of the OTA, post script
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alrune import operating
from alrune.spice import BenchError


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    try:
        figures, lines = operating.read(log)
        worst = operating.smallest(operating.margins(figures, lines, str(log)))
        supply = operating.supply_ma(figures, str(log))
    except BenchError as error:
        print(f"ota_op: {error}", file=sys.stderr)
        return 1
    print(f"headroom_v = {worst.headroom:.4f}")
    print(f"supply_ma = {supply:.4f}")
    print(f"headroom set by {worst.device} at swing {worst.swing:+g} V: vds {worst.vds:.4f} V, vdsat {worst.vdsat:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
