#!/usr/bin/env bash
# Make the raw files for tests/test_measure_raw.py in the given folder
set -euo pipefail
cd "${1:-$(dirname "$0")}"
ngspice -b rc_step.cir >/dev/null
ngspice -b -r rc_two_plots.raw rc_two_plots.cir >/dev/null
