#!/usr/bin/env bash
# the lane bench at one corner through signoff sim, with the bench's stage lines shown as they come
set -uo pipefail
cd "$(dirname "$0")/.."

config=$1
corner=$2
out=build/signoff/lane_$corner
log=$out/spec/lane/$corner/command.log

rm -rf "$out"
mkdir -p build/signoff
signoff sim "$config" lane --corner "$corner" --out "$out" > "$out.log" 2>&1 &
sim=$!

# signoff keeps the bench's output in its own log, so its stage lines are read from there
shown=0
while kill -0 "$sim" 2>/dev/null; do
  if [ -f "$log" ]; then
    count=$(grep -c '^lane: ' "$log")
    if [ "$count" -gt "$shown" ]; then
      grep '^lane: ' "$log" | tail -n +$((shown + 1))
      shown=$count
    fi
  fi
  sleep 5
done
wait "$sim"
status=$?
cat "$out.log"
exit $status
