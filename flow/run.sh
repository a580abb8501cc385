#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results home runtime

# keep the tools' own settings folders in the run folder
mkdir -p home
mkdir -m 700 runtime
export HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tracks on the cells' own grid
cat > make_tracks.tcl <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

cat > fastroute.tcl <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# the stock metrics give only the worst corner, so each corner's slack is added
cat > corner_slack.tcl <<'TCL'
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  utl::metric_float "timing__setup__ws__corner:$corner" \
    [sta::format_time [sta::worst_slack_scene $scene max] 4]
  utl::metric_float "timing__hold__ws__corner:$corner" \
    [sta::format_time [sta::worst_slack_scene $scene min] 4]
}
TCL

# place and route
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the OpenROAD flow failed, see $work/flow.log"
fi

# kit deck on the final GDS, density rules off because fill is placed at chip level
results=results/ihp-sg13g2/kinline_cal/base
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > drc.log 2>&1 ||
  fail "KLayout DRC failed, see $work/drc.log"

# figures
# violations: detailed router DRC and antenna nets (5_2_route.json), kit deck items (drc.lyrdb)
python3 - logs/ihp-sg13g2/kinline_cal/base drc.lyrdb <<'PY'
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

logs, drc = Path(sys.argv[1]), Path(sys.argv[2])


def fail(message):
    sys.exit(f"flow: {message}")


def metrics(name):
    path = logs / name
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def number(table, key, source):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{source} has no number for {key}")
    return value


route = metrics("5_2_route.json")
finish = metrics("6_report.json")

try:
    items = ElementTree.parse(drc).getroot().find("items")
except (OSError, ElementTree.ParseError) as error:
    fail(f"cannot read {drc}: {error}")
if items is None:
    fail(f"{drc} has no list of items")

figures = {
    "violations": number(route, "detailedroute__route__drc_errors", "5_2_route.json")
    + number(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    + len(items.findall("item")),
}

for corner in ("slow", "fast"):
    slacks = [number(finish, f"finish__timing__{check}__ws__corner:{corner}", "6_report.json")
              for check in ("setup", "hold")]
    # a corner without timed paths reports an infinite slack
    if max(abs(slack) for slack in slacks) > 1e3:
        fail(f"no timed paths at the {corner} corner")
    figures[f"slack_{corner}_ns"] = f"{min(slacks):.4f}"

for name, value in figures.items():
    print(f"{name} = {value}")
PY
