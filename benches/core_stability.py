"""Gain-boost phase margin of pacsi_core alone, run by signoff as a command bench of the drawn core."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stability  # noqa: E402

# signoff gives the core alone, so its next stages come from their own files
BESIDE = (stability.ROOT / "cells" / "pacsi_outmirror.spice", stability.ROOT / "cells" / "pacsi_clkgen.spice")
LOOPS = [loop for loop in stability.LOOPS if loop[0] == "pm_boost_deg"]

if __name__ == "__main__":
    stability.main(LOOPS, BESIDE)
