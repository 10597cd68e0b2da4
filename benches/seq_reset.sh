#!/usr/bin/env bash
# Sequencer reset test
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "error: $*" >&2
  exit 1
}

# check the tools
command -v iverilog >/dev/null || fail "iverilog is not installed"
command -v vvp >/dev/null || fail "vvp is not installed"

# set the run folder
out=${SIGNOFF_DIR:-build/seq_reset}
mkdir -p "$out"
image=$out/sequencer_reset.vvp
log=$out/sequencer_reset.log
rm -f "$image" "$log"

# compile
echo "seq_reset: compiling rtl/sequencer.sv with benches/sequencer_reset.sv"
iverilog -g2012 -Wall -o "$image" -s sequencer_reset rtl/sequencer.sv benches/sequencer_reset.sv \
  || fail "iverilog could not compile the reset test"

# simulate
echo "seq_reset: simulating"
vvp -n "$image" 2>&1 | tee "$log" || fail "vvp failed"

# Take the one result line, or fail: a run that stopped early prints none.
result=$(grep -E '^unknown_outputs = [0-9]+$' "$log" || true)
[ "$(printf '%s\n' "$result" | grep -c .)" -eq 1 ] || fail "no single result line in $log"
