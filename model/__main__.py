"""python3 -m model bench   the model's command bench (signoff/bowti.toml, bench model): in
                           $SIGNOFF_DIR, the block benches at the corner, the model's I(T) and the
                           macro's; prints err_pct, the worst |model - transistors| / transistors."""

import json
import os
import sys

import numpy as np

from . import corner, equations as eq
from .run import Runner
from .tables import TableError


def bench():
    env = os.environ
    folder = env.get("SIGNOFF_DIR") or os.getcwd()
    runner = Runner(folder, env.get("SIGNOFF_HEADER"), env.get("SIGNOFF_NETLIST"), env.get("SIGNOFF_VDD"))
    curves = corner.blocks(runner)
    levels, corr = corner.predict(runner, curves)
    macro = corner.transistors(runner)
    err = eq.worst_error_pct(levels["iout"], macro)
    record = {name: np.asarray(value).tolist() for name, value in levels.items()}
    record.update(temp_c=eq.TEMPS.tolist(), iout_macro=macro.tolist(), corner=env.get("SIGNOFF_CORNER"))
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    np.savez(os.path.join(folder, "blocks.npz"), v1=curves.v1, vg=curves.vg, vbp=curves.vbp,
             vcp=curves.vcp, ln_iw=curves.ln_iw, corr=corr, ratio=levels["ratio"])
    print(f"note: model {eq.drift_ppm(eq.TEMPS, levels['iout']):.0f} ppm/C, transistors "
          f"{eq.drift_ppm(eq.TEMPS, macro):.0f} ppm/C; T0 {levels['t0'].min():.3f} to {levels['t0'].max():.3f}")
    print(f"err_pct = {err:.4f}")
    return 0


def main(argv):
    if argv[1:2] == ["bench"]:
        try:
            return bench()
        except (TableError, eq.ModelError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
