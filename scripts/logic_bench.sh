#!/usr/bin/env bash
# logic_bench: ctrl inside the channel model (Verilator), then ctrl from power-up (Icarus)
set -euo pipefail
cd "$(dirname "$0")/.."
make -s logic-bench
scripts/reset_test.sh
