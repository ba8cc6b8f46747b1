#!/usr/bin/env bash
# Benchmark (not a test): does a second `make` with nothing changed reuse the first's
# work? In a fresh temporary clone of this repository (git clone; ../shared copied
# beside it, so the spec is found where paths.SPEC looks; an empty HOME) it runs `make`
# twice, then prints the wall time of each, the second as a fraction of the first,
# and the time of every recipe line of both runs (one line per view: cells, gds, drc,
# ext, ..., reports), slowest of the second run first.
#
#   flow/bench_make.sh [--worktree | --patch FILE] [--jobs N] [--cpus LIST] [--keep] [--out DIR]
#
#   --worktree   also copy the working tree's uncommitted changes into the clone
#                (tracked files as they are on disk, new untracked files, deletions);
#                without it the clone is the committed HEAD
#   --patch FILE apply a patch (git apply) to the clone instead
#   --jobs N     make's JOBS (default 2)
#   --cpus LIST  run make under `taskset -c LIST` (default 0-(N-1) when taskset exists)
#   --keep       keep the temporary clone (its path is printed)
#   --out DIR    where to write the logs (default: the temporary folder)
#
# Every recipe line runs through a timing wrapper given to make as SHELL (it runs the
# line with /bin/bash, as the Makefile's SHELL does, and notes its wall time).
set -euo pipefail

jobs=2 cpus="" keep=0 worktree=0 patch="" out=""
while [ $# -gt 0 ]; do
  case "$1" in
    --worktree) worktree=1 ;;
    --patch) patch=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); shift ;;
    --jobs) jobs=$2; shift ;;
    --cpus) cpus=$2; shift ;;
    --keep) keep=1 ;;
    --out) out=$2; shift ;;
    -h|--help) sed -n '2,23p' "$0"; exit 0 ;;
    *) echo "bench_make: unknown argument $1" >&2; exit 2 ;;
  esac
  shift
done

repo=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
shared=$(cd "$repo/.." && pwd)/shared
[ -d "$shared" ] || { echo "bench_make: no $shared beside the repository" >&2; exit 1; }
tmp=$(mktemp -d "${TMPDIR:-/tmp}/plk_bench.XXXXXX")
cleanup() { if [ "$keep" = 1 ]; then echo "kept: $tmp"; else rm -rf "$tmp"; fi; }
trap cleanup EXIT
out=${out:-$tmp}
mkdir -p "$out"

clone=$tmp/plankstack
git clone --quiet --no-hardlinks "$repo" "$clone"
cp -r "$shared" "$tmp/shared"
if [ "$worktree" = 1 ]; then
  # tracked files as on disk and untracked ones not ignored; then what was deleted
  (cd "$repo" && git ls-files -z --cached --others --exclude-standard |
     while IFS= read -r -d '' f; do [ -f "$f" ] && printf '%s\0' "$f"; done |
     xargs -0 -r cp --parents -t "$clone")
  (cd "$repo" && git ls-files -z --deleted) | (cd "$clone" && xargs -0 -r rm -f --)
fi
if [ -n "$patch" ]; then
  git -C "$clone" apply "$patch"
fi
echo "clone: $clone at $(git -C "$clone" rev-parse --short HEAD)$([ "$worktree" = 1 ] && echo ' + working tree')${patch:+ + $patch}"

home=$tmp/home
mkdir -p "$home"
wrap=$tmp/timed_shell
cat > "$wrap" <<'EOF'
#!/bin/bash
# make's SHELL: run the recipe line with bash, note its wall time in $BENCH_STEPS
# (only the lines of the project's Makefile, not of make's run inside cmake)
[ "${MAKELEVEL:-1}" = 1 ] || exec /bin/bash "$@"
t0=$(date +%s.%N)
set +e
/bin/bash "$@"
rc=$?
t1=$(date +%s.%N)
line=$(printf '%s' "${@: -1}" | tr '\n\t' '  ' | cut -c1-110)
L=$line awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%9.2f\t%s\n", b - a, ENVIRON["L"] }' >> "$BENCH_STEPS"
exit $rc
EOF
chmod +x "$wrap"

pin=()
if [ -z "$cpus" ] && command -v taskset >/dev/null; then cpus="0-$((jobs - 1))"; fi
[ -n "$cpus" ] && pin=(taskset -c "$cpus")

wall=0
run_make() {  # $1: run number; sets wall to its wall time in seconds
  local n=$1 t0 t1 rc=0
  : > "$out/steps$n.tsv"
  t0=$(date +%s.%N)
  env -u PLANKSTACK_SPEC -u PLANKSTACK_BUILD -u PLANKSTACK_JOBS -u MAKEFLAGS -u MFLAGS \
      HOME="$home" BENCH_STEPS="$out/steps$n.tsv" \
      "${pin[@]}" make -C "$clone" JOBS="$jobs" SHELL="$wrap" > "$out/make$n.log" 2>&1 || rc=$?
  t1=$(date +%s.%N)
  if [ "$rc" != 0 ]; then
    keep=1
    echo "bench_make: make run $n failed (rc $rc); last lines of $out/make$n.log:" >&2
    tail -n 30 "$out/make$n.log" >&2
    exit 1
  fi
  wall=$(awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.1f", b - a }')
}

echo "make 1 (JOBS=$jobs${cpus:+, cpus $cpus}) ..."
run_make 1
first=$wall
echo "make 1: $first s"
echo "make 2 (nothing changed) ..."
run_make 2
second=$wall
echo "make 2: $second s"
awk -v a="$first" -v b="$second" 'BEGIN { printf "second / first = %.3f\n", b / a }'

echo
echo "recipe lines, slowest of make 2 first (seconds: make 1, make 2):"
# joined on the line's text (the first run also builds plgen, which the second skips)
awk -F'\t' 'FNR == NR { a[$2] += $1; if (!($2 in seen)) { seen[$2] = 1 }; next }
            { b[$2] += $1; seen[$2] = 1 }
            END { for (k in seen) printf "%9.2f %9.2f  %s\n", a[k] + 0, b[k] + 0, k }' \
    "$out/steps1.tsv" "$out/steps2.tsv" | sort -k2,2 -g -r
echo "logs: $out/make1.log $out/make2.log $out/steps1.tsv $out/steps2.tsv"
