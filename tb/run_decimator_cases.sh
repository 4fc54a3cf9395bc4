#!/usr/bin/env bash
set -euo pipefail

# every case on one compiled image; a run that does not end with its two result lines fails
image="$1"
logs="$2"
shift 2
test "$#" -gt 0 || { echo "decimator bench: no cases" >&2; exit 1; }
command -v vvp >/dev/null || { echo "decimator bench: vvp not found" >&2; exit 1; }
mkdir -p "$logs"

failures=0
unknown=0
for case in "$@"; do
    name="$(basename "$case" .txt)"
    log="$logs/$name.log"
    vvp -n "$image" +case="$case" > "$log" 2>&1 \
        || { echo "decimator bench: $name run failed, see $log" >&2; exit 1; }
    grep '^FAIL' "$log" | sed "s/^/$name: /" >&2 || true
    count=$(tail -n 2 "$log" | sed -n '1s/^failures = \([0-9][0-9]*\)$/\1/p')
    unknown_count=$(tail -n 2 "$log" | sed -n '2s/^unknown_outputs = \([0-9][0-9]*\)$/\1/p')
    if [ -z "$count" ] || [ -z "$unknown_count" ]; then
        echo "decimator bench: $name run did not reach its end, see $log" >&2
        exit 1
    fi
    failures=$((failures + count))
    unknown=$((unknown + unknown_count))
done
echo "failures = $failures"
echo "unknown_outputs = $unknown"
