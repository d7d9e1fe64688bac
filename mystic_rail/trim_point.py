# ------------------------------------------------------------------------------
# trim_point.py    code and trimmed output of one die from its operating point
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from mystic_rail.model import ModelError, decks, trim

# the trim bench's compare threshold
THRESHOLD = trim.TARGET + 1.25e-3


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    names = ["rest_vout", "rest_vfb", "load_vout", "load_vfb"] + [f"v(xdut.xdivider.tap{k})" for k in range(32)]
    try:
        rest_vout, rest_vfb, load_vout, load_vfb, *taps = decks.printed(log, names, "trim point")
        string = trim.string_from_taps(rest_vout, taps)
    except ModelError as error:
        print(f"trim_point: {error}", file=sys.stderr)
        return 1

    # The loop holds vfb whatever the code, so the output at a code is vfb
    # over the string's ratio there; the string does not change with load.
    code = trim.search(lambda trial: trim.output(rest_vfb, *string, trial) > THRESHOLD)
    untrimmed = rest_vout - trim.TARGET
    errors = [trim.output(vfb, *string, code) - trim.TARGET for vfb in (rest_vfb, load_vfb)]
    print(f"point_code = {code}")
    print(f"point_untrimmed_mv = {1e3 * untrimmed:.6g}")
    print(f"point_error_0_mv = {1e3 * errors[0]:.6g}")
    print(f"point_error_5m_mv = {1e3 * errors[1]:.6g}")
    worst = max(abs(error) for error in errors)
    print(f"point_error_mv = {1e3 * worst:.6g}")
    print(f"point_within = {int(worst <= trim.LIMIT)}")
    print(f"point_load_mv = {1e3 * (load_vout - rest_vout):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
