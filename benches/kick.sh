#!/usr/bin/env bash
set -euo pipefail
export ROOT=$PWD
decks=(benches/kick_cal.sp benches/kick.sh benches/core.inc benches/noise.inc benches/phasor.inc
  benches/trim_search.inc benches/cal_code.inc spice/coil.spice spice/package.spice)

errors_in() {
  grep -q -i -E '^ *error|failed!' "$1"
}

# NOMINAL HEADER
# The seed is fixed as well as the mismatch switched off, because it also
# draws the noise tones, so every sample of a corner shares one calibration.
nominal=$SIGNOFF_DIR/nominal.spice
grep -v '^\*' "$SIGNOFF_HEADER" | sed -e 's/_mismatch *$//' -e 's/seed=[0-9]*/seed=1/' > "$nominal"

# CACHE FOR THE CORNER
key=$(cat "$nominal" "$SIGNOFF_NETLIST" "${decks[@]}" "$SPICE_USERINIT_DIR/.spiceinit" | sha256sum | cut -c1-16)
cache=$(cd "$SIGNOFF_DIR/.." && pwd)/nominal_${SIGNOFF_CORNER}_$key
exec 9> "$cache.lock"
flock 9
if [ -e "$cache/failed" ]; then
  echo "nominal calibration failed, see $cache/run.log" >&2
  exit 1
fi
if [ ! -e "$cache/nominal.inc" ]; then
  mkdir -p "$cache"
  cp "$nominal" "$cache/header.spice"
  cp "$SIGNOFF_NETLIST" "$cache/cells.spice"
  if ! (cd "$cache" && SIGNOFF_HEADER=$cache/header.spice SIGNOFF_NETLIST=$cache/cells.spice \
      ngspice -b "$ROOT/benches/kick_cal.sp" > run.log 2>&1) || errors_in "$cache/run.log"; then
    touch "$cache/failed"
    tail -n 20 "$cache/run.log" >&2
    exit 1
  fi
  grep '^set ' "$cache/run.log" > "$cache/nominal.tmp" || true
  if [ "$(grep -c -E '^set [a-z_]+ = [-+.0-9eE]+$' "$cache/nominal.tmp")" -ne 5 ]; then
    touch "$cache/failed"
    echo "nominal calibration left no complete result in $cache/run.log" >&2
    exit 1
  fi
  mv "$cache/nominal.tmp" "$cache/nominal.inc"
fi
flock -u 9

# SAMPLE
grep -v '^set ' "$cache/run.log" | grep -E '^[a-z][a-z0-9_]* = ' || true
cd "$SIGNOFF_DIR"
KICK_NOMINAL=$cache/nominal.inc ngspice -b "$ROOT/benches/kick.sp" > run.log 2>&1 || { tail -n 20 run.log >&2; exit 1; }
if errors_in run.log; then
  tail -n 20 run.log >&2
  exit 1
fi
grep -E '^[a-z][a-z0-9_]* = ' run.log
