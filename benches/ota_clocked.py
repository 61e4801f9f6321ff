# ==============================================================================
# ota_clocked.py  Clocked OTA figures, post script
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alrune import clocked  # noqa: E402
from alrune.spice import post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post("ota_clocked", clocked.measure, clocked.describe, sys.argv[1:]))
