#!/usr/bin/env python3
# ==============================================================================
# power_points.py                      detector shift against input power
# ==============================================================================
# Run by signoff sim on the records configuration as the command bench
# "power_points", with the same decks as the model bench's transients.

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_bench import ROOT, simulate, transient_deck
from sapdet_model import dbm_to_watt

POWERS_DBM = (-45.0, -40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0)


def tolerance(power_dbm):
    """reltol falls with the power below -25 dBm, so that its share of the
    detector node's 0.46 V stays near 1.5% of the shift at every power."""
    return 1e-4 * min(1.0, 10 ** ((power_dbm + 25.0) / 10.0))


def label(power_dbm):
    return f"m{abs(power_dbm):g}" if power_dbm < 0 else f"p{power_dbm:g}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "power_points"))
    folder.mkdir(parents=True, exist_ok=True)
    tolerances = sorted({tolerance(p) for p in POWERS_DBM})
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {p: pool.submit(simulate, folder, f"transient_{label(p)}", transient_deck(p, tolerance(p)),
                               ["tran_shift", "tran_creep"]) for p in POWERS_DBM}
        darks = {t: pool.submit(simulate, folder, f"dark_{index}", transient_deck(None, t),
                                ["tran_shift", "tran_creep"]) for index, t in enumerate(tolerances)}
        for power, run in runs.items():
            figures = run.result()
            dark = darks[tolerance(power)].result()
            fall = figures["tran_shift"] - dark["tran_shift"]
            print(f"responsivity_{label(power)}_vpw = {fall / float(dbm_to_watt(power)):.6g}")
            print(f"creep_{label(power)}_pct = "
                  f"{100 * (figures['tran_creep'] - dark['tran_creep']) / fall:.6g}")


if __name__ == "__main__":
    main()
