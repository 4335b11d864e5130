#!/bin/sh
# one bench at one crossing in a fresh folder, with its exit status and CPU time beside it
config=$1
out=$2
corner=$3
bench=$4

# an empty name would make the run folder the output folder itself, which is emptied below
if [ -z "$config" ] || [ -z "$out" ] || [ -z "$corner" ] || [ -z "$bench" ]; then
	echo "usage: run.sh CONFIG OUT CORNER BENCH" >&2
	exit 2
fi
run=$out/$corner/$bench

rm -rf "$run"
mkdir -p "$run"

# GNU time counts the children that signoff waits for, so the CPU time includes every ngspice run;
# env finds the program, not the shell's keyword
env time -f 'cpu_s %U %S' -o "$run/cpu" \
	signoff sim "$config" "$bench" --corner "$corner" --out "$run/sim" > "$run/sim.log" 2>&1
status=$?
echo "$status" > "$run/status"
echo "$corner $bench: signoff sim exit $status"
