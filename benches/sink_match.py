import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import pixel_bench
from ascura.ngspice import SimulationError, environment, includes, run_deck

SCHEMATIC = ROOT / "spice" / "column_bias.spice"
REPLICA = "xsu"

DECK = """
.param vdd=1.8

* SUPPLY, TRIM CODE 8, BURST BIAS
Vdd vdd 0 {{vdd}}
Vlow lo 0 0
Xbias vdd 0 lo lo lo vdd vdd vbn vbs vpre col column_bias
Ccol col 0 1p

* FOLLOWER SUPPLIES
* Each follower takes its drain current from its own supply source, so that source carries
* the current of the five units of its sink.
Vdd_core vdd_core 0 {{vdd}}
Vdd_cds vdd_cds 0 {{vdd}}

* LEVELS
* FD is driven and X is held through 1 GOhm with the clamp open. light moves both from their
* dark levels by more than a full-scale frame (about 0.24 V at FD and 0.19 V at X).
.param light=0
Vfd fd 0 {{vdd - 0.3 * light}}
Vx x_level vpre {{-0.25 * light}}
Rhold xcds.x x_level 1e9

* PIXEL FRONT, BURST STATE
Xcore vdd_core 0 lo fd lo vdd vdd vbs sf pixel_core
Xcds vdd_cds 0 sf vdd vpre vdd vdd vbs g cds_stage

.control
* DARK
op
let replica_dark = {replica}
let sf1_dark = -i(vdd_core) / 5
let cds_dark = -i(vdd_cds) / 5
let sf1_out_dark = v(sf)
let fo_dark = v(g)

* LIGHT
alterparam light=1
reset
op
let replica_light = {replica}
let sf1_light = -i(vdd_core) / 5
let cds_light = -i(vdd_cds) / 5
let sf1_out_light = v(sf)
let fo_light = v(g)

* FIGURES
let sf1_dark_pct = (op1.sf1_dark / op1.replica_dark - 1) * 100
let cds_dark_pct = (op1.cds_dark / op1.replica_dark - 1) * 100
let sf1_light_pct = (sf1_light / replica_light - 1) * 100
let cds_light_pct = (cds_light / replica_light - 1) * 100
let sink_match_pct = max(abs(sf1_dark_pct), abs(cds_dark_pct))
let sink_match_pct = max(sink_match_pct, max(abs(sf1_light_pct), abs(cds_light_pct)))
let replica_ua = op1.replica_dark * 1e6
if op1.replica_dark lt 1e-6
  echo "replica current $&op1.replica_dark A is not a running sink"
  let sink_match_pct = 100
end
print sf1_dark_pct cds_dark_pct sf1_light_pct cds_light_pct replica_ua
print sink_match_pct
.endc
"""


def replica_probe(schematic, netlist):
    """Drain current of the replica sink in netlist, whose instance extraction renumbers."""
    names = pixel_bench.device_names(schematic, netlist, "column_bias").get(REPLICA)
    if names is None:
        raise ValueError(f"{schematic}: no {REPLICA} in column_bias")
    if len(names) != 1:
        raise ValueError(f"{netlist}: the replica sink is drawn as {len(names)} devices, not one")
    return f"@m.xbias.{names[0]}.msky130_fd_pr__nfet_01v8[id]"


def main():
    header, netlist, folder = environment()
    probe = replica_probe(SCHEMATIC, netlist)
    print(f"# replica sink: {probe}")
    figures = run_deck(includes(header, netlist) + DECK.format(replica=probe), folder, "sink_match",
                       expect=["sink_match_pct"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"sink_match: {error}")
