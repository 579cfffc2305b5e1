"""A stand-in entry point that writes its build folder before it looks at the kit, and never refuses one:
tests/test_kit.py's refusal check must report both (its negative case)."""
import os
import sys
from pathlib import Path

if __name__ == "__main__":
    out = Path(os.environ["PSG_BUILD"]) / "half-written"
    out.mkdir(parents=True)
    (out / "report.json").write_text("{}\n")
    print(f"building with PDK={os.environ.get('PDK')}")
    sys.exit(0)
