"""Drawn cells of lapperiod"""

import sys
from pathlib import Path

import bias
import core
import vco


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)

    # drawn core
    core.draw_ladder(out)
    core.draw_divider(out)
    core.draw_sc(out)
    core.draw_integrator(out)
    core.draw_mux(out)

    # drawn after the core
    bias.draw_bias(out)
    vco.draw_vco(out)


if __name__ == "__main__":
    main()
