import os
import sys
from pathlib import Path

from vband import raw
from vband.band import BandError
from vband.sparams import SparamError, figures, gain_figures, network


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("sp_post: SIGNOFF_DIR is not set")
    try:
        net = network(folder / "sp.raw")
        net.write_touchstone(str(folder / "vband_pa.s2p"))
        values = figures(net)
        values.update(gain_figures(net))
    except (raw.RawError, BandError, SparamError, OSError) as error:
        sys.exit(f"sp_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
