#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/tb}
mkdir -p "$out"
verilator --binary --timing --timescale 1ns/1ps --top-module ddpm_mod_tb \
  --Mdir "$out/obj" -o ddpm_mod_tb \
  "$root/rtl/ddpm_mod.sv" "$root/tests/ddpm_mod_tb.sv" > "$out/build.log" 2>&1 \
  || { cat "$out/build.log"; exit 1; }
status=0
"$out/obj/ddpm_mod_tb" +verilator+quiet > "$out/ddpm_mod_tb.log" 2>&1 || status=$?
cat "$out/ddpm_mod_tb.log"
exit $status
