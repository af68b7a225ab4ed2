import os
import sys
from pathlib import Path

from vband import raw
from vband.drive import DriveError, analyse
from vband.power import PowerError


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("drive_post: SIGNOFF_DIR is not set")
    try:
        figures, notes = analyse(folder / "drive.raw", folder / "drive_ac.raw",
                                 folder / "drive_points.csv", folder / "drive_rusage.txt")
    except (raw.RawError, DriveError, PowerError, OSError) as error:
        sys.exit(f"drive_post: {error}")
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
