"""Capture table and plot for the user"""

import shutil
import sys
from pathlib import Path


def main():
    folder = Path(sys.argv[1])
    table = folder / "codes.txt"
    picture = folder / "capture.png"
    if not table.exists() or not picture.exists():
        print(f"no capture results in {folder}", file=sys.stderr)
        sys.exit(1)
    print(table.read_text(), end="")
    Path("doc").mkdir(exist_ok=True)
    shutil.copy(picture, "doc/capture_tt.png")
    print("plot written to doc/capture_tt.png")


if __name__ == "__main__":
    main()
