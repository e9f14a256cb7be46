import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ascura import tester
from ascura.ngspice import SimulationError, environment

# The code is searched once at 27 C and 1.8 V, then held over the corner's own
# conditions and both ends of the temperature and supply ranges.
EXTREMES = [(0.0, 1.71), (0.0, 1.89), (70.0, 1.71), (70.0, 1.89)]


def main():
    header, netlist, folder = environment()
    own = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    conditions = [tester.SEARCH, own] + EXTREMES
    table = tester.sweep(header, netlist, folder, conditions)

    code = tester.nearest_code({code: table[0, code] for code in tester.CODES})
    held = range(1, len(conditions))
    trimmed = [table[index, code] for index in held]
    untrimmed = [table[index, tester.UNTRIMMED] for index in held]

    print(f"trim_code = {code}")
    print(f"trimmed_ua = {table[1, code]:.4f}")
    print(f"untrimmed_ua = {table[1, tester.UNTRIMMED]:.4f}")
    print(f"trimmed_error_pct = {tester.worst_error_pct(trimmed):.3f}")
    print(f"untrimmed_error_pct = {tester.worst_error_pct(untrimmed):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"trim: {error}")
