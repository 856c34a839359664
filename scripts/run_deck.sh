#!/bin/sh
# Run one ngspice deck from the project's root in its own folder under build/study,
# with the kit's models: scripts/run_deck.sh benches/study/NAME.sp
set -eu
deck=$1
name=$(basename "$deck" .sp)
root=$(pwd)
run=build/study/$name
rm -rf "$run"
mkdir -p "$run"
# one OpenMP thread: the kit's .spiceinit leaves ngspice at two
{ echo "set num_threads=1"; cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; } > "$run/.spiceinit"
sed "s|@ROOT@|$root|g" "$deck" > "$run/$name.sp"
cd "$run"
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout 600 ngspice -b "$name.sp" > "$name.out" 2>&1 || {
    tail -20 "$name.out"
    exit 1
}
grep -E '^[a-z_0-9]+ *= ' "$name.out" || { echo "run_deck: $deck printed no figure"; exit 1; }
