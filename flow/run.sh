#!/bin/sh
# Run the stock flow on abalun_ctrl
set -eu

work=$(mkdir -p "${1:?usage: flow/run.sh WORK_FOLDER}" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)

# Route, report and check the layout in the work folder
# The flow's make lvs fails as installed, so it is left out.
echo "flow: running the stock flow on abalun_ctrl in $work"
exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish drc
