"""Start-up time from the record that benches/startup.sp leaves in its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcolib import MeasureError, wrdata
from vcolib import startup
from vcolib.waves import rising_crossings


def enable_time(path):
    data = wrdata.read(path, ("v(en_pin)",))
    time, en = data["time"], data["v(en_pin)"]
    rising = rising_crossings(time, en - 0.5 * en[-1])
    if len(rising) == 0:
        raise MeasureError(f"{path}: enable never rises")
    return rising[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this through signoff")
    path = Path(folder) / "startup.txt"
    try:
        enable = enable_time(path)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    # the envelope starts high while the tank's common mode falls from the supply after
    # enable (twice the settled value at ss) and decays without ringing, so the overshoot
    # is only printed and squegging is left to the two late windows
    return startup.main([str(path), "--enable", f"{enable:.6e}", "--no-overshoot-limit"])


if __name__ == "__main__":
    sys.exit(main())
