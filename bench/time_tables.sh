#!/bin/sh
# Wall time of a whole table build on two cores, into build/bench/tables
set -eu
cd "$(dirname "$0")/.."

CORES=0,1
JOBS=2

for tool in taskset nproc; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "time_tables: $tool is not on PATH" >&2
        exit 2
    fi
done
if [ ! -x .venv/bin/python ]; then
    echo "time_tables: no .venv (make venv sets it up)" >&2
    exit 2
fi

# taskset on the python process pins every ngspice it starts to the same two cores
load=$(cut -d ' ' -f 1-3 /proc/loadavg)
start=$(date +%s%N)
if ! taskset -c "$CORES" .venv/bin/python -m clenza tables --out build/bench/tables --jobs "$JOBS"; then
    echo "time_tables: the table build failed, no time taken" >&2
    exit 1
fi
end=$(date +%s%N)

elapsed=$(( (end - start) / 1000000 ))
printf 'table build: %d.%03d s wall, %d jobs on cores %s (2 cores), nproc %s, load before %s\n' \
    $(( elapsed / 1000 )) $(( elapsed % 1000 )) "$JOBS" "$CORES" "$(nproc)" "$load"
