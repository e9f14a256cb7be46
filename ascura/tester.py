import math

from .ngspice import SimulationError, includes, run_deck

TARGET_UA = 20.0
CODES = tuple(range(16))
UNTRIMMED = 8
SEARCH = (27.0, 1.8)           # C, V: every die is trimmed once at room temperature
COLUMN_V = 1.2
TEMPERATURE_TOLERANCE = 0.05   # C
SUPPLY_TOLERANCE = 1e-4        # V

# A resistor with a known tempco reads back the temperature of each operating point,
# because a temperature option that ngspice ignores would leave no other trace.
SENSE_TC = 0.01
SENSE_TNOM = 27.0

BENCH = """
* SUPPLY, TRIM LEVELS AND READOUT
Vdd vdd 0 {vdd}
Vtrim0 trim0_in 0 0
Vtrim1 trim1_in 0 0
Vtrim2 trim2_in 0 0
Vtrim3 trim3_in 0 0
Rtrim0 trim0_in trim0 1k
Rtrim1 trim1_in trim1 1k
Rtrim2 trim2_in trim2 1k
Rtrim3 trim3_in trim3 1k
Rbias_en bias_en 0 1k

* COLUMN HELD AT ITS LEVEL
Vcol col_in 0 {column_v}
Rcol col_in col 1k

* TEMPERATURE READ-BACK
Vsense sense 0 1
Rsense sense 0 1k tc1={sense_tc}

Xbias vdd 0 trim0 trim1 trim2 trim3 bias_en vbn vbs vpre col column_bias
"""


def levels(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [code >> bit & 1 for bit in range(4)]


def deck(conditions, codes=CODES):
    """Control section that prints the column current, supply and temperature of every
    (condition, code) as icol_K_C, vdd_K_C and sense_K_C."""
    lines = [f".param column_v={COLUMN_V} sense_tc={SENSE_TC}", BENCH, ".control"]
    for index, (temperature, supply) in enumerate(conditions):
        # reset restores the temperature of the netlist, so the option follows it
        lines += [f"alterparam vdd={supply}", "reset", f"option temp={temperature}"]
        for code in codes:
            tag = f"{index}_{code}"
            # The trim levels are altered on their sources, since a reset for each code would
            # expand the kit's models again (about 0.15 s each). Every bit is set at every code.
            lines += [f"alter vtrim{bit} dc = {level * supply:g}" for bit, level in enumerate(levels(code))]
            lines += ["op",
                      f'echo "icol_{tag} = $&i(vcol)"',
                      f'echo "vdd_{tag} = $&v(vdd)"',
                      f'echo "sense_{tag} = $&i(vsense)"']
    lines += [".endc"]
    return "\n".join(lines)


def currents(figures, conditions, codes=CODES):
    """Column current in uA for each (condition index, code), after checking that each
    operating point ran at its own supply and temperature."""
    table = {}
    for index, (temperature, supply) in enumerate(conditions):
        for code in codes:
            tag = f"{index}_{code}"
            try:
                column, vdd, sense = (figures[f"{name}_{tag}"] for name in ("icol", "vdd", "sense"))
            except KeyError as error:
                raise SimulationError(f"no {error.args[0]} in the trim sweep") from None
            if abs(vdd - supply) > SUPPLY_TOLERANCE:
                raise SimulationError(f"supply {vdd} V where {supply} V was set ({tag})")
            if sense >= 0:
                raise SimulationError(f"temperature sense current {sense} A has the wrong sign ({tag})")
            actual = SENSE_TNOM + (1 / (-sense * 1e3) - 1) / SENSE_TC
            if abs(actual - temperature) > TEMPERATURE_TOLERANCE:
                raise SimulationError(f"ran at {actual:.2f} C where {temperature} C was set ({tag})")
            # the column source pushes its current into the bench source, which ngspice reports positive
            table[index, code] = column * 1e6
    return table


def nearest_code(by_code, target=TARGET_UA):
    """Code whose current is nearest the target; the lower code wins a tie."""
    if sorted(by_code) != list(CODES):
        raise ValueError(f"need currents for codes 0 to 15, got {sorted(by_code)}")
    for code, current in by_code.items():
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"code {code}: current {current} uA is not a positive number")
    return min(CODES, key=lambda code: (abs(by_code[code] - target), code))


def error_pct(current, target=TARGET_UA):
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"current {current} uA is not a positive number")
    return abs(current / target - 1) * 100


def worst_error_pct(values, target=TARGET_UA):
    values = list(values)
    if not values:
        raise ValueError("no currents to judge")
    return max(error_pct(value, target) for value in values)


def sweep(header, netlist, folder, conditions, name="trim_sweep"):
    figures = run_deck(includes(header, netlist) + deck(conditions), folder, name)
    return currents(figures, conditions)


def search(header, netlist, folder):
    """Trim code found as the tester finds it, at 27 C and 1.8 V."""
    table = sweep(header, netlist, folder, [SEARCH], name="trim_search")
    return nearest_code({code: table[0, code] for code in CODES})
