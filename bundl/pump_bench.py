# ----------------------------------------------------------------------
# pump_bench.py    PD pump match over the filter window
# ----------------------------------------------------------------------

import sys

from bundl.blocks import PUMP_VOLTS, pump_currents
from bundl.core_deck import BenchError, Corner, cpu_minutes


def mismatch_pct(up, down):
    """Difference of UP and DN over their mean, in percent."""
    return abs(up - down) / ((up + down) / 2) * 100


def figures(values):
    worst = {"pd": 0.0, "fd": 0.0}
    lines = []
    for index, volts in enumerate(PUMP_VOLTS):
        tag = f"{volts:.1f}".replace(".", "p")
        for kind in worst:
            up, down = values[f"{kind}_up_{index}"], values[f"{kind}_dn_{index}"]
            lines.append((f"{kind}_up_{tag}_ua", up * 1e6))
            lines.append((f"{kind}_dn_{tag}_ua", down * 1e6))
            worst[kind] = max(worst[kind], mismatch_pct(up, down))
    lines.append(("pump_mismatch_pct", worst["pd"]))
    lines.append(("fd_mismatch_pct", worst["fd"]))
    return lines


def main():
    corner = Corner()
    for name, value in figures(pump_currents(corner)):
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
