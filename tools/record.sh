#!/usr/bin/env bash
# One recorded signoff sim with its log

set -u -o pipefail
if [ $# -lt 3 ]; then
    echo "usage: tools/record.sh OUT CONFIG BENCH... [signoff sim options]" >&2
    exit 2
fi
out=$1
shift

# Keep the log beside the folder, which signoff sim empties first
mkdir -p "$(dirname "$out")"
start=$(date +%s)
signoff sim "$@" --out "$out" 2>&1 | tee "$out.log"
status=$?
echo "signoff sim $*: exit $status after $(( $(date +%s) - start )) s" | tee -a "$out.log"
exit $status
