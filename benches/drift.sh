#!/bin/sh
# Usage: benches/drift.sh COLD HOT OUT
set -eu
config=benches/crossings.toml
cold=$1
hot=$2
out=$3
mkdir -p "$out"

# signoff sim exits 1 when any row misses at the corner, and the stretch rows do away from
# tt, so a run counts when the search bench itself printed its figures.
# Usage: search LOG CODE ARGS; an empty CODE lets the bench keep its searched code.
search() {
    log=$1
    forced=$2
    shift 2
    FESRAM_CODE=$forced signoff sim $config search "$@" > "$log" 2>&1 || true
    if ! grep -q "^search [a-z_]*: .*cpu_min=" "$log"; then
        echo "drift: the search bench gave no figures, see $log" >&2
        exit 1
    fi
}

code_of() {
    code=$(sed -n "s/^search [a-z_]*:.*[ ,]$2=\([0-7]\)\b.*/\1/p" "$1" | head -n 1)
    if [ -z "$code" ]; then
        echo "drift: no $2 in $1" >&2
        exit 1
    fi
    echo "$code"
}

# SEARCH COLD, READ HOT
search "$out/search_$cold.log" "" --corner "$cold" --out "$out/search_$cold"
code=$(code_of "$out/search_$cold.log" trim_code)
search "$out/${hot}_at_code_$code.log" "$code" --corner "$hot" --out "$out/${hot}_at_code_$code"

# SEARCH HOT, READ COLD
hot_code=$(code_of "$out/${hot}_at_code_$code.log" searched_code)
search "$out/${cold}_at_code_$hot_code.log" "$hot_code" --corner "$cold" \
    --out "$out/${cold}_at_code_$hot_code"
grep -h "^search [a-z_]*:" "$out"/*.log
