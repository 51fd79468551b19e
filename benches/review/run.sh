#!/usr/bin/env bash
# Run one review deck in a fresh folder and print its figures.
# Usage: run.sh DECK [CORNER] [KEY=VALUE ...]
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 DECK [CORNER] [KEY=VALUE ...]" >&2
    exit 2
fi

deck=$1
corner=${2:-tt}
shift $(( $# < 2 ? $# : 2 ))
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

combined=$PDK_ROOT/sky130A/libs.tech/combined
runs=${REVIEW_RUNS:-/tmp/review-runs}
mkdir -p "$runs"
name=$(basename "$deck" .sp)
rundir=$(mktemp -d "$runs/$name-$corner-XXXXXX")

# substitutions
subst=(-e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s|@CORNER@|$corner|g")
for pair in "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    subst+=(-e "s|@$key@|$value|g")
done
sed "${subst[@]}" "$deck" > "$rundir/deck.sp"

# A placeholder with no value would reach ngspice as text, so stop here instead.
if grep -q '@[A-Z_]*@' "$rundir/deck.sp"; then
    echo "$deck: no value for $(grep -o '@[A-Z_]*@' "$rundir/deck.sp" | sort -u | tr '\n' ' ')" >&2
    exit 2
fi

cp "$combined/spinit" "$rundir/.spiceinit"
echo "set num_threads=1" >> "$rundir/.spiceinit"

# run
status=0
(cd "$rundir" && ngspice -b deck.sp > log.txt 2>&1) || status=$?

echo "# $name $corner $* ($rundir)"
figures=$(sed -nE '/^[[:space:]]*[A-Za-z_][A-Za-z0-9_.]*[[:space:]]*=[[:space:]]*[-+]?[0-9.]+([eE][-+]?[0-9]+)?[[:space:]]*$/{s/^[[:space:]]+//; s/[[:space:]]*=[[:space:]]*/ = /; p}' "$rundir/log.txt")
[ -n "$figures" ] && echo "$figures"

if [ $status -ne 0 ] || grep -qiE '^(error|fatal)|singular matrix|timestep too small' "$rundir/log.txt"; then
    echo "ngspice reported a problem, see $rundir/log.txt" >&2
    exit 1
fi
if [ -z "$figures" ]; then
    echo "the deck printed no figure, see $rundir/log.txt" >&2
    exit 1
fi
