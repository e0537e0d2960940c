"""PSRR bench: .ac of the whole channel from the supply source to out, at 75 uA."""

import sys

from tolvane import measure

from .harness import BenchError, Environment, State, main_guard, read, report, settle, solve

LIGHT_UA = 75
CODE = 7
AT_HZ = 100e3


def main():
    env = Environment()
    dark, state = settle(env, "settle", [State(CODE, 0), State(CODE, LIGHT_UA)])
    analyses = ["ac dec 20 1k 100meg", "write psrr.raw v(out) v(vsup)"]
    solve(env, "psrr", state, analyses, supply_ac="ac 1")
    plot = read(env, "psrr.raw", "ac")
    try:
        gain = measure.level_db(plot.scale.real, plot["v(out)"] / plot["v(vsup)"], AT_HZ)
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None

    if not report("psrr", [dark, state]):
        return 0
    print(f"psrr_db = {-gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("psrr", main))
