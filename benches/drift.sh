#!/bin/sh
# Usage: benches/drift.sh COLD HOT OUT
set -eu
config=benches/crossings.toml
cold=$1
hot=$2
out=$3
mkdir -p "$out"

code_of() {
    code=$(sed -n 's/.*[ ,]trim_code=\([0-7]\)\b.*/\1/p; s/^trim_code *= *\([0-7]\)$/\1/p' "$1" | head -n 1)
    if [ -z "$code" ]; then
        echo "drift: no trim_code in $1" >&2
        exit 1
    fi
    echo "$code"
}

# SEARCH COLD, READ HOT
signoff sim $config search --corner "$cold" --out "$out/search_$cold" > "$out/search_$cold.log" 2>&1
code=$(code_of "$out/search_$cold.log")
FESRAM_CODE=$code signoff sim $config search --corner "$hot" --out "$out/${hot}_at_code_$code" \
    > "$out/${hot}_at_code_$code.log" 2>&1

# SEARCH HOT, READ COLD
code=$(sed -n 's/.*searched_code=\([0-7]\)\b.*/\1/p' "$out/${hot}_at_code_$code.log" | head -n 1)
if [ -z "$code" ]; then
    echo "drift: no searched_code at $hot" >&2
    exit 1
fi
FESRAM_CODE=$code signoff sim $config search --corner "$cold" --out "$out/${cold}_at_code_$code" \
    > "$out/${cold}_at_code_$code.log" 2>&1
grep -h "search" "$out"/*.log
