"""FullrateHoldStudy: a SKY130 1.8 V converter front end, designed, simulated and signed off."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
