#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$out"
iverilog -g2012 -o "$out/ddpm_mod_reset_tb" \
  "$root/rtl/ddpm_mod.sv" "$root/tests/ddpm_mod_reset_tb.sv" > "$out/build.log" 2>&1 \
  || { cat "$out/build.log"; exit 1; }

# clock running under reset, then the clock started only at release
total=0
for run in running at_release; do
  case $run in
    running) plusarg="" ;;
    at_release) plusarg="+clock_at_release" ;;
  esac
  vvp -n "$out/ddpm_mod_reset_tb" $plusarg > "$out/$run.log" 2>&1 || { cat "$out/$run.log"; exit 1; }
  grep '^FAIL' "$out/$run.log" || true
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$run.log")
  checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/$run.log")
  [ -n "$count" ] && [ "${checks:-0}" -gt 0 ] || { echo "reset test: no counts in $run.log"; cat "$out/$run.log"; exit 1; }
  echo "clock $run: $checks checks, $count failures"
  total=$((total + count))
done
echo "failures = $total"
