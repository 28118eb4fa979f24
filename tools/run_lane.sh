#!/usr/bin/env bash
# the lane bench at one corner through signoff sim, with the bench's stage lines shown as they come;
# a third argument runs it at that temperature instead of the corner's own
set -uo pipefail
cd "$(dirname "$0")/.."

config=$1
corner=$2
temp=${3:-}
out=build/signoff/lane_$corner${temp:+_at_$temp}
at=()
if [ -n "$temp" ]; then
  at=(--at "temp=$temp")
fi

rm -rf "$out"
mkdir -p build/signoff
signoff sim "$config" lane --corner "$corner" "${at[@]}" --out "$out" > "$out.log" 2>&1 &
sim=$!

# signoff keeps the bench's output in its own log, under a folder named for the corner and the
# temperature, so its stage lines are read from whichever log the run writes
shown=0
while kill -0 "$sim" 2>/dev/null; do
  for log in "$out"/spec/lane/*/command.log; do
    [ -f "$log" ] || continue
    count=$(grep -c '^lane: ' "$log")
    if [ "$count" -gt "$shown" ]; then
      grep '^lane: ' "$log" | tail -n +$((shown + 1))
      shown=$count
    fi
  done
  sleep 5
done
wait "$sim"
status=$?
cat "$out.log"
exit $status
