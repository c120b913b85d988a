#!/usr/bin/env bash
# The logic bench (signoff bench `logic`): tests/cocotb/run_bench.py from the project's root.
# Prints failures, unreachable_flagged, reset_unknown_outputs (and the control line); exits
# non-zero only when the bench cannot run.  Options: -j JOBS (default 4), --case NAME.
cd "$(dirname "$0")/../.." && exec python3 tests/cocotb/run_bench.py "$@"
