#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
target=$1
figure=$2

log=$(mktemp)
trap 'rm -f "$log"' EXIT
if ! make -s -C rtl "$target" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  exit 1
fi
grep -E "^$figure = [0-9]+\$" "$log" | tail -n 1
