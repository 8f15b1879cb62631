"""FullrateHoldStudy: a SKY130 1.8 V converter front end, designed, simulated and signed off."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# generated output; FULLRATE_BUILD moves it (tests build into fresh folders)
BUILD = Path(os.environ.get("FULLRATE_BUILD", ROOT / "build")).resolve()
REPORTS = ROOT / "reports"
# the front end's buffer: the brief's circuit under study (tracking-MOS Rz)
CENTRAL = "b"
