#!/usr/bin/env bash
# Review runs on patched copies

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=signoff/nag_droop.toml
corner=tt_027C_1v80

# patch in tests/cases and the bench that it is judged by
cases=(
  "trip_tap_1v125 ripple"
  "bias_startup_held_off monitor"
  "agreement_edges_50ns agreement"
)

copy=""
trap '[ -n "$copy" ] && rm -rf "$copy"' EXIT

usage() {
  echo "usage: scripts/review_runs.sh [PATCH|none BENCH [CORNER]]" >&2
  exit 2
}

run_case() {
  local name=$1 bench=$2 corner=$3
  local patch_file=$root/tests/cases/$name.patch
  local kept=$root/build/review/$name
  if [ "$name" != none ] && [ ! -f "$patch_file" ]; then
    echo "review $name: no patch $patch_file" >&2
    return 1
  fi

  # copy the working tree without build products
  copy=$(mktemp -d "${TMPDIR:-/tmp}/nag_droop_review.XXXXXX")
  echo "review $name: copying the project to $copy"
  rsync -a --exclude /build/ --exclude /.git/ --exclude __pycache__ --exclude .pytest_cache "$root"/ "$copy"/ || return 1

  # apply the variant, or none for the unchanged design
  if [ "$name" != none ]; then
    echo "review $name: applying tests/cases/$name.patch"
    patch -p1 -d "$copy" --forward --no-backup-if-mismatch < "$patch_file" || return 1
  fi
  make -C "$copy" --no-print-directory rtl pex > /dev/null || return 1

  # run one bench at one corner
  echo "review $name: signoff sim $config $bench --corner $corner"
  local status=0
  (cd "$copy" && /usr/bin/time -f "review $name: cpu %U s user, %S s system, %e s wall" \
    signoff sim "$config" "$bench" --corner "$corner") || status=$?

  # keep the run folder for inspection
  rm -rf "$kept"
  mkdir -p "$kept"
  cp -r "$copy/build/signoff/nag_droop.sim.$bench/spec" "$kept/" 2>/dev/null
  echo "review $name: exit status $status, run folder kept in build/review/$name"
  rm -rf "$copy"
  copy=""
  return $status
}

if [ $# -eq 0 ]; then
  failed=0
  for entry in "${cases[@]}"; do
    run_case $entry "$corner" || failed=1
  done
  exit $failed
elif [ $# -eq 2 ] || [ $# -eq 3 ]; then
  run_case "$1" "$2" "${3:-$corner}"
else
  usage
fi
